# ==============================================================================
# node_load.py  integrator node loads with common-mode feedback
# ==============================================================================
import math
import statistics
from pathlib import Path

import numpy as np

from coast_sizer.design import DesignError
from coast_sizer.models import kitlib

# The layout script imports this module inside KLayout, whose Python lacks
# spicelib and scipy, so the benches' modules are left out there.
try:
    from coast_sizer import cellbench, spice
    from coast_sizer.filter import cell
except ModuleNotFoundError:
    cellbench = spice = cell = None

PORTS = "OUTP OUTN VCM VBC VDD VSS"
NODES = {"node_load1": "A1", "node_load2": "A2"}

# ------------------------------------------------------------------------------
# Common-mode feedback sizes
# ------------------------------------------------------------------------------
# Every CMFB device scales with its tail current at a fixed current density,
# so the tails of both loads share the bias cell's gate line VBC and the
# pair's gm/I stays that of the characterised cells.
TAIL_W_PER_UA   = 1.0      # tail width per microampere
TAIL_L_UM       = 1.0
TAIL_FINGER_UM  = 5.0
TAIL_DROP_V     = 0.2
TAIL_RS_W_UM    = 2.0
PAIR_W_PER_UA   = 1.6      # pair device width per microampere of its tail
PAIR_L_UM       = 1.0
PAIR_FINGER_UM  = 5.0
SENSE_W_PER_UA  = 0.8      # diode on the pair's OUTP/OUTN side
SENSE_L_UM      = 1.0
PMOS_FINGER_UM  = 10.0
SENSE_FINGER_UM = 2.5


def _sizes(design, node):
    loads = design.filter.get("node_loads")
    if not isinstance(loads, dict) or node not in loads:
        raise DesignError(f"{design.path}: filter.node_loads.{node} is missing")
    entry = loads[node]
    try:
        return {
            "current_ua": float(entry["current_ua"]),
            "w_um":       float(entry["pmos"]["w_um"]),
            "l_um":       float(entry["pmos"]["l_um"]),
            "rs_w_um":    float(entry["degeneration"]["w_um"]),
            "rs_l_um":    float(entry["degeneration"]["l_um"]),
            "cmfb_ua":    float(entry["cmfb"]["current_ua"]),
            "steer":      float(entry["cmfb"]["steer"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{design.path}: filter.node_loads.{node} is incomplete: {error}") from None


def load_sizes(design, name):
    if name not in NODES:
        raise DesignError(f"no node load '{name}'; the node loads are {', '.join(NODES)}")
    return _sizes(design, NODES[name])


def _tail(current):
    width = TAIL_W_PER_UA * current
    if abs(width / TAIL_FINGER_UM - round(width / TAIL_FINGER_UM)) > 1e-6:
        raise DesignError(f"a CMFB tail of {current:g} uA is off the {TAIL_FINGER_UM:g} um finger grid")
    length = TAIL_DROP_V / (current * 1e-6) * (TAIL_RS_W_UM + kitlib.rppd_mismatch().xw_um) / kitlib.rppd_sheet("typ")
    return {
        "w_um":       width,
        "l_um":       TAIL_L_UM,
        "ng":         int(round(width / TAIL_FINGER_UM)),
        "rs_w_um":    TAIL_RS_W_UM,
        "rs_l_um":    round(length, 2),
        "current_ua": current,
    }


def cmfb_tail(design, name=None):
    """One CMFB tail of a node load, or without a name the bias cell's replica on VBC.

    The replica carries the largest tail current of the loads.
    """
    if name is not None:
        return _tail(load_sizes(design, name)["cmfb_ua"])
    loads = design.filter.get("node_loads")
    if not isinstance(loads, dict) or not loads:
        raise DesignError(f"{design.path}: filter.node_loads is missing")
    return _tail(max(_sizes(design, node)["cmfb_ua"] for node in loads))


def _fingers(width, finger=PMOS_FINGER_UM):
    count = max(1, int(round(width / finger)))
    return round(width / count, 2) * count, count


def replica(design, name):
    """Diode replica of the load: same L, W and degeneration scaled to its current."""
    load = load_sizes(design, name)
    current = load["cmfb_ua"] * (1 - load["steer"])
    ratio = current / load["current_ua"]
    width, count = _fingers(load["w_um"] * ratio)
    return {
        "ratio":      ratio,
        "current_ua": current,
        "w_um":       round(width, 2),
        "l_um":       load["l_um"],
        "ng":         count,
        "rs_w_um":    load["rs_w_um"],
        "rs_l_um":    round(load["rs_l_um"] / ratio, 2),
    }


def sense(design, name):
    """Diode on the pair's output side and the share of it steered into the gate line."""
    load = load_sizes(design, name)
    steer = load["steer"]
    width, count = _fingers(SENSE_W_PER_UA * load["cmfb_ua"], SENSE_FINGER_UM)
    steered, steered_count = _fingers(width * steer, SENSE_FINGER_UM) if steer else (0.0, 0)
    return {"w_um": round(width, 2), "l_um": SENSE_L_UM, "ng": count,
            "steer": steer, "steer_w_um": round(steered, 2), "steer_ng": steered_count}


def pair(design, name):
    """One device of the differential-difference pair."""
    width, count = _fingers(PAIR_W_PER_UA * load_sizes(design, name)["cmfb_ua"], PAIR_FINGER_UM)
    return {"w_um": round(width, 2), "l_um": PAIR_L_UM, "ng": count}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _um(value):
    return f"{value:g}u"


def lines(design, name):
    load = load_sizes(design, name)
    copy = replica(design, name)
    diode = sense(design, name)
    tail = cmfb_tail(design, name)
    device_pair = pair(design, name)
    _, load_ng = _fingers(load["w_um"])

    def pmos(instance, drain, gate, source, width, length, count):
        return f"{instance} {drain} {gate} {source} VDD sg13_hv_pmos w={_um(width)} l={_um(length)} ng={count}"

    def rppd(instance, top, bottom, width, length):
        return f"{instance} {top} {bottom} VSS rppd w={_um(width)} l={_um(length)}"

    text = [
        f"* {name}.spice  integrator node load, {load['current_ua']:g} uA per side, with CMFB",
        "* Generated by coast-sizer netlist from design/lpf.json; do not edit.",
        "",
        f".subckt {name} {PORTS}",
        "",
        "* load sources",
        pmos("XMLP", "OUTP", "G", "SP", load["w_um"], load["l_um"], load_ng),
        pmos("XMLN", "OUTN", "G", "SN", load["w_um"], load["l_um"], load_ng),
        rppd("XRLP", "SP", "VDD", load["rs_w_um"], load["rs_l_um"]),
        rppd("XRLN", "SN", "VDD", load["rs_w_um"], load["rs_l_um"]),
        "",
        "* gate replica",
        pmos("XMR", "G", "G", "SR", copy["w_um"], copy["l_um"], copy["ng"]),
        rppd("XRR", "SR", "VDD", copy["rs_w_um"], copy["rs_l_um"]),
        "",
        "* sense diode",
        pmos("XMS", "X", "X", "VDD", diode["w_um"], diode["l_um"], diode["ng"]),
    ]
    if diode["steer"]:
        text += ["", "* steered share of the sense current",
                 pmos("XMK", "G", "X", "VDD", diode["steer_w_um"], diode["l_um"], diode["steer_ng"])]
    pair_model = f"sg13_hv_nmos w={_um(device_pair['w_um'])} l={_um(device_pair['l_um'])} ng={device_pair['ng']}"
    device = f"sg13_hv_nmos w={_um(tail['w_um'])} l={_um(tail['l_um'])} ng={tail['ng']}"
    text += [
        "",
        "* differential-difference pair",
        f"XM1 X OUTP S1 VSS {pair_model}",
        f"XM2 G VCM S1 VSS {pair_model}",
        f"XM3 X OUTN S2 VSS {pair_model}",
        f"XM4 G VCM S2 VSS {pair_model}",
        "",
        "* tails on VBC",
        f"XMT1 S1 VBC T1 VSS {device}",
        f"XMT2 S2 VBC T2 VSS {device}",
        rppd("XRT1", "T1", "VSS", tail["rs_w_um"], tail["rs_l_um"]),
        rppd("XRT2", "T2", "VSS", tail["rs_w_um"], tail["rs_l_um"]),
        "",
        f".ends {name}",
    ]
    return text


# ------------------------------------------------------------------------------
# Bench limits
# ------------------------------------------------------------------------------
PHASE_MARGIN_DEG  = 45.0
UGF_MIN_HZ        = 1e6
UGF_TARGET_HZ     = 5e6
MODEL_UGF_PERCENT = 20.0
MODEL_PM_DEG      = 5.0
VCM_LOW_V         = 1.40
VCM_HIGH_V        = 1.50
ROUT_PERCENT      = 20.0
SIGMA_PERCENT     = 25.0
HAND_PERCENT      = 15.0
INJECTION_PERCENT = 5.0
SETTLE_MAX_S      = 1e-6
SETTLE_BAND       = 0.02
RINGING_MAX       = 0.3

CODES        = (0, 16, 31)
SEEDS        = range(1, 51)
STEP_A       = 1e-6
STEP_AT_S    = 0.2e-6
GBW_AT_HZ    = 1e6
GROUND_SHARE = 0.5       # bench-only array: grounded share of the fixed part
OFF_SHARE    = 0.02      # bench-only array: switch junction over a half

LOOP_FIGURES = ("vout_cm", "vsd_p", "vsd_n", "vdsat_p", "vdsat_n", "gm_pair", "i_load", "i_rep",
                "gm_rep", "cg_load", "cg_rep", "c_node")
ROUT_FIGURES = ("rout_diff",)
ROUT_CODE    = 16
MC_FIGURES   = ("i_p", "i_n")
RESPONSE_FIGURES = ("supply", "loop_gm")

# arrays of each load: array, biquad, the sizer's node index
BENCH_NODES = {
    "node_load1": (("a1", "A", 0), ("b1", "B", 2)),
    "node_load2": (("a2", "A", 1), ("b2", "B", 3)),
}
DRIVERS = {"node_load1": ("gm_cell", 2), "node_load2": ("gm_int", 1)}


def above(name, measured, limit):
    measured = cellbench._finite(name, measured)
    return cellbench.Check(name, measured, limit, f"above {limit:g}", measured > limit)


def between(name, measured, low, high):
    measured = cellbench._finite(name, measured)
    return cellbench.Check(name, measured, (low + high) / 2, f"{low:g} to {high:g}", low <= measured <= high)


def within_degrees(name, measured, expected, limit):
    measured = cellbench._finite(name, measured)
    expected = cellbench._finite(name + " (expected)", expected)
    return cellbench.Check(name, measured, expected, f"within {limit:g} deg", abs(measured - expected) <= limit)


def _node_name(array):
    return array.upper()


def lowest(values):
    """The key and value of the least entry."""
    if not values:
        raise cellbench.BenchError("no values to pick the lowest from")
    key = min(values, key=lambda name: cellbench._finite(name, values[name]))
    return key, values[key]


# ------------------------------------------------------------------------------
# Probed devices
# ------------------------------------------------------------------------------
def _base(net):
    return net.lower().split("__")[0]


def _instances(netlist, name):
    found = []
    for line in cellbench._cell_lines(netlist, name.lower()):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and len(words) == 6:
            found.append((words[0].lower(), words[-1].lower(), words[1:5]))
    return found


def probes(netlist, name):
    """Tokens of the loop bench: the cell's name and one device of each kind.

    An extracted netlist holds every finger as a device, with drain and
    source in either order, so a kind is found on both and counted.
    """
    instances = _instances(netlist, name)

    def pick(model, gate, channel, what):
        chosen = []
        for instance, kind, nodes in instances:
            drain, source = _base(nodes[0]), _base(nodes[2])
            if kind == model and _base(nodes[1]) == gate and channel in (drain, source):
                flipped = drain != channel
                chosen.append((flipped, instance, nodes[2] if not flipped else nodes[0],
                               nodes[1]))
        if not chosen:
            raise cellbench.BenchError(f"{netlist}: no {what} in {name}")
        return sorted(chosen)

    load_p = pick("sg13_hv_pmos", "g", "outp", "load source on OUTP")
    load_n = pick("sg13_hv_pmos", "g", "outn", "load source on OUTN")
    pair = pick("sg13_hv_nmos", "outp", "x", "pair device on OUTP")
    copy = pick("sg13_hv_pmos", "g", "g", "diode replica on G")
    return {
        "%DUT%":           name,
        "%GATE%":          copy[0][3].lower(),
        "%SRC_P%":         load_p[0][2].lower(),
        "%SRC_N%":         load_n[0][2].lower(),
        "%LOAD_P%":        f"@n.xdut.{load_p[0][1]}.nsg13_hv_pmos",
        "%LOAD_N%":        f"@n.xdut.{load_n[0][1]}.nsg13_hv_pmos",
        "%LOAD_COUNT%":    str(len(load_p)),
        "%PAIR%":          f"@n.xdut.{pair[0][1]}.nsg13_hv_nmos",
        "%PAIR_COUNT%":    str(len(pair)),
        "%REPLICA%":       f"@n.xdut.{copy[0][1]}.nsg13_hv_pmos",
        "%REPLICA_COUNT%": str(len(copy)),
    }


def _deck(name, tokens=None):
    path = cellbench.BENCHES / name
    if not path.is_file():
        raise cellbench.BenchError(f"bench {path} does not exist")
    text = path.read_text()
    for token, value in (tokens or {}).items():
        text = text.replace(token, value)
    return text


# ------------------------------------------------------------------------------
# Node around the load
# ------------------------------------------------------------------------------
def bench_array(design, array, biquad, path):
    """Capacitor array of ideal parts for runs made before the real netlists exist."""
    trim = design.filter["trim"]
    nominal = design.filter["biquads"][biquad][f"array{array[1]}_pf"] * 1e-12
    lsb = trim["lsb_scale"] * nominal
    fixed = trim["code0_scale"] * nominal
    grounded = GROUND_SHARE * fixed
    lines = [f"* cap_array_{array}_bench.spice  ideal array for the node_load benches",
             f".subckt cap_array_{array} OUTP OUTN B0 B1 B2 B3 B4 VSS",
             f"CF OUTP OUTN {fixed - grounded:.6g}",
             f"CGP OUTP VSS {2 * grounded:.6g}",
             f"CGN OUTN VSS {2 * grounded:.6g}"]
    for bit in range(5):
        half = 2 * 2**bit * lsb
        lines += [f"CUP{bit} OUTP UP{bit} {half:.6g}", f"CUN{bit} OUTN UN{bit} {half:.6g}",
                  f"CJP{bit} UP{bit} VSS {OFF_SHARE * half:.6g}", f"CJN{bit} UN{bit} VSS {OFF_SHARE * half:.6g}",
                  f"SWP{bit} UP{bit} VSS B{bit} VSS bit_switch", f"SWN{bit} UN{bit} VSS B{bit} VSS bit_switch"]
    lines += [".model bit_switch sw vt=1.25 vh=0.1 ron=200 roff=1e12", f".ends cap_array_{array}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def array_netlist(design, array, biquad, view, folder):
    """The array's netlist and its view: extracted, schematic or bench-only."""
    name = f"cap_array_{array}"
    extracted = Path("build/extracted") / f"{name}.spice"
    if view == "extracted" and extracted.is_file():
        return extracted.resolve(), "extracted"
    schematic = Path("cells") / f"{name}.spice"
    if schematic.is_file():
        return schematic.resolve(), "schematic"
    return bench_array(design, array, biquad, Path(folder) / f"{name}_bench.spice").resolve(), "bench-only"


def node_drive(design, name, array, biquad, node, array_path):
    """Subcircuit of the node's drivers, damping resistor and capacitor array."""
    role, count = DRIVERS[name]
    lines = [f".include {(Path('cells') / f'{role}.spice').resolve().as_posix()}",
             f".include {Path(array_path).as_posix()}",
             ".subckt node_drive OUTP OUTN CMI VBN B0 B1 B2 B3 B4 VSS"]
    lines += [f"XG{index} CMI CMI OUTP OUTN VBN VSS {role}" for index in range(1, count + 1)]
    if node % 2 == 0:
        damping = design.filter["biquads"][biquad]["damping_resistor"]
        lines.append(f"XRQ OUTP OUTN VSS rppd w={_um(damping['w_um'])} l={_um(damping['l_um'])}")
    lines += [f"XCA OUTP OUTN B0 B1 B2 B3 B4 VSS cap_array_{array}", ".ends node_drive"]
    return lines


def diode_gate(process, w_um, l_um, current, rs_ohm):
    """Gate voltage of a degenerated sg13_hv_nmos diode from the fitted model, for a nodeset."""
    fit = process.mos[("sg13_hv_nmos", l_um)]
    drop = current * rs_ohm
    vgs = fit.vt0 + float(cell.overdrive_for(process, "sg13_hv_nmos", w_um, l_um, current, 1.0))
    return drop + vgs


def bench_params(design, name, process, code=0):
    tail = cmfb_tail(design, name)
    driver = design.cell(DRIVERS[name][0])
    scale = float(cell.tail_current(process, 1.0))

    # replica gates from the fits: at ff the extracted replicas found no operating point from 0 V
    itail, it = tail["current_ua"] * scale * 1e-6, 2 * driver.it_ua * scale * 1e-6
    vbc = diode_gate(process, tail["w_um"], tail["l_um"], itail,
                     float(cell.rppd_at(process, tail["rs_w_um"], tail["rs_l_um"])))
    vbn = diode_gate(process, driver.tail_w_um, driver.tail_l_um, it,
                     float(cell.rppd_at(process, driver.tail_rs_w_um, driver.tail_rs_l_um)))
    params = {
        "itail":     f"{tail['current_ua'] * scale:.6g}u",
        "tail_w":    _um(tail["w_um"]),
        "tail_l":    _um(tail["l_um"]),
        "tail_ng":   f"{tail['ng']}",
        "tail_rs_w": _um(tail["rs_w_um"]),
        "tail_rs_l": _um(tail["rs_l_um"]),
        "it":        f"{driver.it_ua * scale:.6g}u",
        "drv_w":     _um(driver.tail_w_um),
        "drv_l":     _um(driver.tail_l_um),
        "drv_ng":    f"{driver.tail_ng}",
        "drv_rs_w":  _um(driver.tail_rs_w_um),
        "drv_rs_l":  _um(driver.tail_rs_l_um),
        "vcm":       f"{design.vcm_out_v:g}",
        "vcmi":      f"{design.vcm_in_v:g}",
        "vbc_set":   f"{vbc:.4g}",
        "vbn_set":   f"{vbn:.4g}",
        "istep":     f"{STEP_A:g}",
        "tstep":     f"{STEP_AT_S:g}",
    }
    params.update({f"b{bit}": f"{(code >> bit) & 1}" for bit in range(5)})
    return params


# ------------------------------------------------------------------------------
# Figures from the tables
# ------------------------------------------------------------------------------
def crossing(table):
    """Unity-gain frequency and phase margin of a loop-gain table (f, |T|, phase)."""
    freq, magnitude, phase = table[:, 0], table[:, 1], table[:, 2]
    if magnitude[0] <= 1:
        return 0.0, 0.0
    below_one = np.nonzero(magnitude <= 1)[0]
    if len(below_one) == 0:
        raise cellbench.BenchError(f"the loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    index = below_one[0]
    span = math.log(magnitude[index - 1]) - math.log(magnitude[index])
    share = math.log(magnitude[index - 1]) / span
    ugf = math.exp(math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return ugf, 180.0 + angle


def settling(table, start, band=SETTLE_BAND):
    """Settling time and ringing of a step: (time to stay in band, second over first excursion).

    The final value is the mean of the last tenth of the window. A step still
    outside the band there has not settled and is given the whole window,
    which the bench makes longer than the settling limit.
    """
    time, value = table[:, 0], table[:, 1]
    before = value[time < start]
    if len(before) == 0:
        raise cellbench.BenchError("the step table holds no point before the step")
    tail = time >= time[-1] - (time[-1] - start) / 10
    initial, final = before[-1], float(np.mean(value[tail]))
    change = final - initial
    if change == 0:
        raise cellbench.BenchError("the step moves the common mode by nothing")
    error = (value - final) / change
    outside = np.nonzero((np.abs(error) > band) & (time >= start))[0]
    if len(outside) == 0:
        settle = 0.0
    elif tail[outside[-1]]:
        settle = time[-1] - start
    else:
        settle = time[outside[-1] + 1] - start

    after = error[time >= start]
    extremes = [index for index in range(1, len(after) - 1)
                if (after[index] - after[index - 1]) * (after[index + 1] - after[index]) < 0
                and abs(after[index]) > band / 10]
    first = abs(after[extremes[0]]) if extremes else 0.0
    second = abs(after[extremes[1]]) if len(extremes) > 1 else 0.0
    return settle, (second / first if first else 0.0)


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------
def sizer_loads(design):
    """The sizer's load states and loop figures: {corner: {node index or (node, code): {figure: value}}}."""
    from coast_sizer.filter import problem, sizing

    x, damping_cell = sizing.point(design)
    by_corner, _, _, states = problem.evaluate(x, cell.processes(), damping_cell)
    result = {}
    for corner, state in states.items():
        result[corner] = {node: {key: float(np.asarray(value).ravel()[0]) for key, value in load.items()
                                 if key in ("gds", "sigma", "gm", "current", "overdrive", "drop")}
                          for node, load in state.loads.items()}
        for (node, code), (ugf, margin) in by_corner[corner]["loops"].items():
            result[corner][node, code] = {"ugf_hz": float(ugf[0]), "pm_deg": float(margin[0])}
    return result


def hand_ugf(values, steer=0.0):
    """k (1 + a) gm over 2 pi C of one side.

    k is the load current over the replica current and a the share of the
    sense diode's current steered into the gate line.
    """
    share = values["i_load"] / values["i_rep"]
    return values["gm_pair"] * share * (1 + steer) / (2 * math.pi * values["c_node"])


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def _view(netlist):
    return "extracted" if Path(netlist).resolve().parent.name == "extracted" else "schematic"


def loop_jobs(design, name, netlist, corner, process, folder, tokens, array_view=None):
    """Loop runs at every code and one output-resistance run per array."""
    view = array_view or _view(netlist)
    jobs, arrays = [], {}
    for array, biquad, node in BENCH_NODES[name]:
        path, used = array_netlist(design, array, biquad, view, Path(folder) / corner.name)
        arrays[array] = used
        drive = node_drive(design, name, array, biquad, node, path)
        for code in CODES:
            header = spice.header_lines(corner, netlist, bench_params(design, name, process, code)) + drive
            jobs.append(spice.Run(Path(folder) / corner.name / f"{array}_code{code}",
                                  _deck("node_load_loop.sp", tokens), header, LOOP_FIGURES))
        header = spice.header_lines(corner, netlist, bench_params(design, name, process, ROUT_CODE)) + drive
        jobs.append(spice.Run(Path(folder) / corner.name / f"{array}_rout",
                              _deck("node_load_rout.sp", tokens), header, ROUT_FIGURES))
    return jobs, arrays


def response_job(design, name, netlist, corner, process, folder, tokens):
    """The load's transfer from VCM to one output's current, outputs held at VCM."""
    header = spice.header_lines(corner, netlist, bench_params(design, name, process))
    return spice.Run(Path(folder) / corner.name / "response", _deck("node_load_response.sp", tokens), header,
                     RESPONSE_FIGURES)


def response_figures(run_folder, printed):
    """Low-frequency transconductance per side and the response normalised to its first point."""
    table = spice.read_table(Path(run_folder) / "response.txt", ("y_mag", "y_ph"))
    freq, magnitude, phase = table[:, 0], table[:, 1], table[:, 2]
    if len(freq) < 3 or magnitude[0] <= 0:
        raise cellbench.BenchError(f"{run_folder}: the response table holds no usable points")
    phase = np.degrees(np.unwrap(np.radians(phase)))
    return {"loop_gm_us": cellbench._finite("loop_gm", printed["loop_gm"]) * 1e6,
            "loop_response": {"freq_hz": [float(f"{value:.5g}") for value in freq],
                              "mag": [float(f"{value:.5g}") for value in magnitude / magnitude[0]],
                              "phase_deg": [round(float(value), 3) for value in phase - phase[0]]}}


def mismatch_jobs(design, name, netlist, corner, process, folder, seeds=SEEDS):
    params = bench_params(design, name, process)
    body = _deck("node_load_mc.sp", {"%DUT%": name})
    return [spice.Run(Path(folder) / f"{corner.name}_mc" / f"seed{seed}", body,
                      spice.header_lines(corner, netlist, params, mismatch=True, seed=seed), MC_FIGURES)
            for seed in seeds]


def _loop_figures(run_folder, printed, steer=0.0, start=STEP_AT_S):
    run_folder = Path(run_folder)
    table = spice.read_table(run_folder / "loop.txt", ("tv_mag", "tv_ph"))
    ugf, margin = crossing(table)
    gbw = float(np.interp(math.log(GBW_AT_HZ), np.log(table[:, 0]), table[:, 1])) * GBW_AT_HZ
    settle, ringing = settling(spice.read_table(run_folder / "step.txt", ("vstep",)), start)
    return {**printed, "ugf_hz": ugf, "pm_deg": margin, "settle_s": settle, "ringing": ringing,
            "gbw_hz": gbw, "hand_ugf_hz": hand_ugf(printed, steer)}


def _rout_figures(run_folder, printed):
    ugf, margin = crossing(spice.read_table(Path(run_folder) / "loop_i.txt", ("ti_mag", "ti_ph")))
    return {**printed, "ugf_i_hz": ugf, "pm_i_deg": margin}


def characterise(design, name, netlist, corners, folder, workers=2, mismatch_corners=("tt",), seeds=SEEDS,
                 array_view=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise cellbench.BenchError(f"netlist {netlist} does not exist")
    load_sizes(design, name)
    tokens = probes(netlist, name)
    processes = cell.processes()
    folder = Path(folder)

    jobs, arrays = [], {}
    for corner in corners.values():
        corner_jobs, arrays[corner.name] = loop_jobs(design, name, netlist, corner, processes[corner.name],
                                                     folder, tokens, array_view)
        jobs += corner_jobs
    for corner_name in mismatch_corners:
        if corner_name in corners:
            jobs += mismatch_jobs(design, name, netlist, corners[corner_name], processes[corner_name], folder, seeds)
    results = iter(spice.run_all(jobs, workers))

    figures, runs, routs = {}, {}, {}
    for corner in corners.values():
        runs[corner.name], routs[corner.name] = {}, {}
        for array, _, _ in BENCH_NODES[name]:
            for code in CODES:
                run_folder = folder / corner.name / f"{array}_code{code}"
                runs[corner.name][(array, code)] = _loop_figures(run_folder, next(results), sense(design, name)["steer"])
            routs[corner.name][array] = _rout_figures(folder / corner.name / f"{array}_rout", next(results))
        figures[corner.name] = {f"array_{array}_view": used for array, used in arrays[corner.name].items()}
    for corner_name in mismatch_corners:
        if corner_name in corners:
            samples = [next(results) for _ in seeds]
            figures[corner_name]["mismatch_samples"] = len(samples)
            differences = [(sample["i_p"] - sample["i_n"]) / ((sample["i_p"] + sample["i_n"]) / 2)
                           for sample in samples]
            figures[corner_name]["mismatch_sigma"] = cellbench.sigma(differences) / math.sqrt(2)
            figures[corner_name]["mismatch_mean"] = statistics.fmean(differences)
    return evaluate(design, name, figures, runs, routs, sizer_loads(design))


def evaluate(design, name, figures, runs, routs, sizer):
    """Figures and checks from the runs of every corner, array and code."""
    checks = []
    for corner, by_run in runs.items():
        values = figures[corner]
        for (array, code), result in by_run.items():
            for key in ("ugf_hz", "pm_deg", "settle_s", "ringing", "c_node", "gbw_hz", "hand_ugf_hz"):
                values[f"{key}_{array}_{code}"] = result[key]
        for array, result in routs[corner].items():
            for key in ("rout_diff", "ugf_i_hz", "pm_i_deg"):
                values[f"{key}_{array}"] = result[key]

        margins = {f"{array} code {code}": result["pm_deg"] for (array, code), result in by_run.items()}
        where, margin = lowest(margins)
        values["pm_worst_deg"], values["pm_worst_at"] = margin, where
        checks.append(above(f"{corner} least phase margin ({where})", margin, PHASE_MARGIN_DEG))

        bandwidths = {f"{array} code {code}": result["ugf_hz"] for (array, code), result in by_run.items()}
        where, ugf = lowest(bandwidths)
        values["ugf_worst_hz"], values["ugf_worst_at"] = ugf, where
        checks.append(above(f"{corner} least unity-gain frequency ({where})", ugf, UGF_MIN_HZ))
        checks.append(above(f"{corner} least UGF against the {UGF_TARGET_HZ / 1e6:g} MHz target ({where})", ugf,
                            UGF_TARGET_HZ))

        settles = {f"{array} code {code}": result["settle_s"] for (array, code), result in by_run.items()}
        where, settle = cellbench.highest(settles)
        values["settle_worst_s"], values["settle_worst_at"] = settle, where
        checks.append(cellbench.below(f"{corner} longest CM step settling ({where})", settle, SETTLE_MAX_S))

        ringings = {f"{array} code {code}": result["ringing"] for (array, code), result in by_run.items()}
        where, ringing = cellbench.highest(ringings)
        values["ringing_worst"], values["ringing_worst_at"] = ringing, where
        checks.append(cellbench.below(f"{corner} largest CM step ringing ({where})", ringing, RINGING_MAX))

        first = next(iter(by_run.values()))
        for key in ("vout_cm", "vsd_p", "vsd_n", "vdsat_p", "vdsat_n", "gm_pair", "i_load", "i_rep",
                    "gm_rep", "cg_load", "cg_rep"):
            values[key] = first[key]
        values["rout_diff"] = next(iter(routs[corner].values()))["rout_diff"]
        checks.append(between(f"{corner} output common mode", values["vout_cm"], VCM_LOW_V, VCM_HIGH_V))

        sides = {"P": values["vsd_p"] - values["vdsat_p"], "N": values["vsd_n"] - values["vdsat_n"]}
        side, room = lowest(sides)
        values["saturation_margin_v"], values["saturation_margin_side"] = room, side
        checks.append(above(f"{corner} load VSD over VDSsat (side {side})", room, 0.0))

        node = BENCH_NODES[name][0][2]
        predicted = sizer[corner][node]
        values["sizer_rout_diff"] = 2 / predicted["gds"]
        checks.append(cellbench.within(f"{corner} differential Rout against the sizer's 2/gds", values["rout_diff"],
                             values["sizer_rout_diff"], ROUT_PERCENT))
        if "mismatch_sigma" in values:
            values["sizer_sigma"] = predicted["sigma"]
            checks.append(cellbench.within(f"{corner} source current sigma against the sizer", values["mismatch_sigma"],
                                 predicted["sigma"], SIGMA_PERCENT))
        if corner == "tt":
            array = BENCH_NODES[name][0][0]
            checks.append(cellbench.within(f"tt UGF ({array} code {ROUT_CODE}) by current against voltage injection",
                                           routs[corner][array]["ugf_i_hz"], by_run[(array, ROUT_CODE)]["ugf_hz"],
                                           INJECTION_PERCENT))
            result = by_run[(array, CODES[len(CODES) // 2])]
            checks.append(cellbench.within(f"tt |T| f at 1 MHz ({array} code {CODES[len(CODES) // 2]}) against k (1 + a) gm / 2 pi C",
                                 result["gbw_hz"], result["hand_ugf_hz"], HAND_PERCENT))

            # the sizer's loop model at code 0 of the first array, the least capacitance of node_load1
            node_name = _node_name(array)
            model = sizer[corner].get((node_name, CODES[0]))
            if model is None:
                raise cellbench.BenchError(f"the sizer gives no loop at node {node_name}, code {CODES[0]}")
            result = by_run[(array, CODES[0])]
            values["model_ugf_hz"], values["model_pm_deg"] = model["ugf_hz"], model["pm_deg"]
            checks.append(cellbench.within(f"tt UGF ({array} code {CODES[0]}) against the sizer's loop model",
                                           result["ugf_hz"], model["ugf_hz"], MODEL_UGF_PERCENT))
            checks.append(within_degrees(f"tt phase margin ({array} code {CODES[0]}) against the sizer's loop model",
                                         result["pm_deg"], model["pm_deg"], MODEL_PM_DEG))
    return figures, checks


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot(design, name, folder, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, out_dir = Path(folder), Path(out_dir)
    corners = [path.name for path in sorted(folder.iterdir()) if path.is_dir() and not path.name.endswith("_mc")]
    if not corners:
        raise cellbench.BenchError(f"{folder} holds no bench runs; run the bench first")
    out_dir.mkdir(parents=True, exist_ok=True)
    view = folder.name.removeprefix(f"{name}_")
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    styles = {0: "-", 16: "--", 31: ":"}
    written = []

    # loop gain of each array
    for array, _, _ in BENCH_NODES[name]:
        fig, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True, dpi=100)
        for corner in corners:
            for code in CODES:
                table = spice.read_table(folder / corner / f"{array}_code{code}" / "loop.txt", ("tv_mag", "tv_ph"))
                style = {"color": colours.get(corner, "black"), "linestyle": styles.get(code, "-"), "linewidth": 1}
                upper.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), label=f"{corner} code {code}", **style)
                lower.semilogx(table[:, 0], table[:, 2], **style)
        upper.axhline(0, color="grey", linewidth=0.8)
        upper.axvline(UGF_MIN_HZ, color="grey", linewidth=0.8)
        lower.axhline(-180 + PHASE_MARGIN_DEG, color="grey", linewidth=0.8)
        upper.set_ylabel("|T| (dB)")
        upper.set_ylim(-30, 50)
        lower.set_ylabel("phase (deg)")
        lower.set_ylim(-200, 10)
        lower.set_xlabel("frequency (Hz)")
        upper.set_title(f"{name} CM loop with cap_array_{array}, {view}")
        upper.legend(fontsize=6, ncol=3)
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
        written.append(_save(plt, fig, out_dir / f"{name}_loop_{array}.png"))

    # common-mode step at both ends of the capacitance
    ends = ((BENCH_NODES[name][0][0], CODES[0]), (BENCH_NODES[name][1][0], CODES[-1]))
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        for (array, code), style in zip(ends, ("-", ":")):
            table = spice.read_table(folder / corner / f"{array}_code{code}" / "step.txt", ("vstep",))
            axis.plot((table[:, 0] - STEP_AT_S) * 1e9, (table[:, 1] - table[0, 1]) * 1e3, linestyle=style,
                      color=colours.get(corner, "black"), linewidth=1, label=f"{corner} {array} code {code}")
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("output CM change (mV)")
    axis.set_title(f"{name} CM step of {STEP_A * 1e6:g} uA per side, {view}")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    written.append(_save(plt, fig, out_dir / f"{name}_step.png"))
    return written


def _save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path
