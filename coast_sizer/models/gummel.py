# ==============================================================================
# gummel.py  npn13G2 Gummel model per instance
# ==============================================================================
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.special import wrightomega

from coast_sizer.physics import BOLTZMANN, CHARGE, KELVIN, thermal_voltage


@dataclass(frozen=True)
class Gummel:
    is_a: float     # A at t_ref_c
    nf: float
    bf: float
    vaf: float      # V
    xti: float
    eg: float       # eV
    re_ohm: float
    t_ref_c: float


def to_dict(params):
    return {name: float(value) for name, value in asdict(params).items()}


def from_dict(data):
    return Gummel(**{field.name: float(data[field.name]) for field in fields(Gummel)})


# ------------------------------------------------------------------------------
# Saturation current
# ------------------------------------------------------------------------------
def saturation_current(params, temp_c):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    reference = params.t_ref_c + KELVIN
    activation = CHARGE * params.eg / BOLTZMANN * (1 / reference - 1 / kelvin)
    return params.is_a * (kelvin / reference) ** params.xti * np.exp(activation)


# ------------------------------------------------------------------------------
# Large-signal currents
# ------------------------------------------------------------------------------
def _emitter_factor(params):
    return 1 + 1 / params.bf


def _early_current(params, vce, temp_c):
    return saturation_current(params, temp_c) * (1 + np.asarray(vce, dtype=float) / params.vaf)


def collector_current(params, vbe, vce, temp_c):
    slope = params.nf * thermal_voltage(np.asarray(temp_c, dtype=float))
    vbe = np.asarray(vbe, dtype=float)
    early = _early_current(params, vce, temp_c)
    if params.re_ohm == 0:
        return early * np.exp(vbe / slope)

    # IC = A exp((VBE - k RE IC) / (NF VT)) is solved with the Wright omega
    # function of the logarithm, so exp(VBE / (NF VT)) is never formed and
    # cannot overflow at high VBE or low temperature.
    drop = _emitter_factor(params) * params.re_ohm
    argument = np.log(drop * early / slope) + vbe / slope
    return slope / drop * wrightomega(argument)


def base_current(params, vbe, vce, temp_c):
    return collector_current(params, vbe, vce, temp_c) / params.bf


def beta(params):
    return params.bf


# ------------------------------------------------------------------------------
# Small-signal values
# ------------------------------------------------------------------------------
def _degeneration(params, current, slope):
    return 1 + _emitter_factor(params) * params.re_ohm * current / slope


def transconductance(params, vbe, vce, temp_c):
    slope = params.nf * thermal_voltage(np.asarray(temp_c, dtype=float))
    current = collector_current(params, vbe, vce, temp_c)
    return current / slope / _degeneration(params, current, slope)


def output_conductance(params, vbe, vce, temp_c):
    slope = params.nf * thermal_voltage(np.asarray(temp_c, dtype=float))
    current = collector_current(params, vbe, vce, temp_c)
    return current / (params.vaf + np.asarray(vce, dtype=float)) / _degeneration(params, current, slope)


def base_emitter_voltage(params, ic, vce, temp_c):
    """VBE at a collector current, the inverse of collector_current."""
    slope = params.nf * thermal_voltage(np.asarray(temp_c, dtype=float))
    ic = np.asarray(ic, dtype=float)
    return slope * np.log(ic / _early_current(params, vce, temp_c)) + _emitter_factor(params) * params.re_ohm * ic
