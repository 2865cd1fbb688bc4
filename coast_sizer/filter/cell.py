# ==============================================================================
# cell.py  transconductor cell equations
# ==============================================================================
import math

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------
# rppd sheet resistance and its R3 mismatch terms (smm_rsh in % for 1 um2,
# smm_w and smm_l in um for 1 um of the other side), and the npn13G2 area
# spread of 10 % per instance, whatever the instance's size.
RPPD_SHEET     = 260.0
RPPD_SMM_RSH   = 1.5
RPPD_SMM_W     = 0.01
RPPD_SMM_L     = 0.01
RPPD_XW        = 0.006
HBT_AREA_SIGMA = 0.10


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def rppd_ohm(w_um, l_um, sheet=RPPD_SHEET):
    return sheet * l_um / w_um


def rppd_sigma(w_um, l_um):
    """Relative sigma of one straight rppd from its width and length."""
    weff = w_um + RPPD_XW
    sheet = RPPD_SMM_RSH / 100 / math.sqrt(weff * l_um)
    width = RPPD_SMM_W / math.sqrt(l_um) / weff
    length = RPPD_SMM_L / math.sqrt(weff) / l_um
    return math.sqrt(sheet**2 + width**2 + length**2)


# ------------------------------------------------------------------------------
# Cell figures
# ------------------------------------------------------------------------------
def transconductance(re_ohm, it_a, temp_c):
    """G of the degenerated pair: output current of one side per differential volt."""
    return 1.0 / (re_ohm + 2 * thermal_voltage(temp_c) / it_a)


def offset_sigma(n, it_a, re_half_ohm, re_w_um, re_l_um, temp_c):
    """Input-referred offset sigma in volts: HBT area spread and Re halves."""
    hbt = math.sqrt(2) * thermal_voltage(temp_c) * HBT_AREA_SIGMA / math.sqrt(n)
    resistor = it_a * math.sqrt(2) * re_half_ohm * rppd_sigma(re_w_um, re_l_um)
    return math.sqrt(hbt**2 + resistor**2)


def noise_density(re_ohm, it_a, temp_c):
    """Input-referred thermal noise density in V per root Hz: 4kT(Re + VT/It)."""
    kelvin = temp_c + KELVIN
    return math.sqrt(4 * BOLTZMANN * kelvin * (re_ohm + thermal_voltage(temp_c) / it_a))
