# ==============================================================================
# cell.py  transconductor cell equations
# ==============================================================================
import math

from coast_sizer.models import kitlib

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ------------------------------------------------------------------------------
# rppd from the kit
# ------------------------------------------------------------------------------
def rppd_ohm(w_um, l_um, sheet=None):
    if sheet is None:
        sheet = kitlib.rppd_sheet("typ")
    return sheet * l_um / w_um


def rppd_sigma(w_um, l_um):
    """Relative sigma of one straight rppd from its width and length."""
    terms = kitlib.rppd_mismatch()
    weff = w_um + terms.xw_um
    sheet = terms.smm_rsh_pct_um / 100 / math.sqrt(weff * l_um)
    width = terms.smm_w_um / math.sqrt(l_um) / weff
    length = terms.smm_l_um / math.sqrt(weff) / l_um
    return math.sqrt(sheet**2 + width**2 + length**2)


# ------------------------------------------------------------------------------
# Cell figures
# ------------------------------------------------------------------------------
def transconductance(re_ohm, it_a, temp_c):
    """G of the degenerated pair: output current of one side per differential volt."""
    return 1.0 / (re_ohm + 2 * thermal_voltage(temp_c) / it_a)


def offset_sigma(n, it_a, re_half_ohm, re_w_um, re_l_um, temp_c):
    """Input-referred offset sigma in volts: HBT area spread and Re halves."""
    hbt = math.sqrt(2) * thermal_voltage(temp_c) * kitlib.hbt_area_sigma() / math.sqrt(n)
    resistor = it_a * math.sqrt(2) * re_half_ohm * rppd_sigma(re_w_um, re_l_um)
    return math.sqrt(hbt**2 + resistor**2)


def noise_density(re_ohm, it_a, temp_c):
    """Input-referred thermal noise density in V per root Hz: 4kT(Re + VT/It)."""
    kelvin = temp_c + KELVIN
    return math.sqrt(4 * BOLTZMANN * kelvin * (re_ohm + thermal_voltage(temp_c) / it_a))
