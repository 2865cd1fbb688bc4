# ==============================================================================
# lpf_post.py  figures of the block benches' ngspice runs
# ==============================================================================
# signoff runs this after each run of a block bench, with SIGNOFF_DIR set to
# the run's folder. Every run prints 'stepping', the count of its operating
# points that left Newton iteration.
import argparse
import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer import kit, spice
from coast_sizer.design import DesignError

NUMBER  = spice.NUMBER
TABLE   = re.compile(r"^Fourier analysis for (\S+):", re.MULTILINE)
ROW     = re.compile(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(?:error\b.*|.*\berror:.*|doAnalyses:.*|.*simulation\(s\) aborted.*)$",
                     re.IGNORECASE | re.MULTILINE)


FALLBACKS = re.compile(r"Starting dynamic gmin stepping|Starting true gmin stepping|"
                       r"Starting source stepping|Transient op started")


class PostError(Exception):
    pass


def fallbacks(text):
    """The count of ngspice's notes that it left Newton iteration for stepping."""
    return len(FALLBACKS.findall(text))


def log_text(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    failure = FAILURE.search(text)
    if failure:
        raise PostError(f"{path}: ngspice failed: {failure.group(0).strip()}")
    return text


def harmonics(text, vector):
    """Magnitudes by harmonic number of one 'fourier' table of the log."""
    tables = [m for m in TABLE.finditer(text) if m.group(1).lower() == vector.lower()]
    if len(tables) != 1:
        raise PostError(f"the log holds {len(tables)} Fourier tables of {vector}, not one")
    rows = {}
    for line in text[tables[0].end():].splitlines()[1:]:
        match = ROW.match(line)
        if match:
            rows[int(match.group(1))] = float(match.group(3))
        elif rows and line.strip() and not line.lstrip().lower().startswith(("harmonic", "no.", "-")):
            break
    for number in (1, 3):
        if number not in rows:
            raise PostError(f"the Fourier table of {vector} has no harmonic {number}")
    return rows


def hd3_dbc(rows):
    first, third = rows[1], rows[3]
    if not first > 0 or third < 0 or not math.isfinite(third):
        raise PostError(f"the Fourier table gives a fundamental of {first} and a third harmonic of {third}")
    return 20 * math.log10(max(third, 1e-30) / first)


# ------------------------------------------------------------------------------
# Netlist of the run
# ------------------------------------------------------------------------------
HBT      = "npn13g2"
DUT      = "xdut"
GROUNDS  = ("0", "gnd")
OP_RAW   = "vce_op.raw"
TRAN_RAW = "vce_tran.raw"

INLINE  = re.compile(r"(^|\s)[$;].*$")
BRACED  = re.compile(r"\{[^{}]*\}|'[^']*'")
EQUALS  = re.compile(r"\s*=\s*")
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Hbt:
    name: str
    collector: str
    emitter: str


def statements(path, title=False):
    """The lines of a netlist in lower case, continuations joined, comments and control blocks left out."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    text = path.read_text(errors="replace").splitlines()

    # ngspice takes a deck's first line for its title, whatever it holds.
    if title:
        text = text[1:]

    lines, control = [], False
    for raw in text:
        line = INLINE.sub("", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PostError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    result = []
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".end":
            break
        elif not control:
            result.append(line)
    return result


def words(line):
    """Instance or subcircuit name, nodes and model, parameters left out."""
    line = EQUALS.sub("=", line)
    while BRACED.search(line):
        line = BRACED.sub("", line)
    return [word for word in line.split() if "=" not in word and word != "params:"]


def blocks(path, title=False):
    """Subcircuits by name as (ports, instance lines), the top-level lines and the global nets."""
    definitions, top, nets = {}, [], set()
    current = None
    for line in statements(path, title):
        parts = words(line)
        if not parts:
            continue
        if parts[0] == ".subckt":
            if len(parts) < 2:
                raise PostError(f"{path}: a .subckt line names no subcircuit")
            if current is not None:
                raise PostError(f"{path}: subcircuit {parts[1]} is defined inside {current}")
            current = parts[1]
            if current in definitions:
                raise PostError(f"{path}: subcircuit {current} is defined twice")
            definitions[current] = (parts[2:], [])
        elif parts[0] == ".ends":
            if current is None:
                raise PostError(f"{path}: .ends without .subckt")
            current = None
        elif parts[0] == ".global":
            nets.update(parts[1:])
        elif current is not None:
            if parts[0].startswith("x"):
                definitions[current][1].append(parts)
        else:
            top.append(parts)
    if current is not None:
        raise PostError(f"{path}: subcircuit {current} has no .ends")
    return definitions, top, nets


@functools.lru_cache(maxsize=None)
def kit_devices():
    """Names of the subcircuits that the kit's model libraries define."""
    try:
        folder = kit.model_folder()
    except DesignError as error:
        raise PostError(str(error)) from None
    names = set()
    for library in folder.glob("*.lib"):
        names.update(name.lower() for name in SUBCKT.findall(library.read_text(errors="replace")))
    if HBT not in names:
        raise PostError(f"the kit's model libraries in {folder} define no {HBT}")
    return frozenset(names)


def hbts(deck, cells):
    """Every npn13G2 under the deck's XDUT, with its collector and emitter as ngspice names them."""
    definitions, top, nets = blocks(cells)
    own, top, deck_nets = blocks(deck, title=True)
    for name in own:
        if name in definitions:
            raise PostError(f"{deck} and {cells} both define subcircuit {name}")
    definitions.update(own)
    nets |= deck_nets | set(GROUNDS)

    duts = [parts for parts in top if parts[0] == DUT]
    if len(duts) != 1:
        raise PostError(f"{deck} holds {len(duts)} instances {DUT.upper()}, not one")

    found = []
    _expand(duts[0], "", {}, definitions, nets, found, ())
    if not found:
        raise PostError(f"{cells}: no {HBT} under {DUT.upper()}")
    return found


def _expand(parts, prefix, ports, definitions, nets, found, stack):
    if len(parts) < 3:
        raise PostError(f"instance {prefix}{parts[0]} names no nodes or no subcircuit")
    name, nodes, model = prefix + parts[0], parts[1:-1], parts[-1]
    nodes = [_net(node, prefix, ports, nets) for node in nodes]

    if model == HBT:
        if len(nodes) != 4:
            raise PostError(f"{HBT} {name} has {len(nodes)} nodes, not c b e bn")
        found.append(Hbt(name, nodes[0], nodes[2]))
        return
    if model not in definitions:
        if model in kit_devices():
            return
        raise PostError(f"subcircuit {model} of {name} is not defined")
    if model in stack:
        raise PostError(f"subcircuit {model} holds itself through {name}")

    inner, body = definitions[model]
    if len(inner) != len(nodes):
        raise PostError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner)} ports")
    mapping = dict(zip(inner, nodes))
    for line in body:
        _expand(line, name + ".", mapping, definitions, nets, found, stack + (model,))


def _net(node, prefix, ports, nets):
    if node in GROUNDS:
        return "0"
    if node in ports:
        return ports[node]
    if node in nets:
        return node
    return prefix + node


# ------------------------------------------------------------------------------
# Binary raw files
# ------------------------------------------------------------------------------
@dataclass
class Raw:
    path: Path
    scale: str
    points: int
    voltages: dict      # net -> values over the points


def read_raw(path):
    """One plot of an ngspice binary raw file: its node voltages by net name."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PostError(f"{path} is not a binary ngspice raw file")

    fields, variables, listing = {}, [], False
    for line in data[:marker].decode("ascii", errors="replace").splitlines():
        if listing and line[:1].isspace():
            variables.append(line.split())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        listing = key.strip().lower() == "variables"
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise PostError(f"{path}: the header gives no count of variables or points") from None
    if "complex" in fields.get("flags", "").lower():
        raise PostError(f"{path} holds complex values, not a real plot")
    if count < 1 or points < 1 or len(variables) != count:
        raise PostError(f"{path}: the header lists {len(variables)} variables of {count}, over {points} points")
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise PostError(f"{path}: garbled variable line {' '.join(entry)!r}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PostError(f"{path}: {len(body)} bytes of data where {count} variables over {points} points take "
                        f"{8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)

    voltages = {}
    for index, (_, name, kind, *_) in enumerate(variables):
        if kind.lower() == "voltage":
            name = name.lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            voltages[name] = table[:, index]
    return Raw(path, variables[0][1].lower(), points, voltages)


def voltage(raw, net):
    if net == "0":
        return np.zeros(raw.points)
    if net not in raw.voltages:
        raise PostError(f"{raw.path} holds no voltage of net {net}")
    return raw.voltages[net]


def vce(raw, devices):
    """VCE of each HBT over the points of one raw file."""
    traces = {}
    for device in devices:
        trace = voltage(raw, device.collector) - voltage(raw, device.emitter)
        if not np.all(np.isfinite(trace)):
            raise PostError(f"{raw.path}: VCE of {device.name} is not finite")
        traces[device.name] = trace
    return traces


def operating_point(raw, devices):
    if raw.points != 1:
        raise PostError(f"{raw.path} holds {raw.points} points, not an operating point")
    return {name: float(trace[0]) for name, trace in vce(raw, devices).items()}


def transient(raw, devices):
    if raw.scale != "time":
        raise PostError(f"{raw.path} has no time scale, so it holds no transient")

    # Keep the settling periods: a VCE past the limit there stresses the HBT
    # all the same.
    return {name: float(trace.max()) for name, trace in vce(raw, devices).items()}


# ------------------------------------------------------------------------------
# The VCE figures
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Vce:
    op_max_v: float
    tran_max_v: float
    worst: str
    analysis: str

    @property
    def max_v(self):
        return max(self.op_max_v, self.tran_max_v)


def highest(values):
    """The name and value of the greatest entry."""
    if not values:
        raise PostError("no VCE to pick the highest from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise PostError(f"VCE of {name} is not finite: {value}")
    name = max(values, key=values.get)
    return name, values[name]


def vce_figures(op, tran):
    """Highest VCE at the operating point and over the transient, and the HBT that sets it."""
    op_name, op_max = highest(op)
    tran_name, tran_max = highest(tran)
    if op_max >= tran_max:
        return Vce(op_max, tran_max, op_name, "operating point")
    return Vce(op_max, tran_max, tran_name, "transient")


def vce_lines(folder):
    folder = Path(folder)
    devices = hbts(folder / "run.sp", folder / "cells.spice")
    figures = vce_figures(operating_point(read_raw(folder / OP_RAW), devices),
                          transient(read_raw(folder / TRAN_RAW), devices))
    return [f"vce_max_v = {figures.max_v:.4f}",
            f"vce_op_max_v = {figures.op_max_v:.4f}",
            f"vce_tran_max_v = {figures.tran_max_v:.4f}",
            f"worst HBT: {figures.worst} ({figures.analysis})"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lpf_post")
    parser.add_argument("--fourier", nargs=2, metavar=("I_VECTOR", "Q_VECTOR"), default=None,
                        help="the vectors of the I and Q 'fourier' tables")
    parser.add_argument("--vce", action="store_true",
                        help=f"the highest VCE of every {HBT} in {OP_RAW} and {TRAN_RAW}")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        text = log_text(folder)
        lines = [f"stepping = {fallbacks(text)}"]
        if args.fourier:
            for channel, vector in zip("iq", args.fourier):
                lines.append(f"hd3_{channel}_dbc = {hd3_dbc(harmonics(text, vector)):.4f}")
        if args.vce:
            lines += vce_lines(folder)
    except PostError as error:
        print(f"lpf_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
