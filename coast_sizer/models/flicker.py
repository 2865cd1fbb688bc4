# ==============================================================================
# flicker.py  flicker-noise coefficients fitted to kit noise runs
# ==============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from coast_sizer import kit, spice
from coast_sizer.physics import BOLTZMANN, KELVIN

SPECTRUM = "spectrum.txt"

# ------------------------------------------------------------------------------
# Fit limits
# ------------------------------------------------------------------------------
# The error is taken on the natural log of the density, so 0.02 is about 2 %
# RMS. The kit spectra fit to under 1e-4.
RMS_LOG_LIMIT   = 0.02
MINIMUM_POINTS  = 10
FLICKER_AT_LOW  = 2.0   # flicker over floor at the lowest point, at least
FLICKER_AT_HIGH = 0.1   # flicker over floor at the highest point, at most
AF_BOUNDS       = (0.2, 3.0)
LOG_BOUNDS      = (-60.0, 60.0)

# Towards the unity-gain frequency the MOS drain noise is no longer white
# (the long PMOS rises by 40 % at 100 MHz), so the MOS fit stops a decade
# below fug.
MOS_BAND_OF_FUG = 0.1

# ------------------------------------------------------------------------------
# Hand-check windows
# ------------------------------------------------------------------------------
# Channel thermal noise is 4kT gamma gm, with gamma 2/3 for a long device in
# saturation and up to about 2 for a short one. A floor outside that window
# points at the bench rather than at the kit.
MOS_GAMMA_WINDOW      = (2.0 / 3.0, 2.0)
MOS_MODEL_K_WINDOW    = (0.98, 1.02)
RESISTOR_WHITE_WINDOW = (0.98, 1.02)
OVERDRIVE_V           = 0.3
OVERDRIVE_TOLERANCE_V = 0.01


class FlickerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Spectrum fit
# ------------------------------------------------------------------------------
def _model_log(params, log_frequency, log_reference):
    log_white, log_flicker, af = params
    return np.logaddexp(log_white, log_flicker - af * (log_frequency - log_reference))


def _checked_spectrum(freq, density):
    try:
        freq = np.asarray(freq, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise FlickerError(f"spectrum is not numeric: {error}") from None
    if freq.ndim != 1 or density.shape != freq.shape:
        raise FlickerError(f"frequency {freq.shape} and density {density.shape} must be matching 1-D arrays")
    if freq.size < MINIMUM_POINTS:
        raise FlickerError(f"spectrum has {freq.size} points, a fit needs {MINIMUM_POINTS} or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise FlickerError("spectrum holds a NaN or infinite entry")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FlickerError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise FlickerError("spectrum holds a density of zero or below")
    return freq, density


def fit_spectrum(freq, density):
    """Least-squares fit of S(f) = white + k / f^af in log space.

    Returns k (density at 1 Hz), af, white (units of density), fc_hz and the
    RMS error of the natural-log density.
    """
    freq, density = _checked_spectrum(freq, density)
    log_frequency = np.log(freq)
    log_reference = log_frequency[0]

    # Densities scaled to the top point to keep the parameters near unity
    scale = density[-1]
    log_density = np.log(density / scale)

    # Start: floor at the top point, slope one through the bottom point
    start = np.array([0.0, log_density[0], 1.0])
    lower = [LOG_BOUNDS[0], LOG_BOUNDS[0], AF_BOUNDS[0]]
    upper = [LOG_BOUNDS[1], LOG_BOUNDS[1], AF_BOUNDS[1]]

    def residual(params):
        return _model_log(params, log_frequency, log_reference) - log_density

    result = least_squares(residual, start, bounds=(lower, upper), method="trf",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise FlickerError(f"spectrum fit did not converge: {result.message}")

    log_white, log_flicker, af = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    white = float(scale * math.exp(log_white))
    k = float(scale * math.exp(log_flicker + af * log_reference))

    # Flicker region and floor
    flicker_low = math.exp(log_flicker - log_white)
    flicker_high = math.exp(log_flicker - af * (log_frequency[-1] - log_reference) - log_white)
    if flicker_low < FLICKER_AT_LOW:
        raise FlickerError(f"spectrum shows no flicker region: at {freq[0]:g} Hz the flicker part is "
                           f"{flicker_low:.3g} of the floor, {FLICKER_AT_LOW:g} is needed")
    if flicker_high > FLICKER_AT_HIGH:
        raise FlickerError(f"spectrum shows no white floor: at {freq[-1]:g} Hz the flicker part is "
                           f"{flicker_high:.3g} of the floor, {FLICKER_AT_HIGH:g} at most is allowed")
    if rms > RMS_LOG_LIMIT:
        raise FlickerError(f"fit cannot follow the spectrum: RMS log error {rms:.3g} "
                           f"exceeds {RMS_LOG_LIMIT:g}")

    return {
        "k": k,
        "af": float(af),
        "white": white,
        "fc_hz": (k / white) ** (1.0 / af),
        "rms_log_error": rms,
    }


def read_spectrum(path):
    """Frequency and density columns of the noise run's table."""
    table = spice.read_table(path, ["density"])
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Every bench writes its output density in units squared per hertz. The MOS
# drain is held by a source and its current is copied onto a node at unit
# transimpedance, so the output reads directly in A^2/Hz with no load noise.
# The resistor is fed from an ideal current source, which adds no noise.
_CONTROL_TAIL = """\
set sqrnoise
noise v(out) {source} dec 10 1 100meg
setplot previous
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt density
.endc
.end
"""

NMOS_DECK = """\
* flicker_nmos  sg13_hv_nmos drain current noise
* ==============================================================================
* ------------------------------------------------------------------------------
* Bias and device
* ------------------------------------------------------------------------------
VG     g 0 1.0 ac 1
VD     d 0 {vds}
XM     d g 0 0 sg13_hv_nmos w={width} l={length}

* ------------------------------------------------------------------------------
* Drain current sensed at 1 V/A
* ------------------------------------------------------------------------------
BOUT   out 0 v = i(vd)
RSENSE out 0 1g

.control
* gate set twice to settle on threshold plus 0.3 V
op
let vgs = @n.xm.nsg13_hv_nmos[vth] + 0.3
alter vg dc = $&vgs
op
let vgs = @n.xm.nsg13_hv_nmos[vth] + 0.3
alter vg dc = $&vgs
op
let vgt = @n.xm.nsg13_hv_nmos[vgt]
let vgs = @n.xm.nsg13_hv_nmos[vgs]
let vds = @n.xm.nsg13_hv_nmos[vds]
let id = @n.xm.nsg13_hv_nmos[ids]
let gm = @n.xm.nsg13_hv_nmos[gm]
let sfl = @n.xm.nsg13_hv_nmos[sfl]
let fug = @n.xm.nsg13_hv_nmos[fug]
echo "fug = $&fug"
echo "vgt = $&vgt"
echo "vgs = $&vgs"
echo "vds = $&vds"
echo "id = $&id"
echo "gm = $&gm"
echo "sfl = $&sfl"
""" + _CONTROL_TAIL.format(source="VG")

PMOS_DECK = """\
* flicker_pmos  sg13_hv_pmos drain current noise
* ==============================================================================
* ------------------------------------------------------------------------------
* Bias and device, source grounded
* ------------------------------------------------------------------------------
VG     g 0 {-vsg} ac 1
VD     d 0 {-vsd}
XM     d g 0 0 sg13_hv_pmos w={width} l={length}

* ------------------------------------------------------------------------------
* Drain current sensed at 1 V/A
* ------------------------------------------------------------------------------
BOUT   out 0 v = i(vd)
RSENSE out 0 1g

.control
op
let vsg = -v(g)
let vsd = -v(d)
let id = abs(@n.xm.nsg13_hv_pmos[ids])
let gm = @n.xm.nsg13_hv_pmos[gm]
let sfl = @n.xm.nsg13_hv_pmos[sfl]
let fug = @n.xm.nsg13_hv_pmos[fug]
echo "fug = $&fug"
echo "vsg = $&vsg"
echo "vsd = $&vsd"
echo "id = $&id"
echo "gm = $&gm"
echo "sfl = $&sfl"
""" + _CONTROL_TAIL.format(source="VG")

RPPD_DECK = """\
* flicker_rppd  rppd voltage noise at fixed current
* ==============================================================================
* ------------------------------------------------------------------------------
* Current feed and resistor, body grounded
* ------------------------------------------------------------------------------
IR     0 out {current} ac 1
XR     out 0 0 rppd w={width} l={length}

.control
op
let v = v(out)
let r = @n.xr.nr1[r_dc]
echo "v = $&v"
echo "r = $&r"
""" + _CONTROL_TAIL.format(source="IR")


@dataclass(frozen=True)
class Device:
    name: str
    w_um: float
    l_um: float
    deck: str
    bias: dict
    figures: tuple


DEVICES = (
    Device("sg13_hv_nmos", 10.0, 2.0, NMOS_DECK, {"vds": 1.2},
           ("vgt", "vgs", "vds", "id", "gm", "sfl", "fug")),
    Device("sg13_hv_pmos", 20.0, 5.0, PMOS_DECK, {"vsg": 1.0, "vsd": 1.2},
           ("vsg", "vsd", "id", "gm", "sfl", "fug")),
    Device("rppd", 2.0, 40.0, RPPD_DECK, {"current": 10e-6},
           ("v", "r")),
)


def _job(device, corner, folder):
    params = {"width": f"{device.w_um:g}u", "length": f"{device.l_um:g}u"}
    params.update({name: f"{value:g}" for name, value in device.bias.items()})
    header = spice.header_lines(corner, params=params)
    return spice.Run(Path(folder) / f"{device.name}_{corner.name}", device.deck, header, device.figures)


# ------------------------------------------------------------------------------
# Coefficients and hand checks
# ------------------------------------------------------------------------------
def _check(name, measured, window):
    low, high = window
    return {"name": name, "measured": measured, "low": low, "high": high,
            "passed": bool(low <= measured <= high)}


def _mos_row(device, figures, fit, thermal):
    gm = figures["gm"]
    if gm <= 0:
        raise FlickerError(f"{device.name}: gm {gm:g} S at the bias point is not positive")
    area = device.w_um * device.l_um
    if device.name == "sg13_hv_nmos":
        bias = {"vgs_v": figures["vgs"], "vds_v": figures["vds"], "vbs_v": 0.0, "id_a": figures["id"]}
    else:
        bias = {"vsg_v": figures["vsg"], "vsd_v": figures["vsd"], "vbs_v": 0.0, "id_a": figures["id"]}
    return {
        "bias": bias,
        "k_unit": "A^2/Hz at 1 Hz",
        "white_unit": "A^2/Hz",
        "gm_s": gm,
        "coefficient": fit["k"] / gm ** 2 * area,
        "coefficient_unit": "V^2*um^2/Hz at 1 Hz, gate-referred",
        "checks": [
            _check("white / (4kT gm)", fit["white"] / (thermal * gm), MOS_GAMMA_WINDOW),
            # PSP reports its own flicker density at 1 Hz as sfl
            _check("k / sfl", fit["k"] / figures["sfl"], MOS_MODEL_K_WINDOW),
        ],
    }


def _resistor_row(device, figures, fit, thermal):
    voltage = figures["v"]
    resistance = figures["r"]
    if voltage == 0 or resistance <= 0:
        raise FlickerError(f"{device.name}: no usable operating point (v {voltage:g} V, r {resistance:g} ohm)")
    return {
        "bias": {"i_a": device.bias["current"], "v_v": voltage},
        "k_unit": "V^2/Hz at 1 Hz",
        "white_unit": "V^2/Hz",
        "r_ohm": resistance,
        "coefficient": fit["k"] / voltage ** 2 * device.w_um * device.l_um,
        "coefficient_unit": "um^2/Hz at 1 Hz, relative to V^2",
        "checks": [_check("white / (4kT R)", fit["white"] / (thermal * resistance), RESISTOR_WHITE_WINDOW)],
    }


def _row(device, corner, figures, folder):
    try:
        freq, density = read_spectrum(Path(folder) / SPECTRUM)
        if "fug" in figures:
            inside = freq <= MOS_BAND_OF_FUG * figures["fug"]
            freq, density = freq[inside], density[inside]
        fit = fit_spectrum(freq, density)
    except FlickerError as error:
        raise FlickerError(f"{device.name} at {corner.name}: {error}") from None

    if device.name == "sg13_hv_nmos" and abs(figures["vgt"] - OVERDRIVE_V) > OVERDRIVE_TOLERANCE_V:
        raise FlickerError(f"{device.name} at {corner.name}: overdrive {figures['vgt']:.3f} V, "
                           f"{OVERDRIVE_V:g} V was set")

    thermal = 4 * BOLTZMANN * (corner.temp + KELVIN)
    if device.name == "rppd":
        details = _resistor_row(device, figures, fit, thermal)
    else:
        details = _mos_row(device, figures, fit, thermal)

    row = {
        "device": device.name,
        "size": {"w_um": device.w_um, "l_um": device.l_um},
        "corner": corner.name,
        "temp_c": corner.temp,
        **fit,
        "fit_top_hz": float(freq[-1]),
        **details,
    }
    failed = [check for check in row["checks"] if not check["passed"]]
    if failed:
        check = failed[0]
        raise FlickerError(f"{device.name} at {corner.name}: {check['name']} is {check['measured']:.3g}, "
                           f"outside {check['low']:.3g} to {check['high']:.3g}")
    return row


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_flicker(folder, workers=2, corners=None):
    """Noise runs of every device at every corner, one fitted row each."""
    corners = kit.corners() if corners is None else corners
    if not corners:
        raise FlickerError("no corner to run")
    cases = [(device, corner) for corner in corners.values() for device in DEVICES]
    jobs = [_job(device, corner, folder) for device, corner in cases]
    results = spice.run_all(jobs, workers)
    return [_row(device, corner, figures, job.folder)
            for (device, corner), figures, job in zip(cases, results, jobs)]


def report_lines(rows):
    lines = [f"{'device':<14}{'corner':<8}{'k':>12}{'af':>8}{'white':>12}{'fc_hz':>12}{'coefficient':>14}  unit"]
    for row in rows:
        lines.append(f"{row['device']:<14}{row['corner']:<8}{row['k']:>12.4g}{row['af']:>8.4f}"
                     f"{row['white']:>12.4g}{row['fc_hz']:>12.4g}{row['coefficient']:>14.4g}"
                     f"  {row['coefficient_unit']}")
    return lines
