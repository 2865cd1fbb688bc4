# ==============================================================================
# nthpower.py  nth-power-law MOS model
# ==============================================================================
from dataclasses import asdict, dataclass, fields

import numpy as np
import sympy


@dataclass(frozen=True)
class NthPower:
    vt0: float      # V
    gamma: float    # V^0.5
    phi2: float     # V, 2 phi_F
    n: float
    b: float        # A/V^n per square
    lambda0: float  # 1/V
    lambda1: float  # 1/V^2
    dl_um: float    # um


def to_dict(params):
    return {name: float(value) for name, value in asdict(params).items()}


def from_dict(data):
    return NthPower(**{field.name: float(data[field.name]) for field in fields(NthPower)})


# ------------------------------------------------------------------------------
# Symbolic model
# ------------------------------------------------------------------------------
# Drain current of the dissertation on CMOS RF receiver design, section 4.3.
_VGS, _VDS, _VBS, _W, _L = sympy.symbols("vgs vds vbs w l", real=True)
_VT0, _GAMMA, _PHI2, _N, _B, _LAMBDA0, _LAMBDA1, _DL = sympy.symbols(
    "vt0 gamma phi2 n b lambda0 lambda1 dl", positive=True)
_OVERDRIVE = sympy.Symbol("overdrive", nonnegative=True)

_VTH = _VT0 + _GAMMA * (sympy.sqrt(_PHI2 - _VBS) - sympy.sqrt(_PHI2))
_LAMBDA = _LAMBDA0 - _LAMBDA1 * _VBS
_ID = _W / (_L - _DL) * _B * (_VGS - _VTH) ** _N * (1 + _LAMBDA * _VDS)

_DERIVED = {
    "id": _ID,
    "gm": sympy.diff(_ID, _VGS),
    "gmb": sympy.diff(_ID, _VBS),
    "ro": 1 / sympy.diff(_ID, _VDS),
}

# The expressions are evaluated at an overdrive clipped at zero, so VGS is
# replaced by VTH + overdrive after differentiation. The parameter symbols
# follow the field order of NthPower.
_ARGUMENTS = (_VT0, _GAMMA, _PHI2, _N, _B, _LAMBDA0, _LAMBDA1, _DL,
              _W, _L, _OVERDRIVE, _VDS, _VBS)
_FUNCTIONS = {
    name: sympy.lambdify(_ARGUMENTS, expression.subs(_VGS, _VTH + _OVERDRIVE), "numpy")
    for name, expression in _DERIVED.items()
}


# ------------------------------------------------------------------------------
# Threshold and overdrive
# ------------------------------------------------------------------------------
def threshold(params, vbs, polarity=1):
    vbs = polarity * np.asarray(vbs, dtype=float)
    return params.vt0 + params.gamma * (np.sqrt(params.phi2 - vbs) - np.sqrt(params.phi2))


def overdrive(params, vgs, vbs, polarity=1):
    return polarity * np.asarray(vgs, dtype=float) - threshold(params, vbs, polarity)


def _evaluate(name, params, w_um, l_um, vgs, vds, vbs, polarity, off_value):
    drive = overdrive(params, vgs, vbs, polarity)
    on = drive > 0
    vds = polarity * np.asarray(vds, dtype=float)
    vbs = polarity * np.asarray(vbs, dtype=float)

    # At zero overdrive the power of n - 1 or the division for ro can blow up,
    # which np.where then discards.
    with np.errstate(divide="ignore", invalid="ignore"):
        value = _FUNCTIONS[name](*to_dict(params).values(), w_um, l_um,
                                 np.maximum(drive, 0.0), vds, vbs)
    return np.where(on, value, off_value)


# ------------------------------------------------------------------------------
# Derived current and small-signal values
# ------------------------------------------------------------------------------
def drain_current(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    return polarity * _evaluate("id", params, w_um, l_um, vgs, vds, vbs, polarity, 0.0)


def gm(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    return _evaluate("gm", params, w_um, l_um, vgs, vds, vbs, polarity, 0.0)


def gmb(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    return _evaluate("gmb", params, w_um, l_um, vgs, vds, vbs, polarity, 0.0)


def ro(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    return _evaluate("ro", params, w_um, l_um, vgs, vds, vbs, polarity, np.inf)


# ------------------------------------------------------------------------------
# Written forms of section 4.3
# ------------------------------------------------------------------------------
def _written_terms(params, w_um, l_um, vgs, vds, vbs, polarity):
    drive = overdrive(params, vgs, vbs, polarity)
    vds = polarity * np.asarray(vds, dtype=float)
    vbs = polarity * np.asarray(vbs, dtype=float)
    scale = w_um / (l_um - params.dl_um) * params.b
    lam = params.lambda0 - params.lambda1 * vbs
    return drive, np.maximum(drive, 0.0), scale, lam, vds


def written_gm(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    drive, clipped, scale, lam, vds = _written_terms(params, w_um, l_um, vgs, vds, vbs, polarity)
    with np.errstate(divide="ignore", invalid="ignore"):
        value = params.n * scale * clipped ** (params.n - 1) * (1 + lam * vds)
    return np.where(drive > 0, value, 0.0)


def written_gmb(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    vbs_mirrored = polarity * np.asarray(vbs, dtype=float)
    factor = params.gamma / (2 * np.sqrt(params.phi2 - vbs_mirrored))
    return factor * written_gm(params, w_um, l_um, vgs, vds, vbs, polarity)


def written_ro(params, w_um, l_um, vgs, vds, vbs, polarity=1):
    drive, clipped, scale, lam, vds = _written_terms(params, w_um, l_um, vgs, vds, vbs, polarity)
    with np.errstate(divide="ignore"):
        value = 1 / (lam * scale * clipped ** params.n)
    return np.where(drive > 0, value, np.inf)
