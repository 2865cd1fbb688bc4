# ==============================================================================
# lpf_shares.py  offset share and variance of each device group
# ==============================================================================
# The kit skips a sample's random draw where mm_ok is 0, which shifts every
# later draw and gives another sample. Each share is therefore taken with a
# run-time copy of the kit's models in which every mismatch call always draws
# and applies its draw only where mm_ok is 1.
import argparse
import json
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from coast_sizer import design, kit, readback, spice
from coast_sizer.cellbench import Check, within
from coast_sizer.cells.lpf_post import INLINE, words
from coast_sizer.design import DesignError
from coast_sizer.filter import problem, sizing
from coast_sizer.filter.cell import processes

NUMBER       = spice.NUMBER
CHANNELS     = ("i", "q")
FIGURES      = {channel: f"offset_{channel}_mv" for channel in CHANNELS}
SAMPLE       = re.compile(r"^(.+)_sample_(\d+)$")
FIGURE       = re.compile(r"^\s*(offset_[iq]_mv)\s*=(.*)$", re.MULTILINE)
SEED         = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
TOLERANCE_MV = 0.001


class SharesError(Exception):
    pass


# ------------------------------------------------------------------------------
# signoff's samples
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    corner: str
    number: int
    folder: Path
    offsets: dict       # channel -> input-referred offset, mV

    @property
    def name(self):
        return self.folder.name


def read_offsets(log):
    """Both channels' offsets of one run.log, in mV."""
    log = Path(log)
    if not log.is_file():
        raise SharesError(f"{log} does not exist")
    found = {}
    for match in FIGURE.finditer(log.read_text(errors="replace")):
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise SharesError(f"{log} gives {name} twice")
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise SharesError(f"{log}: {name} is not a number: {text!r}")
        found[name] = float(text)
    missing = [name for name in FIGURES.values() if name not in found]
    if missing:
        raise SharesError(f"{log} gives no {' or '.join(missing)}; the run failed or is incomplete")
    return {channel: found[name] for channel, name in FIGURES.items()}


def find_samples(runs):
    """Every sample folder of the runs folder by corner, in the order of their numbers."""
    runs = Path(runs)
    if not runs.is_dir():
        raise SharesError(f"runs folder {runs} does not exist")
    corners = {}
    for folder in sorted(runs.iterdir()):
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            sample = Sample(match.group(1), int(match.group(2)), folder, read_offsets(folder / "run.log"))
            corners.setdefault(sample.corner, []).append(sample)
    if not corners:
        raise SharesError(f"{runs} holds no <corner>_sample_<n> folder")
    return {corner: sorted(samples, key=lambda sample: sample.number) for corner, samples in corners.items()}


def worst(samples):
    """The sample and channel of the largest offset magnitude, with that offset."""
    if not samples:
        raise SharesError("no sample to pick the worst from")
    candidates = [(sample, channel) for sample in samples for channel in CHANNELS]
    sample, channel = max(candidates, key=lambda pair: abs(pair[0].offsets[pair[1]]))
    return sample, channel, sample.offsets[channel]


def seed(deck):
    numbers = SEED.findall(deck)
    if len(numbers) != 1:
        raise SharesError(f"the deck sets {len(numbers)} seeds, not one")
    return int(numbers[0])


# ------------------------------------------------------------------------------
# Run-time copy of the kit's models
# ------------------------------------------------------------------------------
CALL   = re.compile(r"\b(a?gauss)\s*\(", re.IGNORECASE)
SWITCH = "(mm_ok != 1 ? 0 : 1)"


def _squeeze(text):
    return re.sub(r"\s+", "", text)


def _arguments(text, start):
    """The top-level arguments of a call whose '(' ends just before start, and the end of the call."""
    depth, begin, pieces = 0, start, []
    for index in range(start, len(text)):
        character = text[index]
        if character == "\n":
            break
        if character == "(":
            depth += 1
        elif character == ")" and depth:
            depth -= 1
        elif character == ")":
            pieces.append(text[begin:index])
            return pieces, index + 1
        elif character == "," and not depth:
            pieces.append(text[begin:index])
            begin = index + 1
    return None, start


def rewrite_calls(text, where="library"):
    """The text with every mismatch call drawing always, and the count of calls rewritten."""
    pieces, position, rewritten = [], 0, 0
    while match := CALL.search(text, position):
        line = text.count("\n", 0, match.start()) + 1
        arguments, end = _arguments(text, match.end())
        if arguments is None:
            raise SharesError(f"{where}, line {line}: {match.group(1)} call without its closing parenthesis")
        call = text[match.start():end]
        if "mm_ok" not in call:
            pieces.append(text[position:end])
            position = end
            continue
        if len(arguments) != 3 or _squeeze(arguments[2]) != _squeeze(SWITCH) or "mm_ok" in "".join(arguments[:2]):
            raise SharesError(f"{where}, line {line}: mismatch call of unexpected form: {call}")
        nominal, sigma = (argument.strip() for argument in arguments[:2])
        pieces.append(text[position:match.start()])
        pieces.append(f"({nominal} + ({match.group(1)}({nominal}, {sigma}, 1) - ({nominal}))*{SWITCH})")
        position = end
        rewritten += 1
    pieces.append(text[position:])
    result = "".join(pieces)

    calls = (len(CALL.findall(text)), len(CALL.findall(result)))
    switches = (_squeeze(text).count(_squeeze(SWITCH)), _squeeze(result).count(_squeeze(SWITCH)))
    if calls[0] != calls[1]:
        raise SharesError(f"{where}: {calls[0]} gauss calls became {calls[1]}")
    if not switches[0] == switches[1] == rewritten:
        raise SharesError(f"{where}: {switches[0]} mm_ok switches, of which {rewritten} sat in a gauss call")
    return result, rewritten


def model_folder():
    try:
        return kit.model_folder()
    except DesignError as error:
        raise SharesError(str(error)) from None


def copy_models(target, source=None):
    """A copy of the kit's model folder with the mismatch calls rewritten; the count of calls by file."""
    source = Path(source) if source else model_folder()
    if not source.is_dir():
        raise SharesError(f"model folder {source} does not exist")
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)

    counts = {}
    for path in sorted(source.iterdir()):
        if path.is_dir():
            shutil.copytree(path, target / path.name)
            continue
        # Read as Latin-1 so that the kit's stray non-UTF-8 bytes go back unchanged.
        text = path.read_bytes().decode("latin-1")
        result, count = rewrite_calls(text, path.name)
        (target / path.name).write_bytes(result.encode("latin-1"))
        if count:
            counts[path.name] = count
    if not counts:
        raise SharesError(f"no mismatch call of the form agauss(A, B, {SWITCH}) in {source}")
    return counts


LIBRARY = re.compile(r"^(\s*\.(?:lib|include|inc)\s+)(['\"]?)([^\s'\"]+)\2", re.IGNORECASE)


def point_deck(deck, models, copy):
    """The deck with its kit libraries taken from the copy."""
    models, copy = Path(os.path.realpath(models)), Path(copy).resolve()
    lines, pointed = [], 0
    for line in deck.splitlines():
        match = LIBRARY.match(line)
        if match and Path(match.group(3)).is_absolute() \
                and Path(os.path.realpath(match.group(3))).parent == models:
            path = (copy / Path(match.group(3)).name).as_posix()
            line = f"{match.group(1)}{match.group(2)}{path}{match.group(2)}{line[match.end():]}"
            pointed += 1
        lines.append(line)
    if not pointed:
        raise SharesError(f"the deck takes no library from {models}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist of the cells
# ------------------------------------------------------------------------------
TOP = "lpf_iq"


@dataclass
class Statement:
    lines: list
    name: str = ""      # instance name, lower case; empty for other statements
    model: str = ""


@dataclass
class Subcircuit:
    name: str
    header: list
    body: list
    end: list


def _statements(lines, where):
    statements = []
    for raw in lines:
        if raw.lstrip().startswith("+"):
            if not statements:
                raise SharesError(f"{where}: a continuation line opens the file")
            statements[-1].append(raw)
        else:
            statements.append([raw])
    return statements


def _code(lines):
    return " ".join(INLINE.sub("", line).strip().lstrip("+") for line in lines).strip()


def parse_cells(text, where="cells.spice"):
    """The netlist as verbatim chunks and subcircuits by lower-case name."""
    chunks, subcircuits, current = [], {}, None
    for lines in _statements(text.splitlines(), where):
        code = _code(lines).lower()
        first = code.split()[0] if code else ""
        if first == ".subckt":
            if current is not None:
                raise SharesError(f"{where}: a .subckt inside subcircuit {current.name}")
            parts = code.split()
            if len(parts) < 2:
                raise SharesError(f"{where}: a .subckt line names no subcircuit")
            name = _code(lines).split()[1]
            if name.lower() in subcircuits:
                raise SharesError(f"{where}: subcircuit {name} is defined twice")
            current = Subcircuit(name, lines, [], [])
            subcircuits[name.lower()] = current
            chunks.append(current)
        elif first == ".ends":
            if current is None:
                raise SharesError(f"{where}: .ends without .subckt")
            current.end = lines
            current = None
        elif current is None:
            chunks.append(lines)
        elif first.startswith("x"):
            parts = words(code)
            if len(parts) < 3:
                raise SharesError(f"{where}: instance {first} names no nodes or no subcircuit")
            current.body.append(Statement(lines, parts[0], parts[-1]))
        else:
            current.body.append(Statement(lines))
    if current is not None:
        raise SharesError(f"{where}: subcircuit {current.name} has no .ends")
    if TOP not in subcircuits:
        raise SharesError(f"{where} defines no {TOP}")
    return chunks, subcircuits


def _instance(subcircuits, cell, name):
    for statement in subcircuits[cell].body:
        if statement.name == name:
            return statement
    raise SharesError(f"subcircuit {subcircuits[cell].name} has no instance {name.upper()}")


def devices(subcircuits, cell, prefix=()):
    """Paths of every kit device beneath a subcircuit, with its statement."""
    for statement in subcircuits[cell].body:
        if not statement.name:
            continue
        path = prefix + (statement.name,)
        if statement.model in subcircuits:
            yield from devices(subcircuits, statement.model, path)
        else:
            yield path, statement


MM_OK = re.compile(r"\bmm_ok\s*=\s*(\S+)", re.IGNORECASE)


def switched_off(text):
    """Paths of the kit devices under lpf_iq that have mm_ok=0."""
    _, subcircuits = parse_cells(text)
    found = set()
    for path, statement in devices(subcircuits, TOP):
        match = MM_OK.search(_code(statement.lines))
        if match and match.group(1).strip("{}'") == "0":
            found.add(path)
    return found


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Selector:
    path: tuple                 # instance names from lpf_iq down to a subcircuit instance
    names: tuple = ()           # that subcircuit's own devices; none for every device beneath
    model: str = ""


@dataclass(frozen=True)
class Group:
    key: str
    label: str
    selectors: tuple


TRANSCONDUCTORS = ("xina", "xfba", "xinta", "xinb", "xfbb", "xintb")
ROLES           = {"xina": "biquad A input", "xfba": "biquad A feedback", "xinta": "biquad A integrator",
                   "xinb": "biquad B input", "xfbb": "biquad B feedback", "xintb": "biquad B integrator"}
LOADS           = ("xla1", "xla2", "xlb1", "xlb2")
ARRAYS          = ("xca1", "xca2", "xcb1", "xcb2")
CHANNEL_CELLS   = {"i": "xi", "q": "xq"}
HBT             = "npn13g2"
DEGENERATION    = ("xrep", "xren")
TAILS           = ("xmt", "xrt")
LOAD_SOURCES    = ("xmlp", "xmln", "xrlp", "xrln", "xmr", "xrr")
LOAD_FEEDBACK   = ("xms", "xmk", "xm1", "xm2", "xm3", "xm4", "xmt1", "xmt2", "xrt1", "xrt2")

# XMK, the steered share of the sense current, is in node_load2 alone; a name
# need only be found in one of a group's cells.
DAMPING         = ("xrqa", "xrqb")


def groups(channel):
    """The device groups of one channel's study, in the order of the table."""
    own = CHANNEL_CELLS[channel]
    other = next(CHANNEL_CELLS[name] for name in CHANNELS if name != channel)

    def each(cells, names=(), model=""):
        return tuple(Selector((own, cell), names, model) for cell in cells)

    pairs = [Group(f"hbt_{cell}", f"HBT pair of {cell.upper()}, {ROLES[cell]}", each((cell,), model=HBT))
             for cell in TRANSCONDUCTORS]
    return pairs + [
        Group("degeneration",     "Re halves of the six transconductors",      each(TRANSCONDUCTORS, DEGENERATION)),
        Group("tails",            "Tails of the six transconductors",          each(TRANSCONDUCTORS, TAILS)),
        Group("load_sources",     "Node loads: load sources and gate replica", each(LOADS, LOAD_SOURCES)),
        Group("load_feedback",    "Node loads: common-mode feedback",          each(LOADS, LOAD_FEEDBACK)),
        Group("damping",          "Damping resistors",                         (Selector((own,), DAMPING),)),
        Group("capacitor_arrays", "Capacitor arrays",                          each(ARRAYS)),
        Group("other_channel",    f"Other channel ({other.upper()})",          (Selector((other,)),)),
        Group("bias",             "Bias cell (XB)",                            (Selector(("xb",)),)),
    ]


def select(subcircuits, group):
    """Paths of the group's kit devices under lpf_iq."""
    chosen, named = set(), set()
    for selector in group.selectors:
        cell, prefix = TOP, ()
        for name in selector.path:
            statement = _instance(subcircuits, cell, name)
            if statement.model not in subcircuits:
                raise SharesError(f"{'.'.join(prefix + (name,)).upper()} is a kit device, not a cell")
            cell, prefix = statement.model, prefix + (name,)
        if not selector.names and not selector.model:
            found = {path for path, _ in devices(subcircuits, cell, prefix)}
        else:
            found = set()
            for statement in subcircuits[cell].body:
                if not statement.name or statement.model in subcircuits:
                    continue
                if selector.names and statement.name not in selector.names:
                    continue
                if selector.model and statement.model != selector.model:
                    continue
                found.add(prefix + (statement.name,))
                named.add(statement.name)
        if not found:
            raise SharesError(f"group {group.key}: no device under {'.'.join(selector.path).upper()}")
        chosen |= found
    missing = {name for selector in group.selectors for name in selector.names} - named
    if missing:
        raise SharesError(f"group {group.key}: no device {', '.join(sorted(missing)).upper()} in its cells")
    return chosen


def partition(subcircuits, chosen):
    """The kit devices under lpf_iq that no group holds; a device in two groups is an error."""
    seen = {}
    for key, paths in chosen.items():
        for path in paths:
            if path in seen:
                raise SharesError(f"{'.'.join(path).upper()} is in groups {seen[path]} and {key}")
            seen[path] = key
    return sorted(".".join(path).upper() for path, _ in devices(subcircuits, TOP) if path not in seen)


# ------------------------------------------------------------------------------
# Netlist with one group off
# ------------------------------------------------------------------------------
def _tokens(lines):
    return [(row, match) for row, line in enumerate(INLINE.sub("", line) for line in lines)
            for match in re.finditer(r"\S+", line) if match.group() != "+"]


def _replace(lines, row, match, name):
    lines = list(lines)
    lines[row] = lines[row][:match.start()] + name + lines[row][match.end():]
    return lines


def _rename_model(lines, model, name):
    """The instance's lines with its subcircuit name replaced."""
    last = None
    for row, match in _tokens(lines):
        word = match.group()
        if "=" in word or word[0] in "{'" or word.lower() == "params:":
            break
        last = row, match
    if last is None or last[1].group().lower() != model:
        raise SharesError(f"cannot find subcircuit {model} on {' '.join(lines)!r}")
    return _replace(lines, *last, name)


def _rename_definition(lines, cell, name):
    """The .subckt or .ends lines with the subcircuit's name replaced."""
    tokens = _tokens(lines)
    if len(tokens) < 2:
        return lines
    if tokens[1][1].group().lower() != cell:
        raise SharesError(f"cannot find subcircuit {cell} on {' '.join(lines)!r}")
    return _replace(lines, *tokens[1], name)


def _switch(lines):
    """The device's lines with mm_ok=0."""
    lines = list(lines)
    for row, line in enumerate(lines):
        if MM_OK.search(line):
            lines[row] = MM_OK.sub("mm_ok=0", line)
            return lines
    comment = INLINE.search(lines[-1])
    cut = comment.start() if comment else len(lines[-1])
    lines[-1] = lines[-1][:cut].rstrip() + " mm_ok=0" + lines[-1][cut:]
    return lines


def _variant(subcircuits, cell, selected, copies, taken, rename=True):
    """The subcircuit, or a copy of it, whose devices at the selected relative paths are off."""
    if not selected:
        return subcircuits[cell].name
    key = (cell, frozenset(selected))
    if key in copies:
        return copies[key].name

    original = subcircuits[cell]
    name = original.name
    if rename:
        number = 1
        while (name := original.name + ("_off" if number == 1 else f"_off{number}")).lower() in taken:
            number += 1
        taken.add(name.lower())

    body = []
    for statement in original.body:
        inner = {path[1:] for path in selected if path[0] == statement.name} if statement.name else set()
        if not inner:
            body.append(statement)
        elif statement.model in subcircuits:
            model = _variant(subcircuits, statement.model, inner, copies, taken)
            body.append(Statement(_rename_model(statement.lines, statement.model, model),
                                  statement.name, model.lower()))
        else:
            body.append(Statement(_switch(statement.lines), statement.name, statement.model))

    header, end = original.header, original.end
    if rename:
        header = _rename_definition(header, cell, name)
        end = _rename_definition(end, cell, name)
    copies[key] = Subcircuit(name, header, body, end)
    return name


def switch_off(text, chosen, where="cells.spice"):
    """The netlist with mm_ok=0 on the chosen devices only.

    A cell whose instances differ in what is off gets a copy of its
    subcircuit for each, beside the original, so that the other instances
    keep every device on.
    """
    chunks, subcircuits = parse_cells(text, where)
    copies, taken = {}, set(subcircuits)
    _variant(subcircuits, TOP, set(chosen), copies, taken, rename=False)
    top = copies.pop((TOP, frozenset(chosen)), subcircuits[TOP]) if chosen else subcircuits[TOP]

    by_cell = {}
    for (cell, _), copy in copies.items():
        by_cell.setdefault(cell, []).append(copy)
    # copies beside their originals
    lines = []
    for chunk in chunks:
        if not isinstance(chunk, Subcircuit):
            lines += chunk
            continue
        cell = chunk.name.lower()
        for subcircuit in [top if cell == TOP else chunk, *by_cell.get(cell, [])]:
            if subcircuit is not chunk and cell != TOP:
                lines.append("")
            lines += subcircuit.header
            for statement in subcircuit.body:
                lines += statement.lines
            lines += subcircuit.end
    result = "\n".join(lines) + "\n"

    off = switched_off(result)
    if off != set(chosen):
        raise SharesError(f"{where}: the edit switched off {len(off)} devices where {len(chosen)} were chosen")
    return result


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------
def share(total, without):
    """The part of the offset that goes with the group: (total - without) / total."""
    for name, value in (("offset", total), ("offset without the group", without)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SharesError(f"{name} is not a number: {value!r}")
    if total == 0:
        raise SharesError("the offset is zero, so it has no shares")
    return (total - without) / total


# ------------------------------------------------------------------------------
# Reruns
# ------------------------------------------------------------------------------
@dataclass
class Rerun:
    folder: Path
    deck: str
    cells: str
    spiceinit: str


def rerun(job):
    """Both channels' offsets of one ngspice run in its own folder."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(job.deck)
    (folder / "cells.spice").write_text(job.cells)
    (folder / ".spiceinit").write_text(job.spiceinit)

    # batch run
    program = shutil.which("ngspice")
    if program is None:
        raise SharesError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run([program, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    if code != 0:
        raise SharesError(f"ngspice exited with {code} in {folder}")
    return read_offsets(folder / "run.log")


def rerun_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(rerun, jobs))


@dataclass
class Study:
    sample: Sample
    channel: str
    offset_mv: float
    seed: int
    deck: str
    cells: str
    groups: list
    chosen: dict
    ungrouped: list
    rerun_mv: float = math.nan
    without_mv: dict = field(default_factory=dict)


def reproduced(sample, offsets):
    """The rerun's offsets, if both channels match signoff's sample within the tolerance.

    A rerun off by more than the tolerance has drawn another sample, and
    every share taken against it would be wrong.
    """
    for channel in CHANNELS:
        if not abs(offsets[channel] - sample.offsets[channel]) <= TOLERANCE_MV:
            raise SharesError(
                f"{sample.name}: with the rewritten models the {channel.upper()} offset is "
                f"{offsets[channel]:.6f} mV where signoff gave {sample.offsets[channel]:.6f} mV; "
                f"the draws are not aligned with signoff's")
    return offsets


def spiceinit_of(runs):
    """signoff's .spiceinit beside the spec folder that holds the runs."""
    path = Path(runs).resolve().parent.parent / "spice" / ".spiceinit"
    if not path.is_file():
        raise SharesError(f"signoff's {path} does not exist")
    return path


def prepare(sample, channel, offset, models, copy):
    folder = sample.folder
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise SharesError(f"{folder / name} does not exist")
    deck = (folder / "run.sp").read_text(errors="replace")
    cells = (folder / "cells.spice").read_text(errors="replace")
    _, subcircuits = parse_cells(cells, str(folder / "cells.spice"))
    chosen_groups = groups(channel)
    chosen = {group.key: select(subcircuits, group) for group in chosen_groups}
    return Study(sample, channel, offset, seed(deck), point_deck(deck, models, copy), cells,
                 chosen_groups, chosen, partition(subcircuits, chosen))


def _model_copy(out, spiceinit):
    """The run folder, the model copy in it, the kit's model folder and the ngspice start-up text."""
    out = Path(out)
    copy = out / "models"
    copy_models(copy)
    return out, copy, model_folder(), Path(spiceinit).read_text()


def _rerun(studies, keys, out, startup, workers):
    """Each study with every device on, then once with each group of keys(study) off."""
    jobs = [Rerun(out / study.sample.name / "all", study.deck, study.cells, startup) for study in studies]
    for study, offsets in zip(studies, rerun_all(jobs, workers)):
        study.rerun_mv = reproduced(study.sample, offsets)[study.channel]

    edits, jobs, owners = {}, [], []
    for study in studies:
        for key in keys(study):
            if (study.cells, key) not in edits:
                edits[study.cells, key] = switch_off(study.cells, study.chosen[key],
                                                     f"{study.sample.name}/cells.spice")
            jobs.append(Rerun(out / study.sample.name / key, study.deck, edits[study.cells, key], startup))
            owners.append((study, key))
    for (study, key), offsets in zip(owners, rerun_all(jobs, workers)):
        study.without_mv[key] = offsets[study.channel]
    return studies


def run(samples, out, spiceinit, workers=2):
    """The shares of every group at each corner's worst sample."""
    out, copy, models, startup = _model_copy(out, spiceinit)
    studies = [prepare(*worst(samples[corner]), models, copy) for corner in samples]
    return _rerun(studies, lambda study: [group.key for group in study.groups], out, startup, workers)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def summary(studies, runs, command):
    corners = []
    for study in studies:
        rows = []
        for group in study.groups:
            without = study.without_mv[group.key]
            rows.append({"group": group.key, "label": group.label, "devices": len(study.chosen[group.key]),
                         "offset_without_mv": without, "share": share(study.offset_mv, without)})
        corners.append({
            "corner":           study.sample.corner,
            "sample":           study.sample.number,
            "folder":           study.sample.folder.as_posix(),
            "seed":             study.seed,
            "channel":          study.channel,
            "offset_mv":        study.offset_mv,
            "rerun_offset_mv":  study.rerun_mv,
            "groups":           rows,
            "share_sum":        sum(row["share"] for row in rows),
            "ungrouped":        study.ungrouped,
        })
    return {"command": command, "runs": Path(runs).as_posix(), "corners": corners}


def _percent(value):
    text = f"{100 * value:.1f}"
    return "0.0" if text == "-0.0" else text


def table_lines(data):
    found = ", ".join(corner["corner"] for corner in data["corners"])
    lines = ["# Offset shares of the device groups at the worst mismatch samples", "",
             f"Made by `{data['command']}` from the samples in `{data['runs']}`, "
             f"which hold the corners {found}.", ""]
    for corner in data["corners"]:
        lines += [f"## {corner['corner']}", "",
                  f"The worst sample at {corner['corner']} is {corner['corner']}_sample_{corner['sample']} "
                  f"(seed {corner['seed']}), with {corner['offset_mv']:.4f} mV of offset in the "
                  f"{corner['channel'].upper()} channel; the rerun on the rewritten models gave "
                  f"{corner['rerun_offset_mv']:.4f} mV.", "",
                  "| Group | Offset without it (mV) | Share (%) |", "|---|---:|---:|"]
        for row in corner["groups"]:
            lines.append(f"| {row['label']} | {row['offset_without_mv']:.4f} | {_percent(row['share'])} |")
        lines += ["", f"The shares sum to {_percent(corner['share_sum'])} %."]
        if corner["ungrouped"]:
            lines.append(f"{len(corner['ungrouped'])} devices are in no group: {', '.join(corner['ungrouped'])}.")
        lines.append("")
    return lines


def write(data, table, json_path):
    table, json_path = Path(table), Path(json_path)
    for path in (table, json_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(table_lines(data)))
    json_path.write_text(json.dumps(data, indent=1) + "\n")
    return table, json_path


# ------------------------------------------------------------------------------
# Variance of each group over one corner's samples
# ------------------------------------------------------------------------------
VARIANCE_CHANNEL  = "i"
VARIANCE_GROUPS   = (*(f"hbt_{name}" for name in TRANSCONDUCTORS),
                     "degeneration", "load_sources", "tails", "load_feedback", "bias")
SIZER_GROUPS      = {"hbt_in_A": "hbt_xina", "hbt_fb_A": "hbt_xfba", "hbt_int_A": "hbt_xinta",
                     "hbt_in_B": "hbt_xinb", "hbt_fb_B": "hbt_xfbb", "hbt_int_B": "hbt_xintb",
                     "degeneration": "degeneration", "load_sources": "load_sources"}
AGREEMENT_PERCENT = 15.0
CHECKED_FRACTION  = 0.10


def corner_samples(samples, corner):
    """The samples of one corner, enough of them for a sigma."""
    if corner not in samples:
        found = ", ".join(sorted(samples)) or "none"
        raise SharesError(f"no sample folder at corner {corner} (corners found: {found})")
    chosen = samples[corner]
    if len(chosen) < 2:
        raise SharesError(f"corner {corner} has {len(chosen)} sample, and a sigma needs two or more")
    return chosen


def run_variance(samples, out, spiceinit, workers=2):
    """Each sample's I offset with every device on and with each group off."""
    out, copy, models, startup = _model_copy(out, spiceinit)
    studies = [prepare(sample, VARIANCE_CHANNEL, sample.offsets[VARIANCE_CHANNEL], models, copy)
               for sample in samples]
    seeds = [study.seed for study in studies]
    repeated = sorted({number for number in seeds if seeds.count(number) > 1})
    if repeated:
        raise SharesError(f"samples share the seeds {', '.join(map(str, repeated))}, so they repeat one draw")
    return _rerun(studies, lambda study: VARIANCE_GROUPS, out, startup, workers)


def variance_data(studies, corner, runs, out, command):
    rows = [{"sample":          study.sample.number,
             "folder":          study.sample.folder.as_posix(),
             "seed":            study.seed,
             "offset_mv":       study.offset_mv,
             "rerun_offset_mv": study.rerun_mv,
             "without_mv":      {key: study.without_mv[key] for key in VARIANCE_GROUPS}}
            for study in studies]
    return {"command": command, "runs": Path(runs).as_posix(), "reruns": Path(out).as_posix(),
            "corner": corner, "channel": VARIANCE_CHANNEL, "samples": rows}


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SharesError(f"{where} is not a number: {value!r}")
    return float(value)


def spread(data):
    """Sigma of the offset and of each group's part of it over the samples, mV.

    A group's part in a sample is the rerun offset with every device on less
    the offset with the group off. The sigmas are sample standard deviations,
    so the offset's own mean, which holds the block's systematic offset, is
    left out of its sigma.
    """
    rows = data.get("samples") if isinstance(data, dict) else None
    if not isinstance(rows, list) or len(rows) < 2:
        raise SharesError("the variance data hold fewer than two samples")
    offsets, parts, remainders = [], {key: [] for key in VARIANCE_GROUPS}, []
    for index, row in enumerate(rows, 1):
        where = f"sample {row.get('sample', index)}" if isinstance(row, dict) else f"row {index}"
        if not isinstance(row, dict) or not isinstance(row.get("without_mv"), dict):
            raise SharesError(f"{where} has no offsets with the groups off")
        offset = _number(f"{where}: offset_mv", row.get("offset_mv"))
        rerun = _number(f"{where}: rerun_offset_mv", row.get("rerun_offset_mv"))
        if not abs(rerun - offset) <= TOLERANCE_MV:
            raise SharesError(f"{where}: the rerun with every device on gave {rerun:.6f} mV where signoff "
                              f"gave {offset:.6f} mV, more than {1000 * TOLERANCE_MV:g} uV apart")
        missing = [key for key in VARIANCE_GROUPS if key not in row["without_mv"]]
        if missing:
            raise SharesError(f"{where} has no rerun without {', '.join(missing)}")
        sample_parts = {key: rerun - _number(f"{where}: {key}", row["without_mv"][key]) for key in VARIANCE_GROUPS}
        for key, part in sample_parts.items():
            parts[key].append(part)
        offsets.append(offset)
        remainders.append(rerun - sum(sample_parts.values()))

    groups = {key: {"mean_mv": statistics.fmean(values), "sigma_mv": statistics.stdev(values)}
              for key, values in parts.items()}
    total = statistics.stdev(offsets)
    if total == 0:
        raise SharesError("every sample has the same offset, so the offset has no sigma")
    summed = sum(group["sigma_mv"] ** 2 for group in groups.values())
    return {"samples":            len(rows),
            "offset_mean_mv":     statistics.fmean(offsets),
            "offset_sigma_mv":    total,
            "groups":             groups,
            "variance_sum_mv2":   summed,
            "variance_total_mv2": total**2,
            "variance_residual":  1 - summed / total**2,
            "remainder_sigma_mv": statistics.stdev(remainders)}


# ------------------------------------------------------------------------------
# Sizer's prediction
# ------------------------------------------------------------------------------
MICRONS = {name: re.compile(rf"\b{name}\s*=\s*({NUMBER})u\b", re.IGNORECASE) for name in ("w", "l")}


def sample_netlist(folders):
    """The cells.spice that every sample folder holds; samples of two netlists are an error."""
    texts = set()
    for folder in map(Path, folders):
        path = folder / "cells.spice"
        if not path.is_file():
            raise SharesError(f"{path} does not exist")
        texts.add(path.read_text(errors="replace"))
    if len(texts) != 1:
        raise SharesError(f"the samples hold {len(texts)} different netlists, so they are not of one design")
    return texts.pop()


def _microns(statement, name):
    match = MICRONS[name].search(_code(statement.lines))
    return float(match.group(1)) if match else None


def design_mismatches(cells_text, design_table):
    """Where the samples' gm cells differ from the design file's sizes."""
    _, subcircuits = parse_cells(cells_text)
    found = []
    for name, sizes in design_table.cells.items():
        if name not in subcircuits:
            found.append(f"the samples hold no subcircuit {name}")
            continue
        body = {statement.name: statement for statement in subcircuits[name].body if statement.name}
        pairs = sum(statement.model == HBT for statement in body.values()) / 2
        drawn = {"n": (pairs, sizes.n, "")}
        for device, width, length in (("xrep", "re_w_um", "re_l_um"), ("xmt", "tail_w_um", "tail_l_um")):
            if device not in body:
                found.append(f"{name} of the samples has no {device.upper()}")
                continue
            drawn[f"{device.upper()} w"] = (_microns(body[device], "w"), getattr(sizes, width), " um")
            drawn[f"{device.upper()} l"] = (_microns(body[device], "l"), getattr(sizes, length), " um")
        for what, (sample, sized, unit) in drawn.items():
            if sample is None or not math.isclose(sample, sized, rel_tol=1e-4):
                text = "unreadable" if sample is None else f"{sample:g}{unit}"
                found.append(f"{name} {what} is {text} in the samples and {sized:g}{unit} in the design file")
    return found


def check_design(cells_text, design_path):
    """The design file, if the samples were run on its sizes."""
    design_table = design.load(design_path)
    found = design_mismatches(cells_text, design_table)
    if found:
        raise SharesError(f"the samples were run on another design than {design_path}: {', '.join(found)}")
    return design_table


def sizer_groups(corner, design_path="design/lpf.json"):
    """The sizer's offset sigma of each group at the design file's point, V."""
    if not problem.CELLS.is_file():
        raise SharesError(f"the sizer's prediction needs {problem.CELLS}, which does not exist")
    x, damping_cell = sizing.point(design.load(design_path))
    # A cells file written for another revision of the sizer lacks some of
    # its entries, so a missing key is reported as a failed prediction.
    try:
        _, _, _, states = problem.evaluate(x, processes(), damping_cell)
    except KeyError as error:
        raise SharesError(f"the sizer found no entry {error} in its inputs ({problem.CELLS} or the design file)") \
            from None
    if corner not in states:
        raise SharesError(f"the sizer has no corner {corner}")
    return problem.offset_groups(states[corner])


def sizer_sigmas(groups):
    """The sizer's sigmas by the study's group keys, mV."""
    if not isinstance(groups, dict):
        raise SharesError(f"the sizer's groups are not a table: {groups!r}")
    unknown = sorted(set(groups) - set(SIZER_GROUPS))
    if unknown:
        raise SharesError(f"the sizer gives groups the study does not know: {', '.join(map(str, unknown))}")
    missing = [name for name in SIZER_GROUPS if name not in groups]
    if missing:
        raise SharesError(f"the sizer gives no {', '.join(missing)}")
    result = {}
    for name, key in SIZER_GROUPS.items():
        values = list(getattr(groups[name], "flat", [groups[name]]))
        if len(values) != 1:
            raise SharesError(f"the sizer's {name} holds {len(values)} values, not one")
        volts = _number(f"the sizer's {name}", values[0].item() if hasattr(values[0], "item") else values[0])
        if volts < 0:
            raise SharesError(f"the sizer's {name} is negative: {volts!r}")
        result[key] = 1000 * volts
    return result


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def _agree(name, measured, expected):
    if expected == 0:
        return Check(name, measured, expected, f"within {AGREEMENT_PERCENT:g} %", False)
    return within(name, measured, expected, AGREEMENT_PERCENT)


def compare(measured, sizer):
    """Rows of the table and the checks; sizer is None where it gave no prediction."""
    total = measured["offset_sigma_mv"]
    rows, checks = [], []
    for key in VARIANCE_GROUPS:
        if key not in measured["groups"]:
            raise SharesError(f"the measured data give no {key}")
        sigma = measured["groups"][key]["sigma_mv"]
        predicted = sizer.get(key) if sizer is not None else None
        row = {"group": key, "sigma_mv": sigma, "sizer_mv": predicted, "checked": sigma >= CHECKED_FRACTION * total}
        if not row["checked"]:
            row["verdict"] = "not checked"
        elif predicted is None:
            reason = "no sizer prediction" if sizer is None else "no sizer term"
            checks.append(Check(f"{key} sigma against the sizer's", sigma, math.nan, reason, False))
            row["verdict"] = "MISS"
        else:
            checks.append(_agree(f"{key} sigma against the sizer's", sigma, predicted))
            row["verdict"] = "pass" if checks[-1].passed else "MISS"
        rows.append(row)

    root = math.sqrt(sum(value**2 for value in sizer.values())) if sizer is not None else None
    if root is None:
        checks.append(Check("offset sigma against the sizer's root sum", total, math.nan,
                            "no sizer prediction", False))
    else:
        checks.append(_agree("offset sigma against the sizer's root sum", total, root))
    return rows, checks, root


# ------------------------------------------------------------------------------
# Variance report
# ------------------------------------------------------------------------------
def _millivolts(value):
    return "–" if value is None else f"{value:.4f}"


def _ratio(measured, predicted):
    return "–" if not predicted else f"{measured / predicted:.3f}"


def variance_lines(data):
    measured, rows, sizer = data["measured"], data["rows"], data["sizer"]
    labels = {group.key: group.label for group in groups(data["channel"])}
    corner, count = data["corner"], measured["samples"]
    error = 1 / math.sqrt(2 * (count - 1))
    chance = 2 * statistics.NormalDist().cdf(-AGREEMENT_PERCENT / 100 / error)
    generator = data.get("generator", data["command"])
    lines = [f"# Offset variance of the device groups of {TOP} at {corner}", "",
             f"Made by `{generator}` from the {count} samples at {corner} in `{data['runs']}`, "
             f"rerun in `{data['reruns']}`"
             + ("." if generator == data["command"] else f" by `{data['command']}`."), "",
             "## 1. Offset terms", "",
             f"Every sample was rerun on a copy of the kit's models whose mismatch calls always draw, once "
             f"with every device on and once with the mismatch of each device group off. A group's part of a sample's {data['channel'].upper()} offset is the difference "
             f"of the two offsets, and its sigma is the sample standard deviation over the {count} samples. "
             f"A group is checked where its sigma is at least {100 * CHECKED_FRACTION:g} % of the offset sigma, "
             f"and must then be within {AGREEMENT_PERCENT:g} % of the sizer's. The root sum of the sizer's "
             f"sigmas must be within {AGREEMENT_PERCENT:g} % of the offset sigma.", "",
             f"With {count} samples a measured sigma has a standard error of about {100 * error:.1f} %, so "
             f"a correct sizer term still misses the {AGREEMENT_PERCENT:g} % limit with a probability of "
             f"about {100 * chance:.0f} %.", ""]
    if sizer["sigmas_mv"] is None:
        lines += [f"The sizer gave no prediction ({sizer['error']}), so every check fails.", ""]
    lines += ["The sigma of each group and the totals are given in the table below.", "",
              "| Group | Measured sigma (mV) | Sizer's sigma (mV) | Ratio | Verdict |",
              "|---|---:|---:|---:|---|"]
    for row in rows:
        lines.append(f"| {labels[row['group']]} | {_millivolts(row['sigma_mv'])} | {_millivolts(row['sizer_mv'])} "
                     f"| {_ratio(row['sigma_mv'], row['sizer_mv'])} | {row['verdict']} |")
    offset = data["checks"][-1]
    summed, root = math.sqrt(measured["variance_sum_mv2"]), sizer["root_sum_mv"]
    lines += [f"| Root sum of the groups | {_millivolts(summed)} | {_millivolts(root)} "
              f"| {_ratio(summed, root)} | |",
              f"| Offset | {_millivolts(measured['offset_sigma_mv'])} | {_millivolts(root)} "
              f"| {_ratio(measured['offset_sigma_mv'], root)} | {'pass' if offset['passed'] else 'MISS'} |", ""]

    passed = sum(check["passed"] for check in data["checks"])
    lines += ["## 2. Residual", "",
              f"The group variances sum to {measured['variance_sum_mv2']:.4f} mV², against "
              f"{measured['variance_total_mv2']:.4f} mV² of the offset, which leaves "
              f"{_percent(measured['variance_residual'])} % of the offset variance to cross terms and to the "
              f"devices outside the study (the damping resistors, the capacitor arrays and "
              f"the other channel). The remainder of each sample, its offset less the sum "
              f"of its group parts, has a sigma of {measured['remainder_sigma_mv']:.4f} mV.", "",
              f"{passed} of {len(data['checks'])} checks pass.", ""]
    return lines


def _check_table(check):
    row = asdict(check)
    return {name: None if isinstance(value, float) and not math.isfinite(value) else value
            for name, value in row.items()}


def variance_report(data, sizer, error=None):
    """The measured data with their statistics, the sizer's sigmas and the checks."""
    measured = spread(data)
    rows, checks, root = compare(measured, sizer)
    return {**data, "measured": measured, "sizer": {"sigmas_mv": sizer, "root_sum_mv": root, "error": error},
            "rows": rows, "checks": [_check_table(check) for check in checks]}


def write_variance(report, table, json_path):
    table, json_path = Path(table), Path(json_path)
    for path in (table, json_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(variance_lines(report)))
    json_path.write_text(json.dumps(report, indent=1) + "\n")
    return table, json_path


def read_variance(path):
    """The measured side of an earlier variance study."""
    path = Path(path)
    if not path.is_file():
        raise SharesError(f"variance data {path} do not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SharesError(f"variance data {path} are not valid JSON: {error}") from None
    keys = ("command", "runs", "reruns", "corner", "channel", "samples")
    if not isinstance(data, dict) or any(key not in data for key in keys):
        raise SharesError(f"variance data {path} lack one of {', '.join(keys)}")
    if data["channel"] != VARIANCE_CHANNEL:
        raise SharesError(f"variance data {path} are of channel {data['channel']!r}, not {VARIANCE_CHANNEL!r}")
    return {key: data[key] for key in (*keys, "wall_s") if key in data}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def variance_arguments(parser):
    parser.add_argument("--corner", required=True, help="corner whose samples are rerun")
    parser.add_argument("--runs", default="build/signoff/lpf/spec/mc", help="folder of signoff's mc samples")
    parser.add_argument("--out", default="build/shares/variance", help="folder of the reruns and the model copy")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--measured", default=None,
                        help="variance JSON of an earlier study, compared again without reruns")
    parser.add_argument("--table", default="build/shares/variance.md")
    parser.add_argument("--json", default="build/shares/variance.json")
    return parser


def variance(args, generator="coast-sizer"):
    start = time.perf_counter()
    command = f"{generator} {shlex.join(args.argv)}"
    if args.measured:
        data = read_variance(args.measured)
        if data["corner"] != args.corner:
            raise SharesError(f"{args.measured} holds corner {data['corner']}, not {args.corner}")
    else:
        samples = corner_samples(find_samples(args.runs), args.corner)
        print(f"{args.corner}: {len(samples)} samples in {args.runs}, "
              f"{len(samples) * (1 + len(VARIANCE_GROUPS))} ngspice runs on {args.jobs} workers")
        studies = run_variance(samples, args.out, spiceinit_of(args.runs), workers=args.jobs)
        data = variance_data(studies, args.corner, args.runs, args.out, command)
        data["wall_s"] = round(time.perf_counter() - start, 1)

        # measured side first, so that the reruns survive a failing sizer
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(data, indent=1) + "\n")

    try:
        check_design(sample_netlist(row["folder"] for row in data["samples"]), args.design)
        sizer, error = sizer_sigmas(sizer_groups(args.corner, args.design)), None
    except (SharesError, DesignError, problem.SizingError, readback.ReadbackError) as failure:
        sizer, error = None, str(failure)
        print(f"no sizer prediction: {error}")
    report = {**variance_report(data, sizer, error), "generator": command}
    table, json_path = write_variance(report, args.table, args.json)

    measured = report["measured"]
    print(f"offset sigma {measured['offset_sigma_mv']:.4f} mV, root sum of the groups "
          f"{math.sqrt(measured['variance_sum_mv2']):.4f} mV, residual "
          f"{_percent(measured['variance_residual'])} % of the variance")
    for check in report["checks"]:
        expected = "none" if check["expected"] is None else f"{check['expected']:.4f} mV"
        print(f"{'pass' if check['passed'] else 'MISS'}  {check['name']}: {check['measured']:.4f} mV "
              f"(sizer {expected}, {check['limit']})")
    if "wall_s" in data:
        print(f"reruns took {data['wall_s']:.0f} s")
    print(f"wrote {table} and {json_path}")
    return 0 if all(check["passed"] for check in report["checks"]) else 1


def main(argv=None):
    parser = variance_arguments(argparse.ArgumentParser(prog="python -m coast_sizer.cells.lpf_shares"))
    parser.add_argument("--design", default="design/lpf.json")
    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return variance(args, parser.prog)
    except SharesError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
