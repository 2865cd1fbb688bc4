# ==============================================================================
# sizing.py  coast-sizer size: design file and sizing report
# ==============================================================================
import json
import math
from pathlib import Path

import numpy as np

from coast_sizer import kit
from coast_sizer.design import KIT
from coast_sizer.filter import butterworth, cell, gmc, problem

SEEDS       = (1, 2, 3)
POPULATION  = 60
GENERATIONS = 80
FIGURES     = Path("doc/figures")

HBT_SHAPE        = {"nx": 1, "le_um": 0.9, "we_um": 0.07}
TAIL_FINGER_UM   = 5.0

# Figures of the report, in order, with the bound that judges each.
REPORT_FIGURES = (
    ("f3db_untrimmed_khz", "-3 dB corner, untrimmed (kHz)", None),
    ("f3db_khz",           "-3 dB corner at the chosen code (kHz)", "f3db_khz"),
    ("f3db_code0_khz",     "-3 dB corner at code 0 (kHz)", "trim_code0"),
    ("f3db_code31_khz",    "-3 dB corner at code 31 (kHz)", "trim_code31"),
    ("code",               "chosen trim code", None),
    ("gain_db",            "gain at 10 kHz (dB)", "gain_db"),
    ("noise_uv",           "input noise, 10 kHz to 1 MHz (µVrms)", "noise_uv"),
    ("offset_mv",          "offset sigma, one channel (mV)", "offset_mv"),
    ("iq_gain_db",         "I/Q gain sigma at 500 kHz (dB)", "iq_gain_db"),
    ("iq_phase_deg",       "I/Q phase sigma at 500 kHz (°)", None),
    ("idd_ma",             "supply current per channel (mA)", "idd_ma"),
    ("vce_max_v",          "highest VCE (V)", "vce_fitted"),
    ("vce_min_v",          "lowest VCE (V)", "vce_min"),
    ("hbt_ic_max_a",       "largest HBT current per instance (A)", "hbt_ic_max"),
    ("hbt_ic_min_a",       "smallest HBT current per instance (A)", "hbt_ic_min"),
    ("signal_share",       "peak signal current over It", "linearity"),
    ("tail_room_v",        "tail headroom beyond saturation (V)", "tail_room"),
    ("load_room_v",        "load headroom beyond saturation (V)", "load_room"),
    ("overdrive_min_v",    "smallest MOS overdrive (V)", "overdrive_min"),
    ("overdrive_max_v",    "largest MOS overdrive (V)", "overdrive_max"),
    ("cm_ugf_mhz",         "least common-mode UGF, codes 0 and 31 (MHz)", "cm_ugf"),
    ("cm_pm_deg",          "least common-mode phase margin, codes 0 and 31 (°)", "cm_phase"),
    ("cm_ugf_code31_mhz",  "least common-mode UGF at code 31 (MHz)", None),
)


# ------------------------------------------------------------------------------
# Sizing run
# ------------------------------------------------------------------------------
def run(fits_path=cell.FITS, limits_path=kit.LIMITS, seeds=SEEDS, population=POPULATION,
        generations=GENERATIONS, cells_path=problem.CELLS, fresh=False):
    """Both damping choices from every seed; returns the chosen outcome first, then the other.

    NSGA-II lands in different local optima from different seeds, so each
    choice keeps the feasible run of least area.
    """
    processes = cell.processes(fits_path, limits_path)
    bound_list = problem.bounds(limits_path)
    characterised = problem.characterisation(cells_path)
    outcomes = []
    for damping_cell in (False, True):
        runs = [problem.optimise(processes, damping_cell, bound_list, seed, population, generations, characterised)
                for seed in seeds]
        best = _best(runs, processes)
        best.runs = [(run.seed, run.feasible, *_point_objectives(run, processes), run.evaluations) for run in runs]
        outcomes.append(best)

    feasible = [outcome for outcome in outcomes if outcome.feasible]
    if not feasible:
        raise problem.SizingError("no candidate meets every constraint; " + "; ".join(
            f"with {_damping_name(outcome)} damping the binding constraint is {_binding(outcome)}"
            for outcome in outcomes))
    chosen = min(feasible, key=lambda outcome: _point_objectives(outcome, processes)[1])

    # a round of the read-back moves the built point rather than jump to another optimum
    built = characterised.get("design", {})
    if not fresh and "variables" in built and built.get("damping") in ("rppd", "cell"):
        damping_cell = built["damping"] == "cell"
        resumed = problem.resume(processes, damping_cell, bound_list, characterised, built["variables"])
        fresh = next(outcome for outcome in outcomes if outcome.damping_cell == damping_cell)
        resumed.runs, resumed.front, resumed.fresh = fresh.runs, fresh.front, fresh
        resumed.ends = fresh.ends
        outcomes[outcomes.index(fresh)] = resumed
        chosen = resumed
    other = next(outcome for outcome in outcomes if outcome is not chosen)
    return chosen, other, processes, bound_list


def _best(runs, processes):
    feasible = [run for run in runs if run.feasible]
    if feasible:
        return min(feasible, key=lambda run: _point_objectives(run, processes)[1])
    return min(runs, key=lambda run: max(run.violations.values()))


def _binding(outcome):
    name, value = max(outcome.violations.items(), key=lambda item: item[1])
    return f"{name} (violated by {value:.3g} of its scale)"


def _damping_name(outcome):
    return "cell" if outcome.damping_cell else "rppd"


def _point_objectives(outcome, processes):
    x = {name: np.array([value]) for name, value in outcome.x.items()}
    by_corner, trim, _, states = problem.evaluate(x, processes, outcome.damping_cell, outcome.characterised)
    return float(by_corner["tt"]["idd_ma"][0]), float(problem.area(x, states, trim, outcome.damping_cell)[0])


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------
def _round(value, digits=4):
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item, digits) for item in value]
    if isinstance(value, (float, np.floating)):
        value = float(value)
        return 0.0 if value == 0 else float(f"{value:.{digits}g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def _length(resistance, width):
    return round(float(cell.rppd_length(resistance, width)), 2)


def cell_sizes(outcome, role, state):
    x = outcome.x
    it = x[f"{role}.it_ua"] * 1e-6
    re_ohm = x[f"{role}.re_kohm"] * 1e3
    tail_w = x[f"{role}.tail_w_um"]
    return {
        "g_us": state.role[role]["g"][0] * 1e6,
        "it_ua": x[f"{role}.it_ua"],
        "n": int(x[f"{role}.n"]),
        "hbt": dict(HBT_SHAPE),
        "re_half": {"w_um": x[f"{role}.re_w_um"], "l_um": _length(re_ohm / 2, x[f"{role}.re_w_um"])},
        "tail": {"w_um": tail_w, "l_um": x[f"{role}.tail_l_um"], "ng": max(1, int(round(tail_w / TAIL_FINGER_UM)))},
        "tail_degeneration": {"w_um": problem.TAIL_RS_W_UM,
                              "l_um": _length(x[f"{role}.tail_drop_v"] / (2 * it), problem.TAIL_RS_W_UM)},
    }


def _states(outcome, processes):
    x = {name: np.array([value]) for name, value in outcome.x.items()}
    _, _, _, states = problem.evaluate(x, processes, outcome.damping_cell, outcome.characterised)
    return states


def worst_corners(predicted, bound_list):
    """The corner of least margin of every figure that a bound judges."""
    by_name = {bound.name: bound for bound in bound_list}
    limits = {key: (by_name[name].low, by_name[name].high) for key, _, name in REPORT_FIGURES if name}
    limits.update(problem.OP_BOUNDS)
    return {key: problem.worst({corner: figures[key] for corner, figures in predicted.items()}, low, high).corner
            for key, (low, high) in limits.items()}


def design(outcome, processes, bound_list):
    """The design file's table for one sized outcome."""
    x = outcome.x
    states = _states(outcome, processes)
    typical = states["tt"]
    cells = {"gm_cell": cell_sizes(outcome, "gm_cell", typical)}
    integrator = cell_sizes(outcome, "gm_int", typical)
    same = {key: value for key, value in integrator.items() if key != "g_us"} == \
        {key: value for key, value in cells["gm_cell"].items() if key != "g_us"}
    cells["gm_int"] = cells["gm_cell"] if same else integrator

    biquads = {}
    for index, (biquad, q) in enumerate(zip("AB", problem._q_values())):
        first, second = 2 * index, 2 * index + 1
        entry = {
            "q": q,
            "node1_pf": typical.array_tt[0, first] * 1e12 + typical.parasitic[0, first] * 1e12,
            "node2_pf": typical.array_tt[0, second] * 1e12 + typical.parasitic[0, second] * 1e12,
            "array1_pf": typical.array_tt[0, first] * 1e12,
            "array2_pf": typical.array_tt[0, second] * 1e12,
            "parasitic1_pf": typical.parasitic[0, first] * 1e12,
            "parasitic2_pf": typical.parasitic[0, second] * 1e12,
        }
        if not outcome.damping_cell:
            resistance = 1 / typical.damping[biquad][0]
            entry["damping_resistor"] = {"r_ohm": resistance, "w_um": problem.DAMPING_W_UM,
                                         "l_um": _length(resistance, problem.DAMPING_W_UM)}
        biquads[biquad] = entry

    loads = {}
    for node, name in enumerate(gmc.NODES):
        load = typical.loads[node]
        loads[name] = {
            "current_ua": load["current"][0] * 1e6,
            "pmos": {"w_um": load["w"][0], "l_um": load["l"][0]},
            "degeneration": {"w_um": problem.LOAD_RS_W_UM, "l_um": round(float(load["rs_length"][0]), 2)},
            "drop_v": x[f"{problem.LOADS[node % 2]}.drop_v"],
            "cmfb": {"current_ua": load["cmfb_tt"][0] * 1e6, "steer": load["steer"][0]},
        }

    trim = outcome.trim
    predicted = {}
    for corner, figures in outcome.by_corner.items():
        point = problem.operating_point(states[corner])
        predicted[corner] = {key: float(figures[key][0]) for key, _, _ in REPORT_FIGURES}
        predicted[corner].update(problem.operating_figures(point))
        predicted[corner]["operating_point"] = point
    return _round({
        "source": "Generated by `coast-sizer size` from models/fits.json, models/cells.json and "
                  "signoff/lpf.limits.toml; do not edit.",
        "characterisation": outcome.characterised.get("stamp", {}),
        "kit": KIT,
        "cells": cells,
        "filter": {
            "damping": _damping_name(outcome),
            "roles": {"input": "gm_cell", "feedback": "gm_cell",
                      "integrator": "gm_cell" if same else "gm_int",
                      "damping": "gm_cell" if outcome.damping_cell else "rppd"},
            "f0_khz": problem.F0_HZ / 1e3,
            "biquads": biquads,
            "node_loads": loads,
            "trim": {"bits": 5, "code0_scale": trim.low[0], "lsb_scale": trim.lsb[0],
                     "nominal_code": trim.nominal_code[0]},
            "predicted": predicted,
            "worst": worst_corners(predicted, bound_list),
            "variables": dict(x),
        },
        "interface": {"vcm_in_v": 1.45, "vcm_out_v": problem.VCM_OUT},
    })


POINT_ENDS = ("least_area", "least_current")


def front_points(outcomes, processes, bound_list):
    """The two ends of each damping choice's front, each as a design file's table."""
    result = {}
    for outcome in outcomes:
        for end in POINT_ENDS:
            sized = problem.point_outcome(processes, outcome.damping_cell, bound_list, outcome.characterised,
                                          outcome.ends[end])
            current, block_area = _point_objectives(sized, processes)
            result[f"{_damping_name(outcome)}_{end}"] = {
                "damping": _damping_name(outcome), "end": end, "feasible": sized.feasible,
                "idd_ma": _round(current), "area_um2": _round(block_area),
                "design": design(sized, processes, bound_list),
            }
    return result


def point(design_table):
    """The sizer's variables and damping choice stored in a design file's table."""
    sized = design_table.filter if hasattr(design_table, "filter") else design_table.get("filter", {})
    try:
        values = sized["variables"]
        damping_cell = {"cell": True, "rppd": False}[sized["damping"]]
        x = {name: np.array([float(values[name])]) for name, _ in problem.variables()}
    except (KeyError, TypeError, ValueError) as error:
        raise problem.SizingError(f"the design file holds no complete sized point: {error}") from None
    return x, damping_cell


def write_design(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=2) + "\n")
    return path


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _value(value):
    if not math.isfinite(value):
        return str(value)
    magnitude = abs(value)
    if magnitude != 0 and (magnitude < 1e-3 or magnitude >= 1e5):
        return f"{value:.3e}"
    return f"{value:.4g}"


def _bound_text(bound):
    if bound.low is not None and bound.high is not None:
        return f"{_value(bound.low)} to {_value(bound.high)}"
    return f"at least {_value(bound.low)}" if bound.low is not None else f"at most {_value(bound.high)}"


def figure_rows(outcome, bound_list):
    """Each figure at each corner with its worst corner and margin."""
    by_name = {bound.name: bound for bound in bound_list}
    rows = []
    for key, label, bound_name in REPORT_FIGURES:
        values = {corner: float(figures[key][0]) for corner, figures in outcome.by_corner.items()}
        bound = by_name.get(bound_name)
        if bound is None:
            rows.append((label, values, None, None))
            continue
        worst = problem.worst(values, bound.low, bound.high)
        rows.append((label, values, bound, worst))
    return rows


def markdown(chosen, other, bound_list, processes):
    search = chosen.fresh or chosen
    lines = [
        "# Filter Sizing",
        "",
        "Generated by `coast-sizer size` from `models/fits.json`, `models/cells.json` and "
        "`signoff/lpf.limits.toml`; do not edit.",
        "",
        "## 1 Chosen Point",
        "",
        f"The sizer synthesised the fourth-order Butterworth response at {problem.F0_HZ / 1e6:g} MHz as two "
        f"biquads with Q = {problem._q_values()[0]:.4f} and {problem._q_values()[1]:.4f}, solved every bias point "
        "from the fitted models and optimised the sizes with NSGA-II "
        f"({search.population} candidates, {search.generations} generations, seeds "
        f"{', '.join(str(run[0]) for run in chosen.runs)}) at the corners "
        f"{', '.join(processes)}. It sized both damping choices and kept the one of least area. "
        f"The chosen point damps each biquad with {'a transconductance cell' if chosen.damping_cell else 'an rppd resistor'}.",
        "",
        *resumed_text(chosen, processes),
        "The sizes of the chosen point are listed below. They are written to `design/lpf.json`, from which the "
        "netlists and layouts are generated.",
        "",
        "| Variable | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {_value(value)} |" for name, value in chosen.x.items()
              if not (chosen.damping_cell and name.startswith("filter.gq_"))]

    lines += ["", "## 2 Figures at Every Corner", "",
              "Each figure is predicted by the sizer's models at every corner, at the code that the trim search "
              "picks there. The worst corner is the one with the least margin to the bound; a negative margin is a "
              "miss.", "",
              "| Figure | " + " | ".join(processes) + " | Bound | Worst corner | Margin |",
              "|---|" + "---|" * len(processes) + "---|---|---|"]
    for label, values, bound, worst in figure_rows(chosen, bound_list):
        cells_text = " | ".join(_value(values[corner]) for corner in processes)
        if bound is None:
            lines.append(f"| {label} | {cells_text} | | | |")
        else:
            verdict = "" if worst.margin >= 0 else " MISS"
            lines.append(f"| {label} | {cells_text} | {_bound_text(bound)} ({bound.source}) | {worst.corner} | "
                         f"{_value(worst.margin)}{verdict} |")

    trim = chosen.trim
    lsb_pct = 100 * trim.lsb[0]
    lines += ["", "## 3 Trim", "",
              "The array scale runs from {:.4f} of its nominal value at code 0 in 31 steps of {:.3f} %, so code "
              "{:.1f} holds the nominal value. Code 0 must lift every corner to at least {:.1f} kHz and code 31 "
              "pull every corner down to at most {:.1f} kHz, which is 3 % to spare at each end.".format(
                  trim.low[0], lsb_pct, trim.nominal_code[0], problem.TRIM_HIGH_KHZ, problem.TRIM_LOW_KHZ), ""]
    if lsb_pct > problem.TRIM_STEP_PCT:
        lines += [f"MISS: the step is {lsb_pct:.3f} % of the nominal array against at most "
                  f"{problem.TRIM_STEP_PCT:g} %. The untrimmed corners span "
                  f"{_span(chosen):.3f} times from the slowest to the fastest corner, with rppd and MIM each at "
                  "±10 % and rppd's temperature term, and the capacitance that the trim cannot scale widens the "
                  f"code range further. Thirty-one steps of {problem.TRIM_STEP_PCT:g} % cannot cover that span "
                  "with 3 % to spare at each "
                  "end, so the sizer keeps the spare, which protects the corner rows against the models' error, "
                  "and takes the least step that covers it. At code 0 one step is "
                  f"{100 * trim.lsb[0] / trim.low[0]:.2f} % of the array, so the trimmed corner stays within "
                  f"{50 * trim.lsb[0] / trim.low[0]:.2f} % of 1 MHz.", ""]
    else:
        lines += [f"The step lies within the {problem.TRIM_STEP_PCT:g} % that leaves more than 4 % of the ±5 % "
                  "corner window for the tracking error of the trim loop.", ""]
    lines += loop_section(chosen, processes)

    lines += ["## 4 Noise and Offset", "",
              "The input-referred noise of each source at the ss corner, integrated from 10 kHz to 1 MHz, is "
              "listed below. Each cell is referred through its own node's transfer.", "",
              "| Source | µVrms |", "|---|---|"]
    contributions = chosen.by_corner["ss"]["contributions"]
    lines += [f"| {name} | {float(value[0]):.2f} |" for name, value in contributions.items()]
    lines += ["", "The transconductance G of each cell role at each corner is listed below. The bias reference "
              "makes It follow VT/R, so G follows 1/R.", "",
              "| Role | " + " | ".join(processes) + " |", "|---|" + "---|" * len(processes)]
    for role in problem.ROLES:
        lines.append(f"| {role} | " + " | ".join(
            f"{float(chosen.by_corner[corner]['g_us'][role][0]):.2f} µS" for corner in processes) + " |")

    lines += ["", "## 5 Damping Choices", "",
              "The chosen point of each damping choice is compared below.", "",
              "| Damping | Feasible | Current, tt (mA) | Area (µm²) | Noise, worst (µVrms) | Offset, worst (mV) |",
              "|---|---|---|---|---|---|"]
    for outcome in (chosen, other):
        current, block_area = _point_objectives(outcome, processes)
        noise = max(float(f["noise_uv"][0]) for f in outcome.by_corner.values())
        offset = max(float(f["offset_mv"][0]) for f in outcome.by_corner.values())
        lines.append(f"| {_damping_name(outcome)} | {'yes' if outcome.feasible else 'no'} | {current:.4f} | "
                     f"{block_area:.0f} | {noise:.2f} | {offset:.3f} |")
    for outcome in (chosen, other):
        if not outcome.feasible:
            lines.append("")
            lines.append(f"With {_damping_name(outcome)} damping no candidate met every constraint; the binding "
                         f"constraint of the least violating one is {_binding(outcome)}.")

    lines += ["", "## 6 Pareto Front", "",
              "The feasible front of the chosen damping, supply current per channel at tt against the area of "
              "both channels, is listed below and plotted in `doc/figures/sizing_pareto.png`. The area is the "
              "sizer's estimate: MIM with the trim units at four times their differential value, the HBT arrays "
              "with their dummies, the resistors and the loads, and 30 % for routing.", "",
              "| Current (mA) | Area (µm²) |", "|---|---|"]
    lines += [f"| {current:.4f} | {block_area:.0f} |" for current, block_area in chosen.front]
    lines += ["", "![Pareto front](figures/sizing_pareto.png)", "",
              "The predicted response of one channel at the chosen code of each corner is plotted in "
              "`doc/figures/sizing_response.png`.", "",
              "![Predicted response](figures/sizing_response.png)", "",
              "## 7 Run", "",
              "Each damping choice was optimised from every seed below, and each run's knee was then moved one "
              "or two grid steps at a time, for at most ten rounds, while its area fell, its current did not rise "
              "and every bound held. "
              "The runs end in different local optima, so the choice keeps the feasible run of least area. The "
              "models alone are evaluated, with no ngspice run in the loop.", "",
              "| Damping | Seed | Feasible | Current, tt (mA) | Area (µm²) | Model evaluations |",
              "|---|---|---|---|---|---|"]
    for outcome in (chosen, other):
        for seed, feasible, current, block_area, evaluations in outcome.runs:
            lines.append(f"| {_damping_name(outcome)} | {seed} | {'yes' if feasible else 'no'} | {current:.4f} | "
                         f"{block_area:.0f} | {evaluations} |")
    total = evaluation_count(chosen, other)
    lines += ["", f"The run took {total} model evaluations in all. Its wall time is printed by `coast-sizer size` "
              "and kept out of this file, so that the file is the same on every build.", ""]
    lines += readback_section(chosen.characterised)
    return "\n".join(lines)


def evaluation_count(chosen, other):
    """Model evaluations of every NSGA-II run and of the local search from the built sizes."""
    total = sum(run[-1] for outcome in (chosen, other) for run in outcome.runs)
    return total + (chosen.evaluations if chosen.fresh is not None else 0)


def resumed_text(chosen, processes):
    if chosen.fresh is None:
        return []
    current, block_area = _point_objectives(chosen.fresh, processes)
    moved = sum(chosen.x[name] != value for name, value in chosen.characterised["design"]["variables"].items()
                if name in chosen.x)
    return [f"The built cells were sized before, so the chosen point is the one they were built at, moved by "
            "single and paired grid steps only as far as the bounds need. The read-back is exact at the built "
            "sizes and carried to other sizes by the models' trend, so the point it describes best is the built "
            f"one. This sizing moved {moved} of {len(chosen.x)} variables. NSGA-II's own choice from scratch "
            f"draws {current:.4f} mA a channel at tt for {block_area:.0f} µm².", ""]


def readback_section(characterised):
    """The characterisation that the sizing read and the change of its last round."""
    stamp = characterised.get("stamp", {})
    lines = ["## 8 Built Cells", "",
             f"The currents and capacitances of the built cells are read from `{stamp.get('path', '')}`, which "
             "`coast-sizer characterise` measured on the extracted netlists of every cell at tt, ss and ff. Those "
             f"cells were built from the design file of SHA-256 `{stamp.get('design_sha256', '')[:12]}`.", ""]
    summary = characterised.get("round")
    if not summary:
        return lines + ["The file holds no comparison with an earlier characterisation.", ""]
    lines += [f"Against the characterisation before it, {summary['moved']} of {summary['figures']} figures moved "
              "beyond their tolerance. The largest change of each kind of figure is listed below.", "",
              "| Kind | Cell | Corner | Figure | Before | After | Change | Tolerance |",
              "|---|---|---|---|---|---|---|---|"]
    for row in summary["largest"]:
        kind = row["figure"].rsplit("_", 1)[-1]
        before = "none" if row["old"] is None else f"{row['old']:.5g}"
        change = "new" if row["change"] is None else f"{100 * row['change']:+.2f} %"
        lines.append(f"| {kind} | {row['cell']} | {row['corner']} | {row['figure']} | {before} | "
                     f"{row['new']:.5g} | {change} | {100 * row['tolerance']:g} % |")
    return lines + [""]


def _span(outcome):
    values = [float(figures["f3db_untrimmed_khz"][0]) for figures in outcome.by_corner.values()]
    return max(values) / min(values)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plots(chosen, other, processes, out):
    from coast_sizer.models.report import _finish, _pyplot

    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(4.5, 3.2))
    for outcome, marker in ((chosen, "o"), (other, "s")):
        if len(outcome.front):
            axis.plot(outcome.front[:, 0], outcome.front[:, 1] / 1e3, marker, markersize=3,
                      markerfacecolor="none", label=f"{_damping_name(outcome)} damping")
    current, block_area = _point_objectives(chosen, processes)
    axis.plot([current], [block_area / 1e3], "k*", markersize=8, label="chosen")
    _finish(pyplot, figure, out / FIGURES / "sizing_pareto.png",
            (axis, "supply current per channel at tt (mA)", "area of both channels (1000 µm²)",
             "feasible front"))

    x = {name: np.array([value]) for name, value in chosen.x.items()}
    by_corner, trim, _, states = problem.evaluate(x, processes, chosen.damping_cell, chosen.characterised)
    freq = np.geomspace(10e3, 10e6, 200)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.0))
    for corner, state in states.items():
        code = by_corner[corner]["code"].astype(int)
        voltages, _ = gmc.solve(state.cells, state.gains, state.conductance, state.capacitance(trim.scale(code)),
                                freq)
        response = gmc.transfer(voltages)[0]
        left.semilogx(freq, 20 * np.log10(np.abs(response)), label=f"{corner}, code {int(code[0])}")
        right.semilogx(freq, np.unwrap(np.angle(response)) * 180 / np.pi)
    left.semilogx(freq, 20 * np.log10(butterworth.response(problem.ORDER, freq / problem.F0_HZ)), "k:",
                  linewidth=0.8, label="Butterworth")
    left.set_ylim(-60, 5)
    _finish(pyplot, figure, out / FIGURES / "sizing_response.png",
            (left, "frequency (Hz)", "gain (dB)", "predicted response after trim"),
            (right, "frequency (Hz)", "phase (°)", "phase"))


def loop_section(chosen, processes):
    """Common-mode loop of every node at codes 0 and 31, and each feedback's size."""
    lines = ["### Common-Mode Loops", "",
             "The unity-gain frequency and phase margin of each node's common-mode loop at codes 0 and 31 are "
             "listed below. The loop is broken at the load's port, and the load's measured response is carried "
             f"to the sized loads. The sizer holds at least {problem.CMFB_PHASE_DEG:g}° and "
             f"{problem.CMFB_UGF_MIN_MHZ:g} MHz, the phase margin with the {problem.CMFB_MODEL_DEG:g}° to which its "
             "loop model is held against the node_load bench, and "
             f"{problem.CMFB_UGF_TARGET_MHZ:g} MHz is the target.", "",
             "| Node | Code | " + " | ".join(f"{corner} (MHz, °)" for corner in processes) + " |",
             "|---|---|" + "---|" * len(processes)]
    for node in gmc.NODES:
        for code in problem.CMFB_CODES:
            cells_text = " | ".join("{:.2f}, {:.1f}".format(
                float(chosen.by_corner[corner]["loops"][node, code][0][0]) / 1e6,
                float(chosen.by_corner[corner]["loops"][node, code][1][0])) for corner in processes)
            lines.append(f"| {node} | {code} | {cells_text} |")
    least = min(float(chosen.by_corner[corner]["cm_ugf_code31_mhz"][0]) for corner in processes)
    if least < problem.CMFB_UGF_TARGET_MHZ:
        lines += ["", f"The least unity-gain frequency at code 31 is {least:.2f} MHz against the "
                  f"{problem.CMFB_UGF_TARGET_MHZ:g} MHz target."]
    lines += ["", "The feedback of each load is sized with it: the current of each CMFB tail (two a node), the share "
              "of the sense current steered into the gate line and the loads' channel length.", "",
              "| Load | Tail current (µA) | Steered share | Load W/L (µm) |", "|---|---|---|---|"]
    for load in problem.LOADS:
        lines.append(f"| {problem.LOAD_CELLS[load]} | {chosen.x[f'{load}.cmfb_ua']:g} | {chosen.x[f'{load}.steer']:g} "
                     f"| {chosen.x[f'{load}.w_um']:g}/{chosen.x[f'{load}.l_um']:g} |")
    return lines + [""]


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def write(out, chosen, other, bound_list, processes):
    out = Path(out)
    table = design(chosen, processes, bound_list)
    design_path = write_design(table, out / "design" / "lpf.json")
    write_design({"source": "Generated by `coast-sizer size` with design/lpf.json: the ends of the front of "
                            "each damping choice, for the proof; do not edit.",
                  "points": front_points((chosen, other), processes, bound_list)},
                 out / "design" / "lpf_points.json")
    report_path = out / "doc" / "sizing.md"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(markdown(chosen, other, bound_list, processes))
    plots(chosen, other, processes, out)
    return design_path, report_path
