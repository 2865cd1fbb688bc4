# ==============================================================================
# cell.py  transconductor cell equations
# ==============================================================================
import math

from coast_sizer.models import kitlib
from coast_sizer.physics import BOLTZMANN, CHARGE, KELVIN, thermal_voltage


# ------------------------------------------------------------------------------
# rppd from the kit
# ------------------------------------------------------------------------------
def rppd_ohm(w_um, l_um, sheet=None):
    if sheet is None:
        sheet = kitlib.rppd_sheet("typ")
    return sheet * l_um / w_um


def rppd_sigma(w_um, l_um):
    """Relative sigma of one straight rppd from its width and length."""
    return kitlib.rppd_mismatch().sigma(w_um, l_um)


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


# ==============================================================================
# Sizer equations at a corner, vectorised over candidate sizes
# ==============================================================================
import functools
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer import kit
from coast_sizer.design import DesignError, read_json
from coast_sizer.models import gummel, nthpower

FITS = Path("models/fits.json")


@dataclass(frozen=True)
class KitTerms:
    rppd: kitlib.RppdMismatch
    sheet_typ: float
    hbt_sigma: float


@functools.lru_cache(maxsize=4)
def _kit_terms(root):
    return KitTerms(kitlib.rppd_mismatch(), kitlib.rppd_sheet("typ"), kitlib.hbt_area_sigma())


def kit_terms():
    """The kit terms that the sizer asks for at every evaluation, read once per kit root."""
    return _kit_terms(os.environ.get("PDK_ROOT", ""))

MOS_LENGTHS = {
    "sg13_hv_nmos": (1.0, 2.0, 5.0),
    "sg13_hv_pmos": (1.0, 2.0, 5.0),
}


@dataclass(frozen=True)
class Process:
    corner: kit.Corner
    hbt: gummel.Gummel
    mos: dict               # (device, length) -> NthPower
    rppd_sheet: float
    rppd_tc: tuple
    mim: kitlib.Mim
    flicker: dict           # device -> row of the fit report
    mos_mismatch: dict      # device -> MosMismatch

    @property
    def temp_c(self):
        return self.corner.temp

    @property
    def vt(self):
        return thermal_voltage(self.corner.temp)

    @property
    def kt4(self):
        return 4 * BOLTZMANN * (self.corner.temp + KELVIN)


def processes(fits_path=FITS, limits_path=kit.LIMITS):
    """Fitted models and kit terms for every corner of the specification."""
    data = read_json(fits_path, "fits file")
    temperature = kitlib.rppd_temperature()
    mismatch = {device: kitlib.mos_mismatch(device) for device in MOS_LENGTHS}
    result = {}
    for name, corner in kit.corners(limits_path).items():
        try:
            hbt = gummel.from_dict(data["hbt"]["npn13G2"]["corners"][name]["params"])
            mos = {(device, length): nthpower.from_dict(
                       data["mos"][device]["corners"][name][f"{length:g}"]["params"])
                   for device, lengths in MOS_LENGTHS.items() for length in lengths}
            flicker = {row["device"]: row for row in data["flicker"] if row["corner"] == name}
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"fits file {fits_path}: corner {name} lacks {error}") from None
        missing = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"} - set(flicker)
        if missing:
            raise DesignError(f"fits file {fits_path}: corner {name} has no flicker row of {', '.join(sorted(missing))}")
        result[name] = Process(
            corner=corner, hbt=hbt, mos=mos,
            rppd_sheet=kitlib.rppd_sheet(corner.res),
            rppd_tc=(temperature.tc1, temperature.tc2, temperature.tnom_c),
            mim=kitlib.mim(corner.cap),
            flicker=flicker,
            mos_mismatch=mismatch,
        )
    return result


# ------------------------------------------------------------------------------
# Passives at a corner
# ------------------------------------------------------------------------------
def rppd_at(process, w_um, l_um):
    """rppd resistance at the corner's sheet value and temperature, contacts left out."""
    tc1, tc2, tnom = process.rppd_tc
    rise = process.temp_c - tnom
    weff = np.asarray(w_um) + kit_terms().rppd.xw_um
    return process.rppd_sheet * np.asarray(l_um) / weff * (1 + tc1 * rise + tc2 * rise**2)


def rppd_scale(process):
    """Resistance at the corner over the typical value at 27 C."""
    tc1, tc2, tnom = process.rppd_tc
    rise = process.temp_c - tnom
    return process.rppd_sheet / kit_terms().sheet_typ * (1 + tc1 * rise + tc2 * rise**2)


def rppd_flicker(process, volts, w_um, l_um, freq):
    """Voltage noise density of an rppd carrying a DC drop, V^2/Hz."""
    row = process.flicker["rppd"]
    return row["coefficient"] * np.asarray(volts) ** 2 / (np.asarray(w_um) * np.asarray(l_um)) / freq ** row["af"]


# ------------------------------------------------------------------------------
# Bias tracking
# ------------------------------------------------------------------------------
def tail_current(process, it_typ):
    """It at the corner from the Delta-VBE/R reference: VT ln 8 / Rp."""
    return np.asarray(it_typ) * (process.vt / thermal_voltage(27.0)) / rppd_scale(process)


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------
def hbt_point(process, n, it, vce):
    """Per-instance collector current, VBE, gm and go of one side."""
    hbt = process.hbt
    alpha = hbt.bf / (hbt.bf + 1)
    ic = alpha * np.asarray(it) / np.asarray(n)
    vbe = gummel.base_emitter_voltage(hbt, ic, vce, process.temp_c)
    gm = gummel.transconductance(hbt, vbe, vce, process.temp_c)
    go = gummel.output_conductance(hbt, vbe, vce, process.temp_c)
    return alpha, ic, vbe, gm, go


def cell_g(process, n, it, re_ohm, vce):
    """G of a cell: collector current of one side per differential volt."""
    alpha, _, _, gm, _ = hbt_point(process, n, it, vce)
    return alpha / (re_ohm + 2 * alpha / (np.asarray(n) * gm))


def cell_output_conductance(process, n, it, re_ohm, vce):
    """Collector conductance of one side, raised by the Re half at MID."""
    _, _, _, gm, go = hbt_point(process, n, it, vce)
    gm_side = np.asarray(n) * gm
    go_side = np.asarray(n) * go
    rpi = process.hbt.bf / gm_side
    half = np.asarray(re_ohm) / 2
    return go_side / (1 + gm_side * half * rpi / (rpi + half))


def cell_noise(process, it, re_ohm, re_w_um, re_l_um, freq):
    """Input-referred voltage noise density of a cell, V^2/Hz.

    Thermal part 4kT(Re + VT/It). Each Re half carries It and adds its
    flicker noise in series with the input.
    """
    thermal = process.kt4 * (np.asarray(re_ohm) + process.vt / np.asarray(it))
    drop = np.asarray(it) * np.asarray(re_ohm) / 2
    flicker = 2 * rppd_flicker(process, drop, re_w_um, re_l_um, freq)
    return thermal + flicker


def cell_offset_parts(process, n, it, re_ohm, re_w_um, re_l_um):
    """Input-referred offset sigma of a cell's HBT pair and of its Re halves, V."""
    hbt = np.sqrt(2) * process.vt * kit_terms().hbt_sigma / np.sqrt(n)
    half_sigma = rppd_sigma_array(re_w_um, re_l_um)
    resistor = np.asarray(it) * np.sqrt(2) * np.asarray(re_ohm) / 2 * half_sigma
    return hbt, resistor


def cell_offset(process, n, it, re_ohm, re_w_um, re_l_um):
    """Input-referred offset sigma of a cell, V."""
    hbt, resistor = cell_offset_parts(process, n, it, re_ohm, re_w_um, re_l_um)
    return np.sqrt(hbt**2 + resistor**2)


def rppd_sigma_array(w_um, l_um):
    terms = kit_terms().rppd
    weff = np.asarray(w_um) + terms.xw_um
    l_um = np.asarray(l_um)
    sheet = terms.smm_rsh_pct_um / 100 / np.sqrt(weff * l_um)
    width = terms.smm_w_um / np.sqrt(l_um) / weff
    length = terms.smm_l_um / np.sqrt(weff) / l_um
    return np.sqrt(sheet**2 + width**2 + length**2)


# ------------------------------------------------------------------------------
# MOS current sources
# ------------------------------------------------------------------------------
def overdrive_for(process, device, w_um, l_um, current, vds, vbs=0.0):
    """Overdrive that carries a current in saturation, from the nth-power fit."""
    params_by_length = {length: process.mos[(device, length)] for length in MOS_LENGTHS[device]}
    l_um = np.asarray(l_um, dtype=float)
    result = np.full(np.broadcast(l_um, w_um, current, vds).shape, np.nan)
    for length, params in params_by_length.items():
        mask = np.isclose(l_um, length) if l_um.ndim else np.array(np.isclose(l_um, length))
        lam = params.lambda0 - params.lambda1 * np.asarray(vbs)
        scale = np.asarray(w_um) / (length - params.dl_um) * params.b * (1 + lam * np.asarray(vds))
        value = (np.asarray(current) / scale) ** (1 / params.n)
        result = np.where(mask, value, result)
    if np.isnan(result).any():
        raise DesignError(f"{device}: a length outside the fitted lengths {MOS_LENGTHS[device]}")
    return result


def source_sigma(process, device, w_um, l_um, current, overdrive, rs_ohm, rs_w_um, rs_l_um):
    """Relative current sigma of one degenerated MOS source."""
    params = {length: process.mos[(device, length)] for length in MOS_LENGTHS[device]}
    exponent = np.zeros(np.broadcast(l_um, overdrive).shape)
    for length, fit in params.items():
        exponent = np.where(np.isclose(l_um, length), fit.n, exponent)
    gm = exponent * np.asarray(current) / np.asarray(overdrive)
    loop = gm * np.asarray(rs_ohm)
    terms = process.mos_mismatch[device]
    area = np.asarray(w_um) * np.asarray(l_um)
    device_part = np.hypot(gm / current * terms.vt_v_um / np.sqrt(area), terms.beta_um / np.sqrt(area))
    resistor_part = rppd_sigma_array(rs_w_um, rs_l_um)
    return np.hypot(device_part / (1 + loop), resistor_part * loop / (1 + loop)), gm


def source_noise(process, device, w_um, l_um, gm, rs_ohm, rs_drop, rs_w_um, rs_l_um, freq):
    """Drain current noise density of one degenerated MOS source, A^2/Hz."""
    row = process.flicker[device]
    gamma = row["white"] / (process.kt4 * row["gm_s"])
    loop = 1 + gm * rs_ohm
    gate = row["coefficient"] / (np.asarray(w_um) * np.asarray(l_um)) / freq ** row["af"]
    device_part = (process.kt4 * gamma * gm + gm**2 * gate) / loop**2
    resistor_voltage = process.kt4 * rs_ohm + rppd_flicker(process, rs_drop, rs_w_um, rs_l_um, freq)
    return device_part + resistor_voltage * (gm / loop) ** 2


def source_output_conductance(process, device, w_um, l_um, overdrive, current, vds, rs_ohm, gm):
    params = {length: process.mos[(device, length)] for length in MOS_LENGTHS[device]}
    lam = np.zeros(np.broadcast(l_um, current).shape)
    for length, fit in params.items():
        lam = np.where(np.isclose(l_um, length), fit.lambda0, lam)
    gds = lam * np.asarray(current) / (1 + lam * np.asarray(vds))
    return gds / (1 + gm * np.asarray(rs_ohm))


def rppd_length(resistance, w_um):
    """Length of a typical rppd of a given resistance at 27 C."""
    terms = kit_terms()
    return np.asarray(resistance) * (np.asarray(w_um) + terms.rppd.xw_um) / terms.sheet_typ
