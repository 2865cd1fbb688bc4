# ==============================================================================
# spice.py  batch ngspice runs through spicelib
# ==============================================================================
import math
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from coast_sizer import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*\bfailed\b|.*timestep too small)", re.IGNORECASE)


class SimulationError(Exception):
    pass


@dataclass
class Run:
    """One ngspice run: a deck body, its header lines and the figures it must print."""
    folder: Path
    body: str
    header: list = field(default_factory=list)
    expect: tuple = ()


def compose(body, header):
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError("a deck must start with a title line beginning with '*'")
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def header_lines(corner, netlist=None, params=None, mismatch=False, seed=None):
    lines = ["* corner and models"]
    lines += [f".lib {name} {section}" for name, section in corner.libraries(mismatch)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    if seed is not None:
        lines.append(f".options seed={int(seed)}")
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve().as_posix()}")
    return lines


def _values(text, pattern):
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def parse_figures(text):
    return _values(text, FIGURE)


def parse_vectors(text, prefix):
    """Values printed by 'print all' whose names start with prefix."""
    return _values(text, re.compile(rf"^({re.escape(prefix)}\S*)\s*=\s*({NUMBER})\s*$"))


def log_text(folder):
    log = Path(folder).resolve() / "run.log"
    if not log.is_file():
        raise SimulationError(f"{folder} holds no ngspice log")
    return log.read_text(errors="replace")


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.match(line)]


def _prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def run(job):
    """Runs one deck in its own folder and returns its figures."""
    folder = Path(job.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    _prepare(folder)
    deck = folder / "run.sp"
    deck.write_text(compose(job.body, job.header))

    if not NGspiceSimulator.is_available():
        raise SimulationError("ngspice is not on PATH")
    environment = {"PDK_ROOT": str(kit.pdk_root()), "PDK": kit.PDK, "OMP_NUM_THREADS": "1"}
    saved = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        # Compatibility mode cleared: with spicelib's default the kit's
        # '.lib FILE SECTION' lines are read as includes and fail.
        NGspiceSimulator.set_compatibility_mode("")
        code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    console = deck.with_suffix(".exe.log")
    text += console.read_text(errors="replace") if console.exists() else ""
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}: {_tail(text)}")
    problems = failures(text)
    if problems:
        raise SimulationError(f"ngspice reported a failure in {folder}: {problems[0]}")
    figures = parse_figures(text)
    missing = [name for name in job.expect if name not in figures]
    if missing:
        raise SimulationError(f"{folder}: no figure {', '.join(missing)} was printed: {_tail(text)}")
    return figures


def _tail(text, lines=6):
    return " | ".join(text.strip().splitlines()[-lines:])


def run_all(jobs, workers=2):
    """Runs independent decks in a process pool, one thread each."""
    jobs = list(jobs)
    if workers <= 1 or len(jobs) <= 1:
        return [run(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


def read_table(path, names):
    """Columns of a wrdata table written with vector names, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"table {path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"table {path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SimulationError(f"table {path} holds {header[1:]} where {list(names)} were written")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"table {path}, line {number}: not a number: {line.strip()!r}") from None
        if len(values) != len(names) + 1:
            raise SimulationError(f"table {path}, line {number}: garbled row {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"table {path}, line {number}: a value is not finite: {line.strip()!r}")
        rows.append(values)
    return np.array(rows)
