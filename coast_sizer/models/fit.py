# ==============================================================================
# fit.py  DC sweeps and least-squares fits of the kit devices
# ==============================================================================
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from coast_sizer import kit, spice
from coast_sizer.models import gummel, nthpower
from coast_sizer.physics import thermal_voltage


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fitted ranges and report limits
# ------------------------------------------------------------------------------
OVERDRIVE_V       = (0.15, 0.8)
SATURATION_MARGIN = 0.1          # VDS at least overdrive + margin
HBT_CURRENT_A     = (0.1e-6, 50e-6)
HBT_VCE_V         = (0.25, 1.2)
HBT_TEMPS_C       = (-40.0, 27.0, 85.0)
AVALANCHE_VCE     = 1.45

# RMS limit and largest-error limit, in percent; None where no limit is set.
# The HBT output conductance is held to the ro limit.
LIMITS = {
    "mos": {"id": (3.0, 10.0), "gm": (6.0, None), "gmb": (None, None), "ro": (25.0, None)},
    "hbt": {"ic": (3.0, 10.0), "gm": (3.0, None), "beta": (5.0, None), "go": (25.0, None)},
}

OP_PERCENT    = {"mos": 10.0, "hbt": 5.0}
SWEEP_PERCENT = 2.0
HAND_PERCENT  = 2.0
RANGE_PASSES  = 4
STEP_V        = 0.01


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: int
    w_um: float
    lengths: tuple
    vgs_max: float
    vds_transfer: tuple
    vds_body: float
    check_length: float
    start: nthpower.NthPower


def _start(vt0, b):
    return nthpower.NthPower(vt0=vt0, gamma=0.5, phi2=0.8, n=2.0, b=b, lambda0=0.05, lambda1=0.0, dl_um=0.0)


MOS_DEVICES = (
    MosDevice("sg13_hv_nmos", 1, 10.0, (0.45, 1.0, 2.0, 5.0), 2.5, (0.3, 0.6, 1.2, 2.0), 1.2, 1.0,
              _start(0.5, 3e-5)),
    MosDevice("sg13_hv_pmos", -1, 10.0, (0.45, 1.0, 2.0, 5.0), 2.5, (0.3, 0.6, 1.2, 2.0), 1.2, 5.0,
              _start(0.55, 1e-5)),
    MosDevice("sg13_lv_nmos", 1, 10.0, (0.13, 0.5), 1.5, (0.3, 0.6, 1.2), 0.6, 0.13,
              _start(0.35, 8e-5)),
)
VBS_VALUES = (0.0, -0.5, -1.0)
BODY_FROM, BODY_TO = -1.0, 0.05
OUTPUT_VGS_FROM = 0.3
OUTPUT_VGS_STEP = 0.1

HBT = "npn13G2"
HBT_INSTANCE = "npn13G2 Nx=1 le=0.9u we=0.07u"
HBT_VCE_GUMMEL = (0.25, 0.4, 0.8, 1.2)
HBT_VBE_SWEEP = (0.4, 1.0, 0.005)
HBT_VBE_OUTPUT = (0.6, 0.95, 0.025)
HBT_VCE_MAX = 1.5
HBT_CHECK_CURRENT = 10e-6
HBT_CHECK_VCE = 0.8
HBT_GO_STEP = 0.005
HBT_START = gummel.Gummel(is_a=1e-17, nf=1.0, bf=500.0, vaf=100.0, xti=3.0, eg=1.1, re_ohm=10.0, t_ref_c=27.0)


def _grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def output_gates(device):
    return _grid(OUTPUT_VGS_FROM, device.vgs_max, OUTPUT_VGS_STEP)


# ------------------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------------------
def _control_head():
    return [".options reltol=1e-6 abstol=1e-15", ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def mos_deck(device, length):
    sign = device.polarity
    vmax = sign * device.vgs_max
    step = sign * STEP_V
    gates = output_gates(device)
    lines = [f"* {device.name} w={device.w_um:g}u l={length:g}u  DC sweeps for the fit",
             "VD d 0 0", "VG g 0 0", "VB b 0 0",
             f"XM d g 0 b {device.name} w={device.w_um:g}u l={length:g}u ng=1",
             *_control_head()]

    # transfer curves
    for index, (vbs, vds) in enumerate((vbs, vds) for vbs in VBS_VALUES for vds in device.vds_transfer):
        lines += [f"alter VB dc={sign * vbs:g}", f"alter VD dc={sign * vds:g}",
                  f"dc VG 0 {vmax:g} {step:g}", f"let id = {-sign}*i(VD)", f"wrdata transfer_{index}.txt id"]

    # output curves and body curves
    lines += ["alter VB dc=0",
              f"dc VD 0 {vmax:g} {step:g} VG {sign * gates[0]:g} {sign * gates[-1]:g} {sign * OUTPUT_VGS_STEP:g}",
              f"let id = {-sign}*i(VD)", "wrdata output.txt id",
              f"alter VD dc={sign * device.vds_body:g}",
              f"dc VB {sign * BODY_FROM:g} {sign * BODY_TO:g} {sign * STEP_V:g} VG {sign * gates[0]:g} {sign * gates[-1]:g} "
              f"{sign * OUTPUT_VGS_STEP:g}",
              f"let id = {-sign}*i(VD)", "wrdata body.txt id",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hbt_deck():
    vbe_from, vbe_to, vbe_step = HBT_VBE_SWEEP
    out_from, out_to, out_step = HBT_VBE_OUTPUT
    lines = [f"* {HBT} DC sweeps for the fit", "VC c 0 0.8", "VB b 0 0.7",
             f"XQ c b 0 0 {HBT_INSTANCE}", *_control_head()]
    for index, vce in enumerate(HBT_VCE_GUMMEL):
        lines += [f"alter VC dc={vce:g}", f"dc VB {vbe_from:g} {vbe_to:g} {vbe_step:g}",
                  "let ic = -i(VC)", "let ib = -i(VB)", f"wrdata gummel_{index}.txt ic ib"]
    lines += [f"dc VC 0 {HBT_VCE_MAX:g} {STEP_V:g} VB {out_from:g} {out_to:g} {out_step:g}",
              "let ic = -i(VC)", "let ib = -i(VB)", "wrdata output.txt ic ib", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _header(corner, temp_c=None):
    lines = spice.header_lines(corner)
    if temp_c is not None:
        lines = [f".temp {temp_c:g}" if line.startswith(".temp") else line for line in lines]
    return lines


# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------
def _curves(table, inner, outer):
    """Splits a nested sweep into its curves and checks both grids."""
    if table.shape[0] != inner.size * outer.size:
        raise FitError(f"a nested sweep holds {table.shape[0]} rows, not {inner.size} x {outer.size}")
    curves = table.reshape(outer.size, inner.size, -1)
    if not np.allclose(curves[:, :, 0], inner[None, :], atol=1e-6):
        raise FitError("a nested sweep does not follow its grid")
    curves = curves.copy()
    curves[:, :, 0] = inner[None, :]
    return curves


@dataclass
class MosSweep:
    """Columns: VGS, VDS, VBS, ID and the sweep's derivative (gm, gds or gmb)."""
    transfer: np.ndarray
    output: np.ndarray
    body: np.ndarray


def _inner(curve, derivative):
    """The curve's points with their central difference, ends dropped."""
    return np.column_stack([curve, derivative])[1:-1]


def load_mos(folder, device):
    sign = device.polarity
    vgs_grid = _grid(0.0, device.vgs_max, STEP_V)
    gates = output_gates(device)
    transfer = []
    pairs = [(vbs, vds) for vbs in VBS_VALUES for vds in device.vds_transfer]
    for index, (vbs, vds) in enumerate(pairs):
        table = spice.read_table(Path(folder) / f"transfer_{index}.txt", ["id"])
        (curve,) = _curves(table * [sign, 1], vgs_grid, np.zeros(1))
        columns = np.column_stack([curve[:, 0], np.full(len(curve), vds), np.full(len(curve), vbs), curve[:, 1]])
        transfer.append(_inner(columns, np.gradient(curve[:, 1], curve[:, 0])))

    output = []
    table = spice.read_table(Path(folder) / "output.txt", ["id"])
    for vgs, curve in zip(gates, _curves(table * [sign, 1], vgs_grid, gates)):
        columns = np.column_stack([np.full(len(curve), vgs), curve[:, 0], np.zeros(len(curve)), curve[:, 1]])
        output.append(_inner(columns, np.gradient(curve[:, 1], curve[:, 0])))

    body = []
    table = spice.read_table(Path(folder) / "body.txt", ["id"])
    vbs_grid = _grid(BODY_FROM, BODY_TO, STEP_V)
    for vgs, curve in zip(gates, _curves(table * [sign, 1], vbs_grid, gates)):
        columns = np.column_stack([np.full(len(curve), vgs), np.full(len(curve), device.vds_body), curve[:, 0],
                                   curve[:, 1]])
        body.append(_inner(columns, np.gradient(curve[:, 1], curve[:, 0])))
    return MosSweep(np.vstack(transfer), np.vstack(output), np.vstack(body))


@dataclass
class HbtSweep:
    """Columns: VBE, VCE, IC, IB and the sweep's derivative (gm or go)."""
    gummel: np.ndarray
    output: np.ndarray
    temp_c: float


def load_hbt(folder, temp_c):
    vbe_grid = _grid(*HBT_VBE_SWEEP)
    rows = []
    for index, vce in enumerate(HBT_VCE_GUMMEL):
        table = spice.read_table(Path(folder) / f"gummel_{index}.txt", ["ic", "ib"])
        (curve,) = _curves(table, vbe_grid, np.zeros(1))

        # The slope of ln IC is nearly constant, so its central difference
        # carries none of the 0.6 % bias that 5 mV steps give on IC itself.
        # Leakage makes IC negative far below the fitted range when cold.
        current = curve[:, 1]
        positive = current > 0
        logarithmic = current * np.gradient(np.log(np.where(positive, current, 1.0)), curve[:, 0])
        gm = np.where(positive, logarithmic, np.gradient(current, curve[:, 0]))
        columns = np.column_stack([curve[:, 0], np.full(len(curve), vce), curve[:, 1], curve[:, 2]])
        rows.append(_inner(columns, gm))

    output = []
    table = spice.read_table(Path(folder) / "output.txt", ["ic", "ib"])
    vbe_output = _grid(*HBT_VBE_OUTPUT)
    for vbe, curve in zip(vbe_output, _curves(table, _grid(0.0, HBT_VCE_MAX, STEP_V), vbe_output)):
        columns = np.column_stack([np.full(len(curve), vbe), curve[:, 0], curve[:, 1], curve[:, 2]])
        output.append(_inner(columns, np.gradient(curve[:, 1], curve[:, 0])))
    return HbtSweep(np.vstack(rows), np.vstack(output), temp_c)


# ------------------------------------------------------------------------------
# Error figures
# ------------------------------------------------------------------------------
def error_figure(model, measured):
    """RMS and largest relative error in percent, and the number of points."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if measured.size == 0:
        raise FitError("no sweep point lies inside the fitted range")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise FitError("an error figure meets a value that is not finite or zero")
    relative = model / measured - 1
    return {"rms": float(100 * np.sqrt(np.mean(relative**2))), "max": float(100 * np.max(np.abs(relative))),
            "points": int(measured.size)}


def verdict(kind, figure, error):
    """MISS when the RMS or largest error exceeds its limit."""
    rms_limit, max_limit = LIMITS[kind][figure]
    missed = (rms_limit is not None and error["rms"] > rms_limit) or \
             (max_limit is not None and error["max"] > max_limit)
    return "MISS" if missed else "pass"


def worst_corner(errors):
    """The corner of the largest RMS error, from {corner: error figure}."""
    if not errors:
        raise FitError("no corner to pick the worst from")
    return max(errors, key=lambda corner: errors[corner]["rms"])


# ------------------------------------------------------------------------------
# MOS fit
# ------------------------------------------------------------------------------
FIELDS = ("vt0", "gamma", "phi2", "n", "b", "lambda0", "lambda1")
LOWER = (-0.5, 0.0, 0.1, 0.8, 1e-3, 0.0, -1.0)
UPPER = (2.0, 3.0, 3.0, 4.0, 1e3, 2.0, 1.0)
B_SCALE = 1e-5
WEIGHT_GM = 0.5
WEIGHT_GDS = 0.1


def _vector(params):
    values = [getattr(params, name) for name in FIELDS]
    values[4] /= B_SCALE
    return np.array(values)


def _params(vector, dl_um=0.0):
    values = dict(zip(FIELDS, vector))
    values["b"] *= B_SCALE
    return nthpower.NthPower(**values, dl_um=dl_um)


def in_range(params, data):
    drive = nthpower.overdrive(params, data[:, 0], data[:, 2])
    return (drive >= OVERDRIVE_V[0]) & (drive <= OVERDRIVE_V[1]) & (data[:, 1] >= drive + SATURATION_MARGIN) & \
           (data[:, 2] <= 1e-9)


def _mos_residuals(vector, sweep, w_um, l_um, masks):
    params = _params(vector)
    transfer, output = sweep.transfer[masks[0]], sweep.output[masks[1]]
    model = lambda function, data: function(params, w_um, l_um, data[:, 0], data[:, 1], data[:, 2])
    current = np.concatenate([model(nthpower.drain_current, transfer) / transfer[:, 3],
                              model(nthpower.drain_current, output) / output[:, 3]]) - 1
    gm = model(nthpower.gm, transfer) / transfer[:, 4] - 1
    gds = np.log(np.maximum(1 / model(nthpower.ro, output), 1e-30) / output[:, 4])
    return np.concatenate([current, WEIGHT_GM * gm, WEIGHT_GDS * gds])


def fit_mos(sweep, w_um, l_um, start):
    """One nth-power parameter set; the fitted range follows the fitted threshold."""
    # At one length ΔL cannot be told apart from B, so it stays zero.
    params = replace(start, dl_um=0.0)
    for _ in range(RANGE_PASSES):
        masks = (in_range(params, sweep.transfer), in_range(params, sweep.output))
        if masks[0].sum() < 10 or masks[1].sum() < 10:
            raise FitError(f"l = {l_um:g} um: fewer than ten sweep points in the fitted range")
        if np.any(sweep.output[masks[1], 4] <= 0):
            raise FitError(f"l = {l_um:g} um: the output conductance is not positive in saturation")
        solution = least_squares(_mos_residuals, _vector(params), args=(sweep, w_um, l_um, masks),
                                 bounds=(LOWER, UPPER), x_scale="jac", max_nfev=3000)
        if solution.status <= 0:
            raise FitError(f"l = {l_um:g} um: least squares did not converge: {solution.message}")
        params = _params(solution.x)
    return params


def mos_errors(params, sweep, w_um, l_um):
    transfer, output, body = (data[in_range(params, data)] for data in (sweep.transfer, sweep.output, sweep.body))
    model = lambda function, data: function(params, w_um, l_um, data[:, 0], data[:, 1], data[:, 2])
    every = np.vstack([transfer, output, body])
    return {
        "id":  error_figure(model(nthpower.drain_current, every), every[:, 3]),
        "gm":  error_figure(model(nthpower.gm, transfer), transfer[:, 4]),
        "gmb": error_figure(model(nthpower.gmb, body), body[:, 4]),
        "ro":  error_figure(model(nthpower.ro, output), 1 / output[:, 4]),
    }


# ------------------------------------------------------------------------------
# HBT fit
# ------------------------------------------------------------------------------
HBT_FIELDS = ("is_a", "nf", "bf", "vaf", "re_ohm")
HBT_LOWER = (-60.0, 0.8, 10.0, 1.0, 0.0)
HBT_UPPER = (-20.0, 1.5, 1e5, 1e4, 2e3)
WEIGHT_HBT_GM = 1.0
WEIGHT_HBT_GO = 0.1


def hbt_in_range(data):
    return (data[:, 2] >= HBT_CURRENT_A[0]) & (data[:, 2] <= HBT_CURRENT_A[1]) & \
           (data[:, 1] >= HBT_VCE_V[0] - 1e-9) & (data[:, 1] <= HBT_VCE_V[1] + 1e-9)


def _hbt_params(vector, template):
    values = dict(zip(HBT_FIELDS, vector))
    values["is_a"] = math.exp(values["is_a"])
    return replace(template, **values)


def _hbt_residuals(vector, sweep, template):
    params = _hbt_params(vector, template)
    gummel_data = sweep.gummel[hbt_in_range(sweep.gummel)]
    output = sweep.output[hbt_in_range(sweep.output)]
    temp = sweep.temp_c
    current = np.log(gummel.collector_current(params, gummel_data[:, 0], gummel_data[:, 1], temp) / gummel_data[:, 2])
    current_output = np.log(gummel.collector_current(params, output[:, 0], output[:, 1], temp) / output[:, 2])
    gm = gummel.transconductance(params, gummel_data[:, 0], gummel_data[:, 1], temp) / gummel_data[:, 4] - 1
    beta = np.log(params.bf * gummel_data[:, 3] / gummel_data[:, 2])
    go = np.log(np.maximum(gummel.output_conductance(params, output[:, 0], output[:, 1], temp), 1e-30)
                / np.maximum(output[:, 4], 1e-30))
    return np.concatenate([current, current_output, WEIGHT_HBT_GM * gm, beta, WEIGHT_HBT_GO * go])


def fit_hbt(sweep, start=HBT_START):
    """IS, NF, BF, VAF and RE at the sweep's temperature."""
    if hbt_in_range(sweep.gummel).sum() < 10 or hbt_in_range(sweep.output).sum() < 10:
        raise FitError("fewer than ten HBT sweep points in the fitted range")
    if np.any(sweep.output[hbt_in_range(sweep.output), 4] <= 0):
        raise FitError("the HBT output conductance is not positive in the fitted range")
    template = replace(start, t_ref_c=sweep.temp_c)
    vector = [math.log(start.is_a), start.nf, start.bf, start.vaf, start.re_ohm]
    solution = least_squares(_hbt_residuals, vector, args=(sweep, template),
                             bounds=(HBT_LOWER, HBT_UPPER), x_scale="jac", max_nfev=3000)
    if solution.status <= 0:
        raise FitError(f"HBT least squares did not converge: {solution.message}")
    return _hbt_params(solution.x, template)


def fit_temperature(params, sweeps):
    """XTI and EG of IS(T) from the Gummel curves at VCE 0.8 V at every temperature."""
    data = []
    for sweep in sweeps:
        rows = sweep.gummel[hbt_in_range(sweep.gummel) & np.isclose(sweep.gummel[:, 1], HBT_CHECK_VCE)]
        data.append((rows, sweep.temp_c))

    def residuals(vector):
        trial = replace(params, xti=vector[0], eg=vector[1])
        return np.concatenate([np.log(gummel.collector_current(trial, rows[:, 0], rows[:, 1], temp) / rows[:, 2])
                               for rows, temp in data])

    solution = least_squares(residuals, [params.xti, params.eg], bounds=([-10.0, 0.3], [20.0, 2.0]))
    if solution.status <= 0:
        raise FitError(f"IS(T) least squares did not converge: {solution.message}")
    return replace(params, xti=float(solution.x[0]), eg=float(solution.x[1]))


def hbt_errors(params, sweep):
    data = sweep.gummel[hbt_in_range(sweep.gummel)]
    output = sweep.output[hbt_in_range(sweep.output)]
    temp = sweep.temp_c
    every = np.vstack([data, output])
    return {
        "ic":   error_figure(gummel.collector_current(params, every[:, 0], every[:, 1], temp), every[:, 2]),
        "gm":   error_figure(gummel.transconductance(params, data[:, 0], data[:, 1], temp), data[:, 4]),
        "beta": error_figure(np.full(len(data), params.bf), data[:, 2] / data[:, 3]),
        "go":   error_figure(gummel.output_conductance(params, output[:, 0], output[:, 1], temp), output[:, 4]),
    }


def temperature_errors(params, sweeps):
    """IC error at VCE 0.8 V at each temperature, through IS(T)."""
    errors = {}
    for sweep in sweeps:
        rows = sweep.gummel[hbt_in_range(sweep.gummel) & np.isclose(sweep.gummel[:, 1], HBT_CHECK_VCE)]
        errors[f"{sweep.temp_c:g}"] = error_figure(
            gummel.collector_current(params, rows[:, 0], rows[:, 1], sweep.temp_c), rows[:, 2])
    return errors


def beta_above_range(sweep):
    """Measured β at VCE 0.8 V and at 1.45 V on the output curves inside the current range."""
    rows = []
    for vbe in np.unique(sweep.output[:, 0]):
        curve = sweep.output[sweep.output[:, 0] == vbe]
        low = curve[np.argmin(np.abs(curve[:, 1] - HBT_CHECK_VCE))]
        high = curve[np.argmin(np.abs(curve[:, 1] - AVALANCHE_VCE))]
        if not HBT_CURRENT_A[0] <= low[2] <= HBT_CURRENT_A[1]:
            continue
        rows.append({"vbe": float(vbe), "ic_a": float(low[2]), "beta_0v8": float(low[2] / low[3]),
                     "beta_1v45": float(high[2] / high[3]) if high[3] != 0 else math.inf})
    return rows


def vbe_at(params, current, vce, temp_c):
    """VBE of the fitted model at a collector current, by bisection."""
    low, high = 0.2, 1.2
    for _ in range(80):
        middle = 0.5 * (low + high)
        if gummel.collector_current(params, middle, vce, temp_c) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Second simulation and hand calculation
# ------------------------------------------------------------------------------
def mos_op_deck(device, length, vgs, vds):
    sign = device.polarity
    inner = f"@n.xm.n{device.name}"
    lines = [f"* {device.name} w={device.w_um:g}u l={length:g}u  operating point",
             f"VD d 0 {sign * vds:g}", f"VG g 0 {sign * vgs:g}", "VB b 0 0",
             f"XM d g 0 b {device.name} w={device.w_um:g}u l={length:g}u ng=1",
             ".control", "op", f"let id_op = {-sign}*i(VD)"]
    for name in ("gm", "gds", "gmb"):
        lines.append(f"let {name}_op = {inner}[{name}]")
    lines += [f'echo "{name}_op = $&{name}_op"' for name in ("id", "gm", "gds", "gmb")]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def hbt_op_deck(vbe, vce):
    """Operating point, with the output conductance from two more points 5 mV either side."""
    return "\n".join([
        f"* {HBT} operating point", f"VC c 0 {vce:g}", f"VB b 0 {vbe:g}", f"XQ c b 0 0 {HBT_INSTANCE}",
        ".control", "op", "let ic_op = -i(VC)", "let gm_op = @q.xq.qnpn13g2[gm]",
        'echo "ic_op = $&ic_op"', 'echo "gm_op = $&gm_op"',
        f"alter VC dc={vce + HBT_GO_STEP:g}", "op", "let ic_high = -i(VC)", 'echo "ic_high = $&ic_high"',
        f"alter VC dc={vce - HBT_GO_STEP:g}", "op", "let ic_low = -i(VC)", 'echo "ic_low = $&ic_low"',
        ".endc", ".end"]) + "\n"


def sweep_value(data, column, **point):
    """A sweep's value at one grid point, from (VGS or VBE, VDS or VCE, VBS) named x, y, z."""
    mask = np.ones(len(data), dtype=bool)
    for index, name in enumerate(("x", "y", "z")):
        if name in point:
            mask &= np.isclose(data[:, index], point[name], atol=1e-6)
    if mask.sum() != 1:
        raise FitError(f"the sweep holds {mask.sum()} points at {point}, not one")
    return float(data[mask, column][0])


def compare(name, model, simulated, percent):
    """A named agreement check in percent."""
    if not (math.isfinite(model) and math.isfinite(simulated)) or simulated == 0:
        raise FitError(f"{name}: no usable value (model {model!r}, ngspice {simulated!r})")
    error = 100 * abs(model / simulated - 1)
    return {"name": name, "model": model, "reference": simulated, "error_percent": error,
            "limit_percent": percent, "passed": error <= percent}


def hand_gm_check(params, temp_c):
    """Fitted HBT gm at 10 µA against IC/(NF·VT)."""
    vbe = vbe_at(params, HBT_CHECK_CURRENT, HBT_CHECK_VCE, temp_c)
    current = float(gummel.collector_current(params, vbe, HBT_CHECK_VCE, temp_c))
    model = float(gummel.transconductance(params, vbe, HBT_CHECK_VCE, temp_c))
    hand = current / (params.nf * thermal_voltage(temp_c))
    return compare(f"{HBT} gm at 10 uA against IC/(NF VT)", model, hand, HAND_PERCENT)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _mos_task(task):
    device, length, folder = task
    sweep = load_mos(folder, device)
    params = fit_mos(sweep, device.w_um, length, device.start)
    return params, sweep


def _hbt_task(task):
    corner_temp, folders = task
    sweeps = {temp: load_hbt(folder, temp) for temp, folder in folders.items()}
    params = fit_hbt(sweeps[corner_temp])
    params = fit_temperature(params, list(sweeps.values()))
    return params, sweeps


def _pool_map(function, tasks, workers):
    if workers <= 1 or len(tasks) <= 1:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


def run_fits(folder, corners=None, workers=2):
    """Every sweep, fit, error figure and check, as one plain result."""
    folder = Path(folder)
    corners = corners or kit.corners()

    # sweeps
    jobs, mos_tasks, hbt_folders = [], [], {}
    for corner in corners.values():
        for device in MOS_DEVICES:
            for length in device.lengths:
                run_folder = folder / corner.name / f"{device.name}_l{length:g}"
                jobs.append(spice.Run(run_folder, mos_deck(device, length), _header(corner)))
                mos_tasks.append((corner.name, device, length, run_folder))
        temps = sorted(set(HBT_TEMPS_C) | {corner.temp})
        hbt_folders[corner.name] = {}
        for temp in temps:
            run_folder = folder / corner.name / f"{HBT}_t{temp:g}"
            jobs.append(spice.Run(run_folder, hbt_deck(), _header(corner, temp)))
            hbt_folders[corner.name][temp] = run_folder
    spice.run_all(jobs, workers)

    # fits
    mos_results = _pool_map(_mos_task, [task[1:] for task in mos_tasks], workers)
    hbt_results = _pool_map(_hbt_task, [(corners[name].temp, folders) for name, folders in hbt_folders.items()],
                            workers)

    mos = {}
    for (corner_name, device, length, _), (params, sweep) in zip(mos_tasks, mos_results):
        entry = mos.setdefault(device.name, {"device": device, "corners": {}})
        entry["corners"].setdefault(corner_name, {"lengths": {}})["lengths"][length] = \
            {"params": params, "sweep": sweep}
    for entry in mos.values():
        device = entry["device"]
        for corner_entry in entry["corners"].values():
            for length, item in corner_entry["lengths"].items():
                item["errors"] = mos_errors(item["params"], item["sweep"], device.w_um, length)

    hbt = {}
    for (corner_name, _), (params, sweeps) in zip(hbt_folders.items(), hbt_results):
        corner_sweep = sweeps[corners[corner_name].temp]
        hbt[corner_name] = {
            "params": params, "sweeps": sweeps,
            "errors": hbt_errors(params, corner_sweep),
            "temperature_errors": temperature_errors(params, [sweeps[temp] for temp in HBT_TEMPS_C]),
            "beta_above_range": beta_above_range(corner_sweep),
        }

    checks = run_checks(folder, corners, mos, hbt, workers)
    return {"mos": mos, "hbt": hbt, "checks": checks}


def run_checks(folder, corners, mos, hbt, workers):
    """ngspice .op of each device at one bias point at tt, and the HBT hand calculation.

    The fitted current and gm are held to the .op within OP_PERCENT. The
    sweep's own derivatives, from which the report's gm, gds, gmb and go are
    taken, are held to the .op within SWEEP_PERCENT at the same grid point.
    """
    corner = corners["tt"]
    jobs, cases = [], []
    for device in MOS_DEVICES:
        item = mos[device.name]["corners"]["tt"]["lengths"][device.check_length]
        params, sweep = item["params"], item["sweep"]
        gates = output_gates(device)
        vgs = float(gates[np.argmin(np.abs(gates - (nthpower.threshold(params, 0.0) + 0.3)))])
        vds = device.vds_body
        jobs.append(spice.Run(folder / "op" / device.name, mos_op_deck(device, device.check_length, vgs, vds),
                              _header(corner), ("id_op", "gm_op", "gds_op", "gmb_op")))
        model = lambda function: float(function(params, device.w_um, device.check_length, vgs, vds, 0.0))
        point = {"x": vgs, "y": vds, "z": 0.0}
        cases.append((f"{device.name} l={device.check_length:g}u at VGS {vgs:g} V, VDS {vds:g} V, VBS 0", [
            ("fitted ID against the .op current", abs(model(nthpower.drain_current)), "id_op", OP_PERCENT["mos"]),
            ("fitted gm against the .op gm", model(nthpower.gm), "gm_op", OP_PERCENT["mos"]),
            ("sweep gm against the .op gm", sweep_value(sweep.transfer, 4, **point), "gm_op", SWEEP_PERCENT),
            ("sweep gds against the .op gds", sweep_value(sweep.output, 4, **point), "gds_op", SWEEP_PERCENT),
            ("sweep gmb against the .op gmb", sweep_value(sweep.body, 4, **point), "gmb_op", SWEEP_PERCENT),
        ]))

    params, sweep = hbt["tt"]["params"], hbt["tt"]["sweeps"][corner.temp]
    grid = _grid(*HBT_VBE_OUTPUT)
    vbe = float(grid[np.argmin(np.abs(grid - vbe_at(params, HBT_CHECK_CURRENT, HBT_CHECK_VCE, corner.temp)))])
    jobs.append(spice.Run(folder / "op" / HBT, hbt_op_deck(vbe, HBT_CHECK_VCE), _header(corner),
                          ("ic_op", "gm_op", "ic_high", "ic_low")))
    point = {"x": vbe, "y": HBT_CHECK_VCE}
    cases.append((f"{HBT} at VBE {vbe:g} V, VCE {HBT_CHECK_VCE:g} V", [
        ("fitted IC against the .op current", float(gummel.collector_current(params, vbe, HBT_CHECK_VCE,
                                                                             corner.temp)), "ic_op", OP_PERCENT["hbt"]),
        ("fitted gm against the .op gm", float(gummel.transconductance(params, vbe, HBT_CHECK_VCE, corner.temp)),
         "gm_op", OP_PERCENT["hbt"]),
        ("sweep gm against the .op gm", sweep_value(sweep.gummel, 4, **point), "gm_op", SWEEP_PERCENT),
        ("sweep output conductance against .op points 5 mV apart", sweep_value(sweep.output, 4, **point), "go_op",
         SWEEP_PERCENT),
    ]))

    checks = []
    results = spice.run_all(jobs, workers)
    results[-1]["go_op"] = (results[-1]["ic_high"] - results[-1]["ic_low"]) / (2 * HBT_GO_STEP)
    for figures, (where, comparisons) in zip(results, cases):
        for name, value, reference, percent in comparisons:
            checks.append(compare(f"{where}: {name}", value, figures[reference], percent))
    checks.append(hand_gm_check(params, corner.temp))
    return checks
