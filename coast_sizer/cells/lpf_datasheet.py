# ==============================================================================
# lpf_datasheet.py  lpf_iq datasheet from a sign-off run
# ==============================================================================
import csv
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer import kit, spice
from coast_sizer.cells import lpf_bench

OFFSET_ROW_MV = 2.0

NUMBER          = spice.NUMBER
SAMPLE          = re.compile(r"^(.+)_sample_(\d+)$")
SIGMA           = re.compile(r"^\s*(\S+),\s*sigma of (\d+) samples\s*$")
COLUMNS         = ["row", "where", "value", "unit", "netlist"]
CHANNELS        = ("i", "q")
AC_FIGURES      = ("code", "f3db_i_khz", "f3db_q_khz")
MC_FIGURES      = ("offset_i_mv", "offset_q_mv", "iq_gain_db", "iq_phase_deg")
BENCH_ROWS      = {"ac": ("corner_i", "corner_q"), "noise": ("noise_i", "noise_q"),
                   "mc": ("offset_i", "offset_q", "iq_gain", "iq_phase")}
UNITS           = {"noise_i": "uVrms", "noise_q": "uVrms", "offset_i": "mV", "offset_q": "mV",
                   "iq_gain": "dB", "iq_phase": "deg"}
PLOTTED         = ("tt", "ss", "ff")
COLOURS         = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FIGURE_IN       = (6, 4)
DPI             = 100
BODE_HZ         = (1e4, 1e7)
ZOOM_HZ         = (8e5, 1.25e6)
ZOOM_DB         = (-5, 0.5)
SIGMA_MATCH     = 1e-4
SHARES_MATCH_MV = 1e-3
FIGURES         = {"bode": "lpf_iq_bode.png", "noise": "lpf_iq_noise.png", "offset": "lpf_iq_offset.png"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Signoff's tables
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_table(path):
    """signoff's markdown table of rows, as its lines."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise DatasheetError(f"{path} is not a markdown table of rows")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: the second line is not a table rule")
    width = lines[0].count("|")
    for number, line in enumerate(lines, 1):
        if line.count("|") != width:
            raise DatasheetError(f"{path}, line {number}: garbled row {line!r}")
    return lines


def read_values(path):
    """Every row of signoff's values.csv, each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    with open(path, newline="", errors="replace") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise DatasheetError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(COLUMNS) or not re.fullmatch(NUMBER, row[2].strip()):
            raise DatasheetError(f"{path}, line {number}: garbled row {','.join(row)!r}")
        value = float(row[2])
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: the value is not finite")
        values.append(Value(row[0], row[1], value, row[3], row[4]))
    if not values:
        raise DatasheetError(f"{path} holds no rows")
    return values


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
@dataclass
class Response:
    corner: str
    code: int
    f3db_khz: dict      # channel -> kHz
    table: np.ndarray   # frequency, dB of I, frequency, dB of Q


@dataclass
class Sample:
    corner: str
    number: int
    figures: dict


def read_figures(log, names):
    """The named figures of a run.log, each given once as a finite number."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} does not exist")
    text = log.read_text(errors="replace")
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.MULTILINE)
        if not lines:
            raise DatasheetError(f"{log} gives no {name}; the run failed or is incomplete")
        if len(lines) > 1:
            raise DatasheetError(f"{log} gives {name} {len(lines)} times")
        word = lines[0].strip()
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise DatasheetError(f"{log}: {name} is not a number: {word!r}")
        found[name] = float(word)
    return found


def read_columns(path, count):
    """A wrdata table of count columns, frequency first and rising."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: garbled row {line.strip()!r}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}, line {number}: garbled row {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} rows, too few for a plot")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0) or not table[0, 0] > 0:
        raise DatasheetError(f"{path}: the frequencies are not positive and rising")
    return table


def corner_folders(bench, corners):
    """The bench's folder of each corner that was run, in the limits file's order."""
    bench = Path(bench)
    if not bench.is_dir():
        return {}
    names = {path.name for path in bench.iterdir() if path.is_dir()}
    unknown = sorted(names - set(corners))
    if unknown:
        raise DatasheetError(f"{bench} holds {', '.join(unknown)}, which the limits file names as no corner")
    return {name: bench / name for name in corners if name in names}


def read_ac(spec, corners, bits):
    responses = {}
    for corner, folder in corner_folders(spec / "ac", corners).items():
        table = read_columns(folder / "ac_response.txt", 4)
        if not np.allclose(table[:, 0], table[:, 2], rtol=1e-9):
            raise DatasheetError(f"{folder / 'ac_response.txt'}: the I and Q frequencies differ")
        figures = read_figures(folder / "run.log", AC_FIGURES)
        code = figures["code"]
        if code != int(code) or not 0 <= code < 2**bits:
            raise DatasheetError(f"{folder / 'run.log'}: code {code:g} is not a code from 0 to {2**bits - 1}")
        responses[corner] = Response(corner, int(code), {channel: figures[f"f3db_{channel}_khz"]
                                                         for channel in CHANNELS}, table)
    return responses


def read_noise(spec, corners):
    return {corner: {channel: read_columns(folder / f"noise_{channel}.txt", 2) for channel in CHANNELS}
            for corner, folder in corner_folders(spec / "noise", corners).items()}


def read_mc(spec, corners):
    bench = spec / "mc"
    if not bench.is_dir():
        return {}
    samples = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = SAMPLE.match(folder.name)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{folder} is not a sample folder of a corner of the limits file")
        sample = Sample(match.group(1), int(match.group(2)), read_figures(folder / "run.log", MC_FIGURES))
        samples.setdefault(sample.corner, []).append(sample)
    for corner, found in samples.items():
        if len(found) < 2:
            raise DatasheetError(f"{bench} holds one sample at {corner}, which gives no sigma")
        found.sort(key=lambda sample: sample.number)
    return {corner: samples[corner] for corner in corners if corner in samples}


def sigma(samples, name):
    return float(np.std([sample.figures[name] for sample in samples], ddof=1))


def check_runs(values, responses, noise, samples):
    """Every corner that signoff's values name has its bench folder, and every sample is read."""
    found = {"ac": responses, "noise": noise, "mc": samples}
    for value in values:
        bench = next((name for name, rows in BENCH_ROWS.items() if value.row in rows), None)
        if bench is None:
            continue
        if value.row in UNITS and value.unit != UNITS[value.row]:
            raise DatasheetError(f"values.csv gives {value.row} in {value.unit}, not {UNITS[value.row]}")
        if bench != "mc":
            if value.where not in found[bench]:
                raise DatasheetError(f"values.csv gives {value.row} at {value.where}, "
                                     f"but spec/{bench}/{value.where} does not exist")
            continue
        match = SIGMA.match(value.where)
        if not match:
            raise DatasheetError(f"values.csv gives {value.row} at {value.where!r}, which names no sample count")
        corner, count = match.group(1), int(match.group(2))
        held = len(samples.get(corner, []))
        if held != count:
            raise DatasheetError(f"values.csv gives {value.row} as the sigma of {count} samples at {corner}, "
                                 f"but spec/mc holds {held}")
        ours = sigma(samples[corner], MC_FIGURES[BENCH_ROWS["mc"].index(value.row)])
        if abs(ours - value.value) > SIGMA_MATCH * max(abs(value.value), 1e-12):
            raise DatasheetError(f"values.csv gives {value.row} at {corner} as {value.value:.6g}, "
                                 f"but the sample logs give {ours:.6g}")


# ------------------------------------------------------------------------------
# Offset shares
# ------------------------------------------------------------------------------
def _entry(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise DatasheetError(f"{where}: '{key}' is missing")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: '{key}' is not a number: {value!r}")
        return float(value)
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise DatasheetError(f"{where}: '{key}' is not a whole number: {value!r}")
    if not isinstance(value, kind):
        raise DatasheetError(f"{where}: '{key}' is not a {kind.__name__}: {value!r}")
    return value


def read_shares(path):
    """The offset shares study, or None where it was not run."""
    path = Path(path)
    if not path.exists():
        return None
    if not path.is_file():
        raise DatasheetError(f"{path} is not a file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    command = _entry(data, "command", str, path)
    studies = []
    for k, corner in enumerate(_entry(data, "corners", list, path)):
        where = f"{path}: corners[{k}]"
        channel = _entry(corner, "channel", str, where)
        if channel not in CHANNELS:
            raise DatasheetError(f"{where}: channel {channel!r} is neither i nor q")
        groups = []
        for n, group in enumerate(_entry(corner, "groups", list, where)):
            inner = f"{where}.groups[{n}]"
            groups.append({"label":   _entry(group, "label", str, inner),
                           "devices": _entry(group, "devices", int, inner),
                           "without": _entry(group, "offset_without_mv", float, inner),
                           "share":   _entry(group, "share", float, inner)})
        if not groups:
            raise DatasheetError(f"{where} holds no groups")
        ungrouped = corner.get("ungrouped", [])
        if not isinstance(ungrouped, list):
            raise DatasheetError(f"{where}: 'ungrouped' is not a list")
        studies.append({"corner":    _entry(corner, "corner", str, where),
                        "sample":    _entry(corner, "sample", int, where),
                        "seed":      _entry(corner, "seed", int, where),
                        "channel":   channel,
                        "offset":    _entry(corner, "offset_mv", float, where),
                        "groups":    groups,
                        "sum":       sum(group["share"] for group in groups),
                        "ungrouped": [str(name) for name in ungrouped]})
    if not studies:
        raise DatasheetError(f"{path} holds no corner")
    return {"command": command, "corners": studies}


def check_shares(shares, samples):
    """Each study's worst sample is one of these runs, with the offset signoff gave it."""
    for study in shares["corners"]:
        name = f"{study['corner']}_sample_{study['sample']}"
        found = [sample for sample in samples.get(study["corner"], []) if sample.number == study["sample"]]
        if not found:
            raise DatasheetError(f"the shares study names {name}, which spec/mc does not hold")
        offset = found[0].figures[f"offset_{study['channel']}_mv"]
        if abs(offset - study["offset"]) > SHARES_MATCH_MV:
            raise DatasheetError(f"the shares study gives {name} {study['offset']:.6g} mV of offset, but its "
                                 f"run.log gives {offset:.6g} mV; the study was made on another run")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8})
    return pyplot


def _save(pyplot, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    return path


def plot_bode(pyplot, responses, path):
    figure, axis = pyplot.subplots(figsize=FIGURE_IN)
    for corner, response in responses.items():
        axis.semilogx(response.table[:, 0], response.table[:, 1], color=COLOURS.get(corner), linewidth=1,
                      label=f"{corner}, code {response.code}")
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle="--", label="-3 dB")
    axis.set_xlim(*BODE_HZ)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title("lpf_iq I channel, searched trim code")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right")

    # corner region
    inset = axis.inset_axes([0.07, 0.08, 0.42, 0.45])
    for corner, response in responses.items():
        inset.semilogx(response.table[:, 0], response.table[:, 1], color=COLOURS.get(corner), linewidth=1)
    inset.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    inset.set_xlim(*ZOOM_HZ)
    inset.set_xticks([0.8e6, 1e6, 1.2e6], ["0.8 MHz", "1 MHz", "1.2 MHz"])
    inset.set_xticks([], minor=True)
    inset.set_ylim(*ZOOM_DB)
    inset.tick_params(labelsize=6)
    inset.grid(True, which="both", linewidth=0.3)
    return _save(pyplot, figure, path)


def plot_noise(pyplot, noise, path):
    figure, axis = pyplot.subplots(figsize=FIGURE_IN)
    for corner, tables in noise.items():
        table = tables["i"]
        axis.semilogx(table[:, 0], table[:, 1] * 1e9, color=COLOURS.get(corner), linewidth=1, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/√Hz)")
    axis.set_ylim(bottom=0)
    axis.set_title("lpf_iq I channel, design file trim code")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    return _save(pyplot, figure, path)


def plot_offset(pyplot, samples, path):
    figure, axes = pyplot.subplots(1, len(samples), figsize=FIGURE_IN, sharey=True, squeeze=False)
    for axis, (corner, found) in zip(axes[0], samples.items()):
        offsets = {channel: [sample.figures[f"offset_{channel}_mv"] for sample in found] for channel in CHANNELS}
        edges = np.histogram_bin_edges(offsets["i"] + offsets["q"], bins=max(4, min(12, len(found) // 2)))
        axis.hist([offsets[channel] for channel in CHANNELS], bins=edges, color=("tab:blue", "tab:orange"),
                  label=[channel.upper() for channel in CHANNELS])
        axis.set_title(f"{corner}, {len(found)} samples\nσ I {sigma(found, 'offset_i_mv'):.3f}, "
                       f"Q {sigma(found, 'offset_q_mv'):.3f} mV")
        axis.set_xlabel("input-referred offset (mV)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("samples")
    axes[0][0].yaxis.get_major_locator().set_params(integer=True)
    axes[0][0].legend()
    return _save(pyplot, figure, path)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def _corners_text(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _section(table, *keys):
    for key in keys:
        table = table.get(key) if isinstance(table, dict) else None
    return table


def _optional(table, key, where):
    """A number of the design file, or None where the file gives none."""
    if not isinstance(table, dict) or key not in table:
        return None
    return _entry(table, key, float, where)


def predicted(design, corner, key):
    """The sizer's prediction of one figure at one corner, or None where it gives none."""
    return _optional(_section(design.filter, "predicted", corner), key, f"{design.path}: filter.predicted.{corner}")


def _value(number, digits=4):
    return "none" if number is None else f"{number:.{digits}g}"


def _percent(fraction):
    text = f"{100 * fraction:.1f}"
    return "0.0" if text == "-0.0" else text


def _made(run):
    return f"*Made by {run}.*"


def design_lines(design):
    filter_, where = design.filter, f"{design.path}: filter"
    lines = ["## 1 Design", "",
             "lpf_iq holds two identical channels, I and Q, each a fourth-order Butterworth gm-C low-pass "
             f"filter with its corner at {_value(_optional(filter_, 'f0_khz', where))} kHz. A channel is "
             "biquad A followed by biquad B. Each biquad has an input transconductor and a feedback "
             "transconductor into its first node and an integrating transconductor into its second. The "
             "transconductors are npn13G2 differential pairs with rppd emitter degeneration. Each node is "
             "loaded by a pair of sg13_hv_pmos current sources with common-mode feedback, and its "
             "integrating capacitor is a 5-bit cap_cmim array. Both channels take one trim code and share "
             "one bias cell.", ""]
    damping = filter_.get("damping")
    if damping == "rppd":
        lines += ["The Q of each biquad is set by an rppd resistor across its first node.", ""]
    elif damping:
        lines += [f"The Q of each biquad is set by a {damping} damping element.", ""]

    lines += ["The sizes that set the response, the noise and the offset are listed below.", "",
              "| Part | Size |", "|---|---|"]
    for name, role in (("gm_cell", "input and feedback transconductor"), ("gm_int", "integrating transconductor")):
        if name in design.cells:
            cell = design.cells[name]
            lines.append(f"| {name}, {role} | N = {cell.n} npn13G2 per side, {cell.it_ua:g} µA per side, "
                         f"g = {cell.g_us:g} µS |")
            lines.append(f"| {name} emitter degeneration | two rppd halves, w = {cell.re_w_um:g} µm, "
                         f"l = {cell.re_l_um:g} µm |")
    for name in ("A", "B"):
        biquad, inner = _section(filter_, "biquads", name), f"{where}.biquads.{name}"
        if not isinstance(biquad, dict):
            continue
        q = _optional(biquad, "q", inner)
        if q is not None:
            lines.append(f"| biquad {name} Q | {q:g} |")
        resistor = biquad.get("damping_resistor")
        if resistor is not None:
            size = [_entry(resistor, key, float, f"{inner}.damping_resistor") for key in ("r_ohm", "w_um", "l_um")]
            lines.append(f"| biquad {name} damping resistor | rppd, {size[0] / 1e3:.4g} kΩ, w = {size[1]:g} µm, "
                         f"l = {size[2]:g} µm |")
        for node in ("1", "2"):
            array = _optional(biquad, f"array{node}_pf", inner)
            if array is not None:
                lines.append(f"| cap_array_{name.lower()}{node}, nominal | {array:.4g} pF differential |")
    trim = _section(filter_, "trim")
    scale = _optional(trim, "code0_scale", f"{where}.trim")
    step = _optional(trim, "lsb_scale", f"{where}.trim")
    if scale is not None and step is not None:
        lines.append(f"| trim range | {scale:g} of the nominal array at code 0, steps of {100 * step:.4g} % |")
    lines.append("")
    current = predicted(design, "tt", "idd_ma")
    if current is not None:
        lines += [f"The sizer predicts a supply current of {current:.3g} mA per channel at tt. The op bench "
                  "measures the current of the whole block, which section 4 gives divided by two.", ""]
    return lines


def pin_lines(corners):
    supplies = [corner.vdd for corner in corners.values()]
    nominal = corners["tt"].vdd if "tt" in corners else float(np.median(supplies))
    spread = max(abs(vdd - nominal) for vdd in supplies) / nominal
    pins = [("VDD", "supply", f"supply, {nominal:g} V ± {100 * spread:.3g} %"),
            ("VSS", "ground", "ground and substrate")]
    for channel in ("I", "Q"):
        pins += [(f"INP_{channel}", "input", f"{channel} channel differential input, positive"),
                 (f"INN_{channel}", "input", f"{channel} channel differential input, negative"),
                 (f"OUTP_{channel}", "output", f"{channel} channel differential output, positive"),
                 (f"OUTN_{channel}", "output", f"{channel} channel differential output, negative")]
    pins.append(("TRIM[4:0]", "input", "capacitor trim code of both channels, CMOS levels at VDD, "
                                       "TRIM[4] the most significant bit"))
    lines = ["## 2 Pins", "", "The pins are listed below in the order of the subcircuit.", "",
             "| Pin | Direction | Function |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {function} |" for name, direction, function in pins]
    return lines + [""]


def interface_lines(design, corners):
    lines = ["## 3 Interface Conditions", "",
             "Every bench drives the block under the conditions below.", "",
             "| Condition | Value |", "|---|---|",
             f"| input common mode | {design.vcm_in_v:g} V |",
             "| source | ideal balanced differential source, half the signal on each input |",
             "| load | 1 pF from each output to VSS |",
             "| trim code | searched by the ac bench at each corner |", "",
             "The ac bench searches the code whose I-channel -3 dB corner lies nearest the filter's corner "
             "frequency. Every other bench takes the design file's code of its corner, so its figures hold at "
             "that code. The corners are listed below.", "",
             "| Corner | Process | rppd | MIM | HBT | Supply (V) | Temperature (°C) |",
             "|---|---|---|---|---|---:|---:|"]
    for corner in corners.values():
        lines.append(f"| {corner.name} | {corner.process} | {corner.res} | {corner.cap} | {corner.hbt} | "
                     f"{corner.vdd:g} | {corner.temp:g} |")
    return lines + [""]


def figures_lines(table, corners, run):
    return ["## 4 Figures at " + _corners_text(corners), "",
            "The sign-off rows are listed below, each with its limit, its worst value and the corner or "
            "sample where that value falls.", "", *table, "", _made(run), ""]


def response_lines(design, responses, figure, run):
    lines = ["## 5 Response", ""]
    if not responses:
        return lines + ["The ac bench was not run, so no response is given.", ""]
    lines += ["The I channel's differential gain at each corner, at the code of the ac bench's search, "
              "is plotted below.", "",
              f"![I channel response at {_corners_text(responses)}]({figure})", "", _made(run), "",
              "The design file's code and the searched code of each corner are listed below with the "
              "-3 dB corners at the searched code.", "",
              "| Corner | Design file code | Searched code | f3db I (kHz) | f3db Q (kHz) |",
              "|---|---:|---:|---:|---:|"]
    moved = []
    for corner, response in responses.items():
        code = lpf_bench.trim_code(design, corner)
        if code != response.code:
            moved.append(corner)
        lines.append(f"| {corner} | {code} | {response.code} | {response.f3db_khz['i']:.5g} | "
                     f"{response.f3db_khz['q']:.5g} |")
    lines += ["", _made(run), ""]
    if moved:
        lines += [f"The searched code differs from the design file's at {_corners_text(moved)}.", ""]
    else:
        lines += ["The search keeps the design file's code at every corner.", ""]
    return lines


def noise_lines(design, noise, values, figure, run):
    lines = ["## 6 Noise", ""]
    if not noise:
        return lines + ["The noise bench was not run, so no noise is given.", ""]
    lines += ["The I channel's input-referred noise density at each corner that was run is plotted below.", "",
              f"![I channel noise at {_corners_text(noise)}]({figure})", "", _made(run), "",
              "The noise integrated from 10 kHz to 1 MHz is listed below against the sizer's prediction.", "",
              "| Corner | I (µVrms) | Q (µVrms) | Predicted (µVrms) |", "|---|---:|---:|---:|"]
    for corner in noise:
        found = {value.row: value.value for value in values if value.where == corner}
        lines.append(f"| {corner} | {_value(found.get('noise_i'))} | {_value(found.get('noise_q'))} | "
                     f"{_value(predicted(design, corner, 'noise_uv'))} |")
    return lines + ["", _made(run), ""]


def offset_lines(design, samples, figure, run):
    lines = ["## 7 Offset and Matching", ""]
    if not samples:
        return lines + ["The mc bench was not run, so no offset is given.", ""]
    lines += ["The input-referred offsets of both channels over the mismatch samples of each corner are "
              "plotted below.", "",
              f"![Offsets at {_corners_text(samples)}]({figure})", "", _made(run), "",
              "The sigma of each figure over the samples is listed below against the sizer's prediction, "
              "which is the sigma of one channel's offset and of the I minus Q gain and phase at 500 kHz.", "",
              "| Corner | Samples | σ offset I (mV) | σ offset Q (mV) | Predicted (mV) | σ I−Q gain (dB) | "
              "Predicted (dB) | σ I−Q phase (deg) | Predicted (deg) |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for corner, found in samples.items():
        lines.append(f"| {corner} | {len(found)} | {sigma(found, 'offset_i_mv'):.4g} | "
                     f"{sigma(found, 'offset_q_mv'):.4g} | {_value(predicted(design, corner, 'offset_mv'))} | "
                     f"{sigma(found, 'iq_gain_db'):.4g} | {_value(predicted(design, corner, 'iq_gain_db'))} | "
                     f"{sigma(found, 'iq_phase_deg'):.4g} | {_value(predicted(design, corner, 'iq_phase_deg'))} |")
    lines += ["", _made(run), ""]

    worst = max(((sigma(found, name), corner, name) for corner, found in samples.items()
                 for name in ("offset_i_mv", "offset_q_mv")), key=lambda entry: entry[0])
    value, corner, name = worst
    target = predicted(design, corner, "offset_mv")
    ratio = f", {value / target:.2f} times the sizer's prediction there" if target else ""
    lines += [f"The largest offset sigma is {value:.3g} mV, in the {name[7].upper()} channel at {corner}{ratio}. "
              f"A sigma from {len(samples[corner])} samples has an upper 90 % bound of about 1.2 times its value, "
              f"{1.2 * value:.3g} mV here, against the row's {OFFSET_ROW_MV:g} mV. The plan's hand budget for "
              "damping by an rppd resistor (its section 7) gives 1.22 mV at 27 °C and 1.45 mV at 85 °C at its "
              "own sizing point, and the sizer holds 1.6 mV at its worst corner for that bound.", ""]
    return lines


def shares_lines(shares, run):
    lines = ["## 8 Offset Shares", ""]
    if shares is None:
        return lines + ["The offset share study was not run, so no share of the offset is given.", ""]
    lines += ["The study reruns the worst mismatch sample of each corner once with each device group's "
              "mismatch switched off. The share of a group is the part of the offset that leaves with it.", ""]
    for study in shares["corners"]:
        lines += [f"The worst sample at {study['corner']} is {study['corner']}_sample_{study['sample']} "
                  f"(seed {study['seed']}), with {study['offset']:.4f} mV of offset in the "
                  f"{study['channel'].upper()} channel. Its shares are listed below.", "",
                  "| Group | Devices | Offset without it (mV) | Share (%) |", "|---|---:|---:|---:|"]
        for group in study["groups"]:
            lines.append(f"| {group['label']} | {group['devices']} | {group['without']:.4f} | "
                         f"{_percent(group['share'])} |")
        largest = sorted(study["groups"], key=lambda group: group["share"], reverse=True)[:3]
        named = ", ".join(f"{group['label']} ({_percent(group['share'])} %)" for group in largest)
        lines += ["", f"*Made by `{shares['command']}` on the samples of {run}.*", "",
                  f"The shares sum to {_percent(study['sum'])} %. The largest are {named}."]
        if study["ungrouped"]:
            lines.append(f"{len(study['ungrouped'])} devices are in no group.")
        lines.append("")
    return lines


def unmeasured_lines(values, corners, responses, noise, samples, shares):
    lines = ["## 9 What Was Not Measured", ""]
    netlists = sorted({value.netlist for value in values})
    if netlists == ["schematic"]:
        lines.append("The block's layout is not drawn, so no row was simulated on an extracted netlist. "
                     "Every row of section 4 holds on the schematic only.")
    else:
        for netlist in netlists:
            rows = sorted({value.row for value in values if value.netlist == netlist})
            lines.append(f"The rows {', '.join(rows)} were simulated on the {netlist} netlist.")
    for bench, found in (("ac", responses), ("noise", noise), ("mc", samples)):
        missing = [name for name in corners if name not in found]
        if missing and len(missing) < len(corners):
            lines.append(f"The {bench} bench was not run at {_corners_text(missing)}.")
        elif missing:
            lines.append(f"The {bench} bench was not run.")
    plotted = [name for name, found in (("response", responses), ("noise density", noise)) if found]
    if plotted:
        lines.append(f"The Q channel's {' and '.join(plotted)} {'is' if len(plotted) == 1 else 'are'} not plotted. "
                     "Its figures are in section 4.")
    if shares is None:
        lines.append("The offset share study was not run.")
    lines.append("Nothing here was measured on silicon. Every figure is an ngspice result.")
    return [*lines[:2], " ".join(lines[2:]), ""]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
def write(design, runs, shares, out, figures, run, command, limits=kit.LIMITS):
    """The datasheet and its figures from one sign-off run; returns the paths written."""
    if not run or not run.strip() or "\n" in run:
        raise DatasheetError("the run that made the data must be named on one line")
    spec = Path(runs) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{spec} does not exist")
    out, figures = Path(out), Path(figures)
    corners = kit.corners(limits)
    bits = _optional(_section(design.filter, "trim"), "bits", f"{design.path}: filter.trim") or lpf_bench.BITS

    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    responses = read_ac(spec, corners, int(bits))
    noise = read_noise(spec, corners)
    samples = read_mc(spec, corners)
    check_runs(values, responses, noise, samples)
    study = read_shares(shares)
    if study is not None:
        check_shares(study, samples)

    pyplot = _pyplot()
    drawn = {"bode": (responses, plot_bode), "noise": (noise, plot_noise), "offset": (samples, plot_offset)}
    written, links = [], {}
    for key, (data, draw) in drawn.items():
        path = figures / FIGURES[key]
        if data:
            written.append(draw(pyplot, data, path))
            links[key] = Path(os.path.relpath(path, out.parent)).as_posix()
        else:
            path.unlink(missing_ok=True)

    shown = [name for name in PLOTTED if name in corners] or list(corners)
    lines = [f"<!-- Generated by {command}. Do not edit by hand. -->",
             "# lpf_iq Datasheet", "",
             *design_lines(design), *pin_lines(corners), *interface_lines(design, corners),
             *figures_lines(table, shown, run),
             *response_lines(design, responses, links.get("bode"), run),
             *noise_lines(design, noise, values, links.get("noise"), run),
             *offset_lines(design, samples, links.get("offset"), run),
             *shares_lines(study, run),
             *unmeasured_lines(values, corners, responses, noise, samples, study)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return [out, *written]
