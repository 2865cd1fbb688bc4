# ==============================================================================
# proof.py  the sizer's predictions against ngspice
# ==============================================================================
import csv
import fnmatch
import json
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer import design as design_file
from coast_sizer import kit, spice
from coast_sizer.cells import lpf_bench, lpf_post
from coast_sizer.filter import cell, gmc, problem, sizing

SIGNOFF     = Path("build/signoff/lpf")
RUNS        = Path("build/proof")
PENDING     = Path("signoff/pending")
PENDING_KEY = "sizer:proof"
SIGNOFF_TOML = Path("signoff/lpf.toml")
DUT_INC     = Path("benches/lpf_dut.inc")
CORNERS_INC = Path("benches/lpf_corners.inc")
CODES       = 32

# Bars
CORNER_CUSTOMER = 0.20
CORNER_PROJECT  = 0.03
NOISE_CUSTOMER  = 0.20
NOISE_PROJECT   = 0.10
GAIN_DB         = 0.05
CURRENT         = 0.10
VOLTAGE_V       = 0.030
SIGMA_BAND      = (0.8, 1.25)
END_SS_KHZ      = 950.0
END_FF_KHZ      = 1050.0
CODE_SPAN       = 0.03

# The I channel's nodes and node loads in lpf_iq, as ngspice names them
NODE_NETS = {
    "A1": ("xdut.xi.a1p", "xdut.xi.a1n"),
    "A2": ("xdut.xi.a2p", "xdut.xi.a2n"),
    "B1": ("xdut.xi.b1p", "xdut.xi.b1n"),
    "B2": ("outp_i", "outn_i"),
}
LOAD_DEVICES = {node: (f"@n.xdut.xi.xl{node.lower()}.xmlp.nsg13_hv_pmos",
                       f"@n.xdut.xi.xl{node.lower()}.xmln.nsg13_hv_pmos") for node in NODE_NETS}
CHANNEL = "xdut.xi."
OP_RAW  = "proof_op.raw"

# Spec rows of the report behind each predicted figure
REPORT_ROWS = {
    "gain_db":    ("gain_i",),
    "noise_uv":   ("noise_i",),
    "idd_ma":     ("idd",),
    "offset_mv":  ("offset_i", "offset_q"),
    "iq_gain_db": ("iq_gain",),
}
ACCEPTED_NETLISTS = ("extracted", "schematic")


class ProofError(Exception):
    pass


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    point: str
    figure: str
    corner: str
    predicted: object
    simulated: object
    error: float
    unit: str
    bar: str
    passed: bool

    @property
    def key(self):
        """The name of the comparison in the pending row, one word."""
        return "/".join(part.replace(" ", "") for part in (self.point, self.figure, self.corner, self.bar))


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProofError(f"{what} is not a finite number: {value!r}")
    return float(value)


def relative(point, figure, corner, predicted, simulated, limit):
    """Error of the prediction over the simulated value, within a relative bar."""
    predicted = _finite(predicted, f"{point} {figure} at {corner}, predicted")
    simulated = _finite(simulated, f"{point} {figure} at {corner}, simulated")
    if simulated == 0:
        raise ProofError(f"{point} {figure} at {corner}: the simulated value is zero")
    error = (predicted - simulated) / abs(simulated)
    return Comparison(point, figure, corner, predicted, simulated, 100 * error, "%",
                      f"{100 * limit:g} %", abs(error) <= limit * (1 + 1e-12))


def absolute(point, figure, corner, predicted, simulated, limit, unit):
    """Difference of the prediction and the simulated value, within an absolute bar."""
    predicted = _finite(predicted, f"{point} {figure} at {corner}, predicted")
    simulated = _finite(simulated, f"{point} {figure} at {corner}, simulated")
    error = predicted - simulated
    scale = 1000 if unit == "mV" else 1
    return Comparison(point, figure, corner, predicted, simulated, scale * error, unit,
                      f"{scale * limit:g} {unit}", abs(error) <= limit * (1 + 1e-12))


def ratio(point, figure, corner, predicted, simulated, band=SIGMA_BAND):
    """Simulated sigma over the predicted one, inside a band."""
    predicted = _finite(predicted, f"{point} {figure} at {corner}, predicted")
    simulated = _finite(simulated, f"{point} {figure} at {corner}, simulated")
    if predicted <= 0:
        raise ProofError(f"{point} {figure} at {corner}: the predicted sigma is not positive")
    value = simulated / predicted
    return Comparison(point, figure, corner, predicted, simulated, value, "x",
                      f"{band[0]:g} to {band[1]:g}", band[0] * (1 - 1e-12) <= value <= band[1] * (1 + 1e-12))


def limit(point, figure, corner, simulated, low=None, high=None, unit="kHz"):
    """A simulated value against a bound of its own."""
    if low is None and high is None:
        raise ProofError(f"{point} {figure} at {corner}: a limit needs a low or a high side")
    simulated = _finite(simulated, f"{point} {figure} at {corner}, simulated")
    passed = (low is None or simulated >= low) and (high is None or simulated <= high)
    sides = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return Comparison(point, figure, corner, None, simulated, simulated, unit, " and ".join(sides), passed)


def code_gap(point, corner, sizer_code, bench_code, allowed):
    """The ac bench's trim code against the sizer's, within the steps that the corner bar spans."""
    for value, what in ((sizer_code, "sizer's"), (bench_code, "ac bench's")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value != int(value) or not 0 <= value < CODES:
            raise ProofError(f"{point} at {corner}: the {what} code is not a code from 0 to {CODES - 1}: {value!r}")
    gap = int(bench_code) - int(sizer_code)
    return Comparison(point, "trim_code", corner, int(sizer_code), int(bench_code), gap, "steps",
                      f"{allowed} steps", abs(gap) <= allowed)


def allowed_steps(step):
    """Steps that the project's corner bar spans at a code, plus one for rounding."""
    step = _finite(step, "relative corner step")
    if step <= 0:
        raise ProofError(f"the corner does not move with the code (step {step:g})")
    return math.ceil(CODE_SPAN / step - 1e-9) + 1


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
PICK = "worst_corner:"


def margin(value, low=None, high=None):
    """Distance inside a bound, negative outside; a value that is not finite has none."""
    if low is None and high is None:
        raise ProofError("a bound needs a low or a high side")
    if not math.isfinite(value):
        return -math.inf
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    return min(sides)


def worst_found(values, low=None, high=None):
    """Corner of least margin to a bound among simulated values.

    The proof picks on its own, so that a fault in the sizer's pick cannot
    move both sides of the comparison.
    """
    if not values:
        raise ProofError("no simulated values to pick the worst corner from")
    least = None
    for corner, value in values.items():
        room = margin(value, low, high)
        if least is None or room < least[0]:
            least = (room, corner)
    return least[1]


def corner_pick(point, figure, named, values, low, high, tolerance, relative_tolerance=False):
    """The sizer's worst corner must hold ngspice's worst value within the tolerance.

    Where the sizer's corner and ngspice's differ, the pick still holds if
    the simulated margins at the two lie within the tolerance, since a
    near tie says nothing about the pick.
    """
    if named not in values:
        raise ProofError(f"{point} {figure}: the sizer names corner {named!r}, which was not simulated")
    for corner, value in values.items():
        _finite(value, f"{point} {figure} at {corner}, simulated")
    found = worst_found(values, low, high)
    gap = margin(values[named], low, high) - margin(values[found], low, high)
    room = tolerance * abs(values[found]) if relative_tolerance else tolerance
    bar = f"{100 * tolerance:g} %" if relative_tolerance else f"{tolerance:g}"
    return Comparison(point, f"{PICK}{figure}", "all", named, found, gap, "margin", bar,
                      found == named or gap <= room)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ProofError(f"{what} {path} is not JSON: {error}") from None


PREDICTED_KEYS = ("f3db_khz", "f3db_code0_khz", "f3db_code31_khz", "code", "gain_db", "noise_uv", "offset_mv",
                  "iq_gain_db", "idd_ma", "op_vce_max_v", "op_vce_min_v", "op_load_headroom_v", "op_node_cm_v")


def predictions(table, where, corners):
    """Each corner's predicted figures of a design file's table, every one present and finite."""
    sized = table.get("filter") if isinstance(table, dict) else None
    predicted = sized.get("predicted") if isinstance(sized, dict) else None
    named = sized.get("worst") if isinstance(sized, dict) else None
    if not isinstance(predicted, dict):
        raise ProofError(f"{where} holds no predictions (filter.predicted)")
    if not isinstance(named, dict):
        raise ProofError(f"{where} names no worst corners (filter.worst)")
    result = {}
    for corner in corners:
        figures = predicted.get(corner)
        if not isinstance(figures, dict):
            raise ProofError(f"{where} holds no predictions at {corner}")
        for key in PREDICTED_KEYS:
            if key not in figures:
                raise ProofError(f"{where}: filter.predicted.{corner}.{key} is missing")
            _finite(figures[key], f"{where}: filter.predicted.{corner}.{key}")
        point = figures.get("operating_point")
        if not isinstance(point, dict) or not all(isinstance(point.get(part), dict) and point[part]
                                                  for part in ("vce_v", "load_vsd_v", "load_headroom_v", "node_cm_v")):
            raise ProofError(f"{where}: filter.predicted.{corner}.operating_point is missing or incomplete")
        result[corner] = figures
    for key in WORST_FIGURES:
        if named.get(key) not in corners:
            raise ProofError(f"{where}: filter.worst.{key} names no corner of {', '.join(corners)}")
    return result, named


def _corner_of(where):
    return where.split(",")[0].strip()


def read_report(folder, corners):
    """Each corner's value of the spec rows behind the predictions, from one signoff run.

    The rows of the extracted block are taken where the run judged it,
    else those of the schematic.
    """
    folder = Path(folder)
    report = read_json(folder / "report.json", "signoff's report")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ProofError(f"{folder / 'report.json'} holds no figures")
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise ProofError(f"{table} does not exist")
    rows = {}
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ProofError(f"{table} has no columns row, where, value and netlist")
        for line, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ProofError(f"{table}, line {line}: not a number: {entry['value']!r}") from None
            values = rows.setdefault((entry["netlist"], entry["row"]), {})
            corner = _corner_of(entry["where"] or "")
            if corner in values:
                raise ProofError(f"{table}, line {line}: row {entry['row']} holds a second value at {corner}")
            values[corner] = value

    needed = sorted({row for names in REPORT_ROWS.values() for row in names})
    for netlist in ACCEPTED_NETLISTS:
        if all((netlist, row) in rows for row in needed):
            break
    else:
        raise ProofError(f"{table} holds the rows {', '.join(needed)} of neither netlist "
                         f"({', '.join(ACCEPTED_NETLISTS)})")
    result = {}
    for row in needed:
        if f"spec.{row}.{netlist}" not in figures:
            raise ProofError(f"{folder / 'report.json'} holds no figure spec.{row}.{netlist}")
        values = rows[(netlist, row)]
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ProofError(f"{table}: row {row} of the {netlist} has no value at {', '.join(missing)}")
        result[row] = {corner: _finite(values[corner], f"{table}: {row} at {corner}") for corner in corners}
    return netlist, result


CODE_LINE = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)


def bench_code(folder, corner):
    """The code that the ac bench's search picked at a corner."""
    log = Path(folder) / "spec" / "ac" / corner / "run.log"
    if not log.is_file():
        raise ProofError(f"{log} does not exist")
    found = CODE_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ProofError(f"{log} prints {len(found)} lines 'code = N', not one")
    return int(found[0])


def pending_row(path=PENDING, key=PENDING_KEY):
    """The reason of the pending row of the proof, or None."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path} does not exist")
    for line in path.read_text().splitlines():
        parts = line.split(None, 1)
        if parts and parts[0] == key:
            return parts[1] if len(parts) > 1 else ""
    return None


def unlisted(misses, reason):
    """Misses whose key the pending row does not name as a word of its own.

    A word with '*' names every key that it matches, so that one word can
    list a miss of one cause at every corner or point.
    """
    if reason is None:
        return list(misses)
    words = {word.strip(",;()") for word in reason.split()}
    patterns = [word for word in words if "*" in word]
    return [miss for miss in misses
            if miss.key not in words and not any(fnmatch.fnmatchcase(miss.key, pattern) for pattern in patterns)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def spice_options(path=SIGNOFF_TOML):
    """The simulator options that signoff gives every bench, so the proof runs as the benches do."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProofError(f"{path} is not TOML: {error}") from None
    options = data.get("spice", {}).get("options") if isinstance(data.get("spice"), dict) else None
    if not isinstance(options, str) or not options.strip():
        raise ProofError(f"{path} sets no [spice] options")
    return options.strip()


def _ac_lines(code, name, table=None):
    lines = [f"alterparam trim_code = {code}", "reset", "ac dec 40 10k 10meg",
             "let dbi = db(v(outp_i) - v(outn_i))",
             "let ref_i = dbi[0] - 3",
             f"meas ac f_{name} when dbi=$&ref_i fall=1",
             f"let f3db_{name}_khz = f_{name}/1000",
             f"let gain_{name}_db = dbi[0]",
             f'echo "f3db_{name}_khz = $&f3db_{name}_khz"',
             f'echo "gain_{name}_db = $&gain_{name}_db"']
    if table:
        lines.append(f"wrdata {table} dbi")
    return lines


def deck(title, cells, corners_inc, code, noise):
    """One corner of one point: the operating point, .ac at the sizer's code and both ends, .noise."""
    dut = Path(DUT_INC).read_text()
    control = [".control", "set wr_singlescale", "set wr_vecnames", "optran 1 0 0 0 0 0",
               f"alterparam trim_code = {code}", "reset", "op", f"write {OP_RAW}"]
    for node, devices in LOAD_DEVICES.items():
        for side, device in zip("pn", devices):
            name = f"{node.lower()}{side}"
            control += [f"let vsd_{name} = abs({device}[vds])", f'echo "vsd_{name} = $&vsd_{name}"',
                        f"let room_{name} = abs({device}[vds]) - abs({device}[vdss])",
                        f'echo "room_{name} = $&room_{name}"']
    control += ["let idd_ma = -1000*i(vdd)/2", 'echo "idd_ma = $&idd_ma"']
    control += _ac_lines(code, "code", "response.txt")
    control += _ac_lines(0, "code0")
    control += _ac_lines(CODES - 1, "code31")
    if noise:
        control += [f"alterparam trim_code = {code}", "reset",
                    "noise v(outp_i, outn_i) vdi dec 20 10k 1meg",
                    "let vn_uv = 1e6*inoise_total", 'echo "vn_uv = $&vn_uv"']
    control += [".endc", ".end"]
    body = [f"* {title}", f".options {spice_options()}", f".include {Path(cells).resolve().as_posix()}",
            f".include {Path(corners_inc).resolve().as_posix()}",
            "VDD   vdd 0 {vdd}", "VCODE code 0 {trim_code}", "RCODE code 0 1meg", "VDI   di 0 0 ac 1",
            *dut.splitlines(), *control]
    return "\n".join(body)


EXPECT = ("f3db_code_khz", "gain_code_db", "f3db_code0_khz", "f3db_code31_khz", "idd_ma")


def measured(folder, figures, cells, noise):
    """Figures of one proof run: corners, gain, noise, supply current and the operating point."""
    folder = Path(folder)
    text = spice.log_text(folder)
    result = {key: figures[key] for key in EXPECT}
    if noise:
        if "vn_uv" not in figures:
            raise ProofError(f"{folder}: no noise was printed")
        result["vn_uv"] = figures["vn_uv"]
    result["stepping"] = lpf_post.fallbacks(text)

    try:
        raw = lpf_post.read_raw(folder / OP_RAW)
        devices = [device for device in lpf_post.hbts(folder / "run.sp", cells) if device.name.startswith(CHANNEL)]
        vce = lpf_post.operating_point(raw, devices)
        common = {node: float((lpf_post.voltage(raw, p)[0] + lpf_post.voltage(raw, n)[0]) / 2)
                  for node, (p, n) in NODE_NETS.items()}
    except lpf_post.PostError as error:
        raise ProofError(f"{folder}: {error}") from None
    by_cell = {}
    for name, value in vce.items():
        by_cell.setdefault(name[len(CHANNEL):].rsplit(".", 1)[0].upper(), []).append(value)
    if not by_cell:
        raise ProofError(f"{folder}: no npn13G2 in the I channel")
    result["vce_v"] = {name: (max(values), min(values)) for name, values in by_cell.items()}
    result["node_cm_v"] = common
    for kind, prefix in (("load_headroom_v", "room"), ("load_vsd_v", "vsd")):
        values = {}
        for node in NODE_NETS:
            sides = [f"{prefix}_{node.lower()}{side}" for side in "pn"]
            missing = [name for name in sides if name not in figures]
            if missing:
                raise ProofError(f"{folder}: no {kind} of {', '.join(missing)} was printed")
            values[node] = min(figures[name] for name in sides)
        result[kind] = values
    result["response"] = spice.read_table(folder / "response.txt", ["dbi"])
    return result


def point_cells(table, folder):
    """Every netlist of the block for one sized point, in one file, and its design file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.json"
    path.write_text(json.dumps(table, indent=2) + "\n")
    design = design_file.load(path)
    (folder / "cells").mkdir(exist_ok=True)
    from coast_sizer import cells as cell_modules
    from coast_sizer.filter import emit
    parts = []
    for name in lpf_bench.CELLS:
        target = folder / "cells" / f"{name}.spice"
        if name in ("gm_cell", "gm_int"):
            emit.write_gm_cell(design, target, name=name, cell_name=name)
        else:
            target.write_text("\n".join(cell_modules.module(name).lines(design, name)) + "\n")
        parts.append(target.read_text())
    combined = folder / "cells.spice"
    combined.write_text("\n".join(parts))
    return design, combined


def joined_cells(folder, out):
    """The committed netlists of the block in one file, as the block benches include them."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    parts = []
    for name in lpf_bench.CELLS:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ProofError(f"{path} does not exist")
        parts.append(path.read_text())
    out.write_text("\n".join(parts))
    return out


# ------------------------------------------------------------------------------
# The sizer's model at a point
# ------------------------------------------------------------------------------
def model(table):
    """States and trim of the sizer's model at a design file's sized point."""
    x, damping_cell = sizing.point(table)
    by_corner, trim, _, states = problem.evaluate(x, cell.processes(), damping_cell)
    return by_corner, trim, states


def code_step(states, trim, corner, code):
    """Relative change of the corner from one code to the next, by the sizer's model."""
    state = states[corner]
    upper = min(code + 1, CODES - 1)
    lower = upper - 1
    high = problem.corner_at(state, trim.scale(np.full(state.count, lower)))[0]
    low = problem.corner_at(state, trim.scale(np.full(state.count, upper)))[0]
    return math.log(high / low)


def corners_on_cells(table, characterised, codes):
    """The sizer's corners at each corner's codes, with the node parasitics of another characterisation.

    The arrays stay at the design file's values and trim, so the only change
    is the capacitance that the cells add to each node.
    """
    x, damping_cell = sizing.point(table)
    processes = cell.processes()
    synthesis = problem.synthesise(x, processes, damping_cell)
    trim = table["filter"]["trim"]
    result = {}
    for corner, process in processes.items():
        written = problem.prepare(x, process, synthesis, damping_cell)
        state = problem.prepare(x, process, synthesis, damping_cell, characterised)
        built, sizes = problem._built(characterised, corner)
        state.array_tt = written.array_tt
        state.parasitic = problem.parasitic_capacitance(x, state.cells, written.array_tt, built, sizes,
                                                        state.mim_scale)
        result[corner] = {}
        for name, code in codes[corner].items():
            scale = np.array([trim["code0_scale"] + trim["lsb_scale"] * code])
            result[corner][name] = float(problem.corner_at(state, scale)[0])
    return result


def predicted_response(states, trim, corner, code, freq):
    state = states[corner]
    capacitance = state.capacitance(trim.scale(np.full(state.count, code)))
    voltages, _ = gmc.solve(state.cells, state.gains, state.conductance, capacitance, freq)
    return 20 * np.log10(np.abs(gmc.transfer(voltages)[0]))


# ------------------------------------------------------------------------------
# Comparisons of one point
# ------------------------------------------------------------------------------
WORST_FIGURES = ("f3db_khz", "f3db_code0_khz", "f3db_code31_khz", "gain_db", "noise_uv", "offset_mv",
                 "iq_gain_db", "idd_ma", "op_vce_max_v", "op_vce_min_v", "op_load_headroom_v", "op_node_cm_v")
SHORT_FIGURES = ("f3db_khz", "f3db_code0_khz", "f3db_code31_khz", "gain_db", "noise_uv")


def bound_limits(bound_list=None):
    bound_list = bound_list if bound_list is not None else problem.bounds()
    by_name = {bound.name: bound for bound in bound_list}
    limits = {key: (by_name[name].low, by_name[name].high) for key, _, name in sizing.REPORT_FIGURES if name}
    limits.update(problem.OP_BOUNDS)
    return limits


# tolerance of each pick, relative or absolute
PICK_TOLERANCE = {
    "f3db_khz":           (CORNER_PROJECT, True),
    "f3db_code0_khz":     (CORNER_PROJECT, True),
    "f3db_code31_khz":    (CORNER_PROJECT, True),
    "gain_db":            (GAIN_DB, False),
    "noise_uv":           (NOISE_PROJECT, True),
    "offset_mv":          (SIGMA_BAND[1] - 1, True),
    "iq_gain_db":         (SIGMA_BAND[1] - 1, True),
    "idd_ma":             (CURRENT, True),
    "op_vce_max_v":       (VOLTAGE_V, False),
    "op_vce_min_v":       (VOLTAGE_V, False),
    "op_load_headroom_v": (VOLTAGE_V, False),
    "op_node_cm_v":       (VOLTAGE_V, False),
}


def picks(point, named, simulated, limits, figures):
    result = []
    for key in figures:
        low, high = limits[key]
        tolerance, is_relative = PICK_TOLERANCE[key]
        result.append(corner_pick(point, key, named[key], simulated[key], low, high, tolerance, is_relative))
    return result


def ac_comparisons(point, predicted, runs, corners):
    result = []
    for corner in corners:
        pred, run = predicted[corner], runs[corner]
        for key, simulated in (("f3db_khz", run["f3db_code_khz"]), ("f3db_code0_khz", run["f3db_code0_khz"]),
                               ("f3db_code31_khz", run["f3db_code31_khz"])):
            result.append(relative(point, key, corner, pred[key], simulated, CORNER_CUSTOMER))
            result.append(relative(point, key, corner, pred[key], simulated, CORNER_PROJECT))
    if "ss" in corners:
        result.append(limit(point, "f3db_code0_khz_end", "ss", runs["ss"]["f3db_code0_khz"], low=END_SS_KHZ))
    if "ff" in corners:
        result.append(limit(point, "f3db_code31_khz_end", "ff", runs["ff"]["f3db_code31_khz"], high=END_FF_KHZ))
    return result


def noise_comparisons(point, predicted, simulated, corners):
    result = []
    for corner in corners:
        result.append(relative(point, "noise_uv", corner, predicted[corner]["noise_uv"], simulated[corner],
                               NOISE_CUSTOMER))
        result.append(relative(point, "noise_uv", corner, predicted[corner]["noise_uv"], simulated[corner],
                               NOISE_PROJECT))
    return result


def gain_comparisons(point, predicted, simulated, corners):
    return [absolute(point, "gain_db", corner, predicted[corner]["gain_db"], simulated[corner], GAIN_DB, "dB")
            for corner in corners]


def operating_comparisons(point, predicted, runs, report, corners):
    result = []
    for corner in corners:
        pred, run = predicted[corner], runs[corner]
        result.append(relative(point, "idd_ma", corner, pred["idd_ma"], report["idd"][corner], CURRENT))
        expected = pred["operating_point"]
        for name, value in expected["vce_v"].items():
            if name not in run["vce_v"]:
                raise ProofError(f"{point} at {corner}: no npn13G2 of cell {name} in the simulated channel")
            highest, lowest = run["vce_v"][name]
            result.append(absolute(point, f"vce_max_v:{name}", corner, value, highest, VOLTAGE_V, "mV"))
            result.append(absolute(point, f"vce_min_v:{name}", corner, value, lowest, VOLTAGE_V, "mV"))
        for kind in ("load_vsd_v", "load_headroom_v", "node_cm_v"):
            for node, value in expected[kind].items():
                if node not in run[kind]:
                    raise ProofError(f"{point} at {corner}: no simulated {kind} of node {node}")
                result.append(absolute(point, f"{kind}:{node}", corner, value, run[kind][node], VOLTAGE_V, "mV"))
    return result


def sigma_comparisons(point, predicted, report, corners):
    result = []
    for corner in corners:
        for row in REPORT_ROWS["offset_mv"]:
            result.append(ratio(point, f"offset_mv:{row}", corner, predicted[corner]["offset_mv"],
                                report[row][corner]))
        result.append(ratio(point, "iq_gain_db", corner, predicted[corner]["iq_gain_db"],
                            report["iq_gain"][corner]))
    return result


def simulated_figures(runs, report=None):
    """Each corner's simulated value of every figure that a worst-corner pick judges."""
    result = {key: {} for key in WORST_FIGURES}
    for corner, run in runs.items():
        result["f3db_khz"][corner] = run["f3db_code_khz"]
        result["f3db_code0_khz"][corner] = run["f3db_code0_khz"]
        result["f3db_code31_khz"][corner] = run["f3db_code31_khz"]
        result["gain_db"][corner] = report["gain_i"][corner] if report else run["gain_code_db"]
        if report:
            result["noise_uv"][corner] = report["noise_i"][corner]
            result["offset_mv"][corner] = max(report[row][corner] for row in REPORT_ROWS["offset_mv"])
            result["iq_gain_db"][corner] = report["iq_gain"][corner]
            result["idd_ma"][corner] = report["idd"][corner]
        elif "vn_uv" in run:
            result["noise_uv"][corner] = run["vn_uv"]
        highs = [pair[0] for pair in run["vce_v"].values()]
        lows = [pair[1] for pair in run["vce_v"].values()]
        result["op_vce_max_v"][corner] = max(highs)
        result["op_vce_min_v"][corner] = min(lows)
        result["op_load_headroom_v"][corner] = min(run["load_headroom_v"].values())
        result["op_node_cm_v"][corner] = max(run["node_cm_v"].values(),
                                             key=lambda value: abs(value - problem.VCM_OUT))
    return {key: values for key, values in result.items() if values}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _runs(jobs, workers):
    names = list(jobs)
    results = spice.run_all([jobs[name] for name in names], workers)
    return dict(zip(names, results))


def simulate(title, cells, corners_inc, predicted, corners, folder, noise, workers):
    folder = Path(folder)
    jobs = {}
    for name, corner in corners.items():
        code = int(predicted[name]["code"])
        jobs[name] = spice.Run(folder / name, deck(f"{title} at {name}", cells, corners_inc, code, noise),
                               spice.header_lines(corner), expect=EXPECT + (("vn_uv",) if noise else ()))
    try:
        figures = _runs(jobs, workers)
    except spice.SimulationError as error:
        raise ProofError(str(error)) from None
    return {name: measured(folder / name, figures[name], cells, noise) for name in corners}


def other_point(name, table, corners, folder, workers, notes):
    """A point of the front on its own netlists.

    Newton iteration starts from the block benches' nodesets of the chosen
    point, which lie close enough for the front's ends; where a run of the
    point fails to converge from them, every corner's operating point is
    found again from a supply ramp.
    """
    folder = Path(folder)
    design, cells = point_cells(table, folder)
    try:
        runs = simulate(f"proof of {name}", cells, CORNERS_INC, table["filter"]["predicted"], corners,
                        folder / "runs", noise=True, workers=workers)
        notes.append(f"The point {name} reached its operating points from the chosen point's nodesets.")
        return runs
    except ProofError as error:
        notes.append(f"The point {name} did not converge from the chosen point's nodesets ({error}); its "
                     "operating points were found from a supply ramp.")
    try:
        points = lpf_bench.operating_points(design, corners, folder / "cells", folder / "corners", workers)
    except (spice.SimulationError, design_file.DesignError) as error:
        raise ProofError(f"{name}: {error}") from None
    corners_inc = folder / "lpf_corners.inc"
    corners_inc.write_text("\n".join(lpf_bench.corner_lines(design, corners, points, "the proof")) + "\n")
    return simulate(f"proof of {name}", cells, corners_inc, table["filter"]["predicted"], corners,
                    folder / "runs", noise=True, workers=workers)


# ------------------------------------------------------------------------------
# Short form: the worst-corner picks alone
# ------------------------------------------------------------------------------
@dataclass
class Outcome:
    comparisons: list
    misses: list
    unlisted: list
    runs: dict
    notes: list


def run_short(design_path, cells_folder="cells", corners_inc=CORNERS_INC, folder=RUNS / "short", workers=2,
              limits=kit.LIMITS):
    """The sizer's worst corners of the corner, gain and noise against .ac and .noise at every corner."""
    corners = kit.corners(limits)
    table = read_json(design_path, "design file")
    predicted, named = predictions(table, design_path, tuple(corners))
    cells = joined_cells(cells_folder, Path(folder) / "cells.spice")
    runs = simulate("proof, short form", cells, corners_inc, predicted, corners, Path(folder) / "runs",
                    noise=True, workers=workers)
    comparisons = picks("chosen", named, simulated_figures(runs), bound_limits(problem.bounds(limits)),
                        SHORT_FIGURES)
    misses = [item for item in comparisons if not item.passed]
    return Outcome(comparisons, misses, misses, runs, [])


# ------------------------------------------------------------------------------
# Full proof
# ------------------------------------------------------------------------------
def distinct_points(points):
    """The front ends by name, each sized point once."""
    kept, seen = {}, {}
    for name, entry in points.items():
        variables = json.dumps(entry["design"]["filter"]["variables"], sort_keys=True)
        if variables in seen:
            kept[seen[variables]]["same"].append(name)
            continue
        seen[variables] = name
        kept[name] = {**entry, "same": []}
    return kept


def run_full(design_path, points_path, signoff=SIGNOFF, folder=RUNS, workers=2, limits=kit.LIMITS,
             pending=PENDING, other_points=True, cells_folder="cells"):
    corners = kit.corners(limits)
    names = tuple(corners)
    limits_by_figure = bound_limits(problem.bounds(limits))
    table = read_json(design_path, "design file")
    predicted, named = predictions(table, design_path, names)
    netlist, report = read_report(signoff, names)
    codes = {corner: bench_code(signoff, corner) for corner in names}
    cells = Path(signoff) / "spec" / "ac" / names[0] / "cells.spice"
    if not cells.is_file():
        raise ProofError(f"{cells} does not exist")
    notes = [f"The chosen point is judged on the {netlist} netlist of the signoff run in {Path(signoff).as_posix()}."]

    runs = {"chosen": simulate("proof of the chosen point", cells, CORNERS_INC, predicted, corners,
                               Path(folder) / "chosen", noise=False, workers=workers)}
    comparisons = ac_comparisons("chosen", predicted, runs["chosen"], names)
    comparisons += gain_comparisons("chosen", predicted, report["gain_i"], names)
    comparisons += noise_comparisons("chosen", predicted, report["noise_i"], names)
    comparisons += operating_comparisons("chosen", predicted, runs["chosen"], report, names)
    comparisons += sigma_comparisons("chosen", predicted, report, names)

    _, trim, states = model(table)
    for corner in names:
        step = code_step(states, trim, corner, int(predicted[corner]["code"]))
        comparisons.append(code_gap("chosen", corner, predicted[corner]["code"], codes[corner], allowed_steps(step)))
    comparisons += picks("chosen", named, simulated_figures(runs["chosen"], report), limits_by_figure,
                         WORST_FIGURES)

    points = {}
    if other_points:
        data = read_json(points_path, "file of sized points")
        if not isinstance(data.get("points"), dict) or not data["points"]:
            raise ProofError(f"{points_path} holds no sized points")
        points = distinct_points(data["points"])
        for name, entry in points.items():
            where = f"{points_path}: {name}"
            point_predicted, point_named = predictions(entry.get("design"), where, names)
            runs[name] = other_point(name, entry["design"], corners, Path(folder) / name, workers, notes)
            comparisons += ac_comparisons(name, point_predicted, runs[name], names)
            comparisons += gain_comparisons(name, point_predicted,
                                            {corner: runs[name][corner]["gain_code_db"] for corner in names}, names)
            comparisons += noise_comparisons(name, point_predicted,
                                             {corner: runs[name][corner]["vn_uv"] for corner in names}, names)
            comparisons += picks(name, point_named, simulated_figures(runs[name]), limits_by_figure, SHORT_FIGURES)

    # the model on the judged netlist's own parasitics, for the report only
    alongside = {}
    if netlist == "schematic":
        from coast_sizer import readback
        try:
            data = readback.run(design_file.load(design_path), Path(cells_folder), corners,
                                Path(folder) / "readback", workers=workers)
        except (readback.ReadbackError, spice.SimulationError) as error:
            raise ProofError(f"read-back of the schematic cells: {error}") from None
        path = readback.write(data, Path(folder) / "cells_schematic.json")
        codes_by_corner = {corner: {"f3db_khz": int(predicted[corner]["code"]), "f3db_code0_khz": 0,
                                    "f3db_code31_khz": CODES - 1} for corner in names}
        alongside = corners_on_cells(table, problem.characterisation(path), codes_by_corner)

    misses = [item for item in comparisons if not item.passed]
    reason = pending_row(pending)
    result = Outcome(comparisons, misses, unlisted(misses, reason), runs, notes)
    result.alongside = alongside
    result.table, result.points, result.codes, result.netlist = table, points, codes, netlist
    result.pending = reason
    return result


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------
def _number(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def lines(outcome):
    text = []
    for item in outcome.comparisons:
        verdict = "pass" if item.passed else "MISS"
        text.append(f"{verdict:4}  {item.key}: predicted {_number(item.predicted)}, simulated "
                    f"{_number(item.simulated)}, error {_number(item.error)} {item.unit} (bar {item.bar})")
    text.append(f"proof: {len(outcome.comparisons)} comparisons, {len(outcome.misses)} misses, "
                f"{len(outcome.unlisted)} not listed under {PENDING_KEY} in {PENDING.as_posix()}")
    return text


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
FIGURE_NAME = "proof_response.png"


def plot(outcome, path):
    """Predicted and simulated response of the chosen point at the sizer's code of each corner."""
    from coast_sizer.models.report import _finish, _pyplot

    _, trim, states = model(outcome.table)
    pyplot = _pyplot()
    figure, (axis, near) = pyplot.subplots(1, 2, figsize=(7.5, 3.2))
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, run) in zip(colours, outcome.runs["chosen"].items()):
        freq, gain = run["response"][:, 0], run["response"][:, 1]
        code = int(outcome.table["filter"]["predicted"][corner]["code"])
        model_gain = predicted_response(states, trim, corner, code, freq)
        for panel in (axis, near):
            panel.semilogx(freq, gain, color=colour, linewidth=1.0, label=f"{corner}, code {code}, ngspice")
            panel.semilogx(freq, model_gain, "--", color=colour, linewidth=1.0, label=f"{corner}, sizer")
    axis.set_ylim(-60, 5)
    near.set_xlim(0.5e6, 2e6)
    near.set_ylim(-12, 1)
    _finish(pyplot, figure, Path(path), (axis, "frequency (Hz)", "gain (dB)", "chosen point at the sizer's codes"),
            (near, "frequency (Hz)", "gain (dB)", "near the corner"))


def _row(item):
    result = "met" if item.passed else "**missed**"
    return (f"| {item.figure} | {item.corner} | {_number(item.predicted)} | {_number(item.simulated)} | "
            f"{_number(item.error)} {item.unit} | {item.bar} | {result} |")


def markdown(outcome, sources, made_by=None):
    chosen = [item for item in outcome.comparisons if item.point == "chosen"]
    text = [
        "# Sizer Proof",
        "",
        f"Generated by `coast-sizer proof` from {sources}; do not edit.",
        "",
        *([f"The signoff figures come from {made_by}.", ""] if made_by else []),
        "## 1 Method",
        "",
        "Every figure that the sizer predicts for a sized point is set against ngspice at tt, ss and ff. "
        "Where a bench of the signoff run prints the figure, the proof reads it from that run: the gain at "
        "10 kHz, the noise from 10 kHz to 1 MHz, the supply current, the offset sigma of both channels, the "
        "I/Q gain sigma and the trim code that the ac bench's search picked. It simulates what no bench "
        "prints, on the netlist that signoff judged: the -3 dB corner at the sizer's code and at codes 0 "
        "and 31, and the operating point at the sizer's code. Each other sized point gets netlists of its "
        "own and .ac and .noise at every corner, from the chosen point's nodesets or, where Newton iteration "
        "fails from them, from operating points that a supply ramp finds.",
        "",
        f"The corner is held within {100 * CORNER_CUSTOMER:g} % (the customer's bar) and "
        f"{100 * CORNER_PROJECT:g} % (the project's), the noise within {100 * NOISE_CUSTOMER:g} % and "
        f"{100 * NOISE_PROJECT:g} %, the gain within {GAIN_DB:g} dB, the supply current within "
        f"{100 * CURRENT:g} %, every VCE, load voltage and node common mode within {1000 * VOLTAGE_V:g} mV, and "
        f"each sigma of 50 samples within {SIGMA_BAND[0]:g} to {SIGMA_BAND[1]:g} times the prediction. Code 0 "
        f"must give at least {END_SS_KHZ:g} kHz at ss and code 31 at most {END_FF_KHZ:g} kHz at ff. The errors "
        "are the prediction less the simulated value, over the simulated value where the bar is relative.",
        "",
        "The I channel of lpf_iq is simulated, so that every point uses the nodesets and the bias of the "
        "block benches. A load's headroom is its source-drain voltage beyond the saturation voltage that "
        "the PSP model reports (vdss); the sizer takes its fitted overdrive for that voltage.",
        "",
        "## 2 Chosen Point",
        "",
        "The comparisons of the chosen point, the design file's, are listed below.",
        "",
        "| Figure | Corner | Predicted | Simulated | Error | Bar | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    text += [_row(item) for item in chosen if not item.figure.startswith(PICK)]
    text += ["", "The response at the sizer's code of each corner, predicted and simulated, is plotted in "
             f"`doc/figures/{FIGURE_NAME}`.", "", f"![Response](figures/{FIGURE_NAME})", ""]

    alongside = getattr(outcome, "alongside", {})
    if alongside:
        text += ["The block is judged on its schematic, whose cells lack the wiring that the sizer reads back "
                 "from the extracted cells. The sizer's model run with the read-back of the schematic cells "
                 "(`coast-sizer characterise --netlists cells`, made by this command), the arrays kept at the "
                 "design file's values, gives the corners below against the same ngspice runs. It is printed "
                 "for the reader and holds no bar.", "",
                 "| Figure | Corner | Design file | Schematic read-back | ngspice | Error of the read-back |",
                 "|---|---|---|---|---|---|"]
        simulated = {"f3db_khz": "f3db_code_khz", "f3db_code0_khz": "f3db_code0_khz",
                     "f3db_code31_khz": "f3db_code31_khz"}
        for corner, values in alongside.items():
            for key, value in values.items():
                run = outcome.runs["chosen"][corner][simulated[key]]
                written = outcome.table["filter"]["predicted"][corner][key]
                text.append(f"| {key} | {corner} | {written:.4g} | {value:.4g} | {run:.4g} | "
                            f"{100 * (value - run) / run:+.2f} % |")
        text.append("")

    text += ["## 3 Worst Corners", "",
             "For each figure that a bound judges, the corner that the sizer names as worst must be the one "
             "where ngspice finds the least margin, unless the simulated margins at the two corners lie within "
             "the figure's tolerance. The gap is the simulated margin at the sizer's corner less the least "
             "simulated margin.", "",
             "| Point | Figure | Sizer | ngspice | Gap | Tolerance | Result |", "|---|---|---|---|---|---|---|"]
    for item in outcome.comparisons:
        if item.figure.startswith(PICK):
            result = "met" if item.passed else "**missed**"
            text.append(f"| {item.point} | {item.figure[len(PICK):]} | {item.predicted} | "
                        f"{item.simulated} | {_number(item.error)} | {item.bar} | {result} |")
    text.append("")

    section = 4
    for name, entry in outcome.points.items():
        same = f" It is also the front's {', '.join(entry['same'])}." if entry["same"] else ""
        feasible = "meets every bound" if entry["feasible"] else "breaks a bound"
        text += [f"## {section} Point {name}", "",
                 f"The {entry['end'].replace('_', ' ')} end of the front with {entry['damping']} damping draws "
                 f"{entry['idd_ma']:.4g} mA a channel at tt for {entry['area_um2']:.0f} µm² and {feasible}."
                 f"{same} Its comparisons are listed below.", "",
                 "| Figure | Corner | Predicted | Simulated | Error | Bar | Result |", "|---|---|---|---|---|---|---|"]
        text += [_row(item) for item in outcome.comparisons
                 if item.point == name and not item.figure.startswith(PICK)]
        text.append("")
        section += 1

    stepping = {f"{point} at {corner}": run["stepping"] for point, runs in outcome.runs.items()
                for corner, run in runs.items() if run["stepping"]}
    text += [f"## {section} Misses", ""]
    if outcome.misses:
        text += [f"{len(outcome.misses)} of {len(outcome.comparisons)} comparisons miss their bar. They are "
                 f"listed under {PENDING_KEY} in signoff/pending by the keys below.", ""]
        text += [f"- `{item.key}`: error {_number(item.error)} {item.unit}" for item in outcome.misses]
    else:
        text.append(f"All {len(outcome.comparisons)} comparisons meet their bars.")
    text.append("")
    if stepping:
        text += ["These proof runs left Newton iteration for stepping: "
                 + ", ".join(f"{key} ({count})" for key, count in stepping.items()) + ".", ""]
    else:
        text += ["Every proof run reached its operating point by Newton iteration alone.", ""]
    text += [*outcome.notes, ""]
    return "\n".join(text)


def write(outcome, doc, sources, made_by=None):
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(markdown(outcome, sources, made_by))
    plot(outcome, doc.parent / "figures" / FIGURE_NAME)
    return doc


def verdict(outcome):
    """Lines that fail the proof: misses that the pending row does not list, or a row with nothing to list."""
    if outcome.unlisted:
        return [f"proof: {item.key} misses its bar and is not listed under {PENDING_KEY}" for item in outcome.unlisted]
    if not outcome.misses and getattr(outcome, "pending", None) is not None:
        return [f"proof: every bar holds, so the row {PENDING_KEY} must be dropped from {PENDING.as_posix()}"]
    return []
