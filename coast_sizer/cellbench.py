# ==============================================================================
# cellbench.py  gm_cell benches against the cell model
# ==============================================================================
import json
import math
import statistics
from dataclasses import asdict, dataclass
from pathlib import Path

from coast_sizer import spice

BENCHES = Path("benches")
SEEDS = range(1, 51)

# ------------------------------------------------------------------------------
# Agreement limits
# ------------------------------------------------------------------------------
G_PERCENT      = 10.0
OFFSET_PERCENT = 25.0
NOISE_PERCENT  = 20.0
VCE_MAX_V      = 1.5
TAIL_SHARE_MAX = 0.01

DC_FIGURES = ("g_us", "it_ua", "vce_max_a", "vce_max_b", "vce_op_a", "vce_op_b", "vmid",
              "iout_m150", "iout_m100", "iout_m50", "iout_p50", "iout_p100", "iout_p150")
NOISE_FIGURES = ("vn_nv",)


class BenchError(Exception):
    pass


@dataclass
class Check:
    name: str
    measured: float
    expected: float
    limit: str
    passed: bool


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def _finite(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name}: no usable value ({value!r})")
    return float(value)


def within(name, measured, expected, percent):
    measured = _finite(name, measured)
    expected = _finite(name + " (expected)", expected)
    if expected == 0:
        raise BenchError(f"{name}: expected value is zero")
    error = abs(measured - expected) / abs(expected) * 100
    return Check(name, measured, expected, f"within {percent:g} %", error <= percent)


def below(name, measured, limit):
    measured = _finite(name, measured)
    return Check(name, measured, limit, f"below {limit:g}", measured < limit)


def highest(values):
    """The key and value of the greatest entry."""
    if not values:
        raise BenchError("no values to pick the highest from")
    key = max(values, key=lambda name: _finite(name, values[name]))
    return key, values[key]


def sigma(samples):
    samples = [_finite("sample", value) for value in samples]
    if len(samples) < 2:
        raise BenchError(f"a sigma needs two samples or more, got {len(samples)}")
    return statistics.stdev(samples)


# ------------------------------------------------------------------------------
# Tail noise
# ------------------------------------------------------------------------------
NOISE_TOTAL = "onoise_spectrum"
INNER = {"sg13_hv_nmos": "nsg13_hv_nmos", "rppd": "nr1"}


def _cell_lines(netlist, name="gm_cell"):
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"{netlist} holds no complete subcircuit {name}")


def tail_devices(netlist, name="gm_cell"):
    """Instances of the tail transistors and their degeneration resistors."""
    instances = []
    for line in _cell_lines(netlist, name):
        words = [word for word in line.lower().split() if "=" not in word]
        if words[0].startswith("x") and len(words) >= 3:
            # resistance extraction splits a net into NET__* pieces
            nodes = [node.split("__")[0] for node in words[1:-1]]
            instances.append((words[0], words[-1], nodes))

    tails = [(name, model) for name, model, nodes in instances
             if model == "sg13_hv_nmos" and len(nodes) == 4 and nodes[1] == "vbn"]
    if not tails:
        raise BenchError(f"{netlist}: no sg13_hv_nmos with its gate on VBN")
    tail_nodes = {node for name, model, nodes in instances if (name, model) in tails
                  for node in (nodes[0], nodes[2])}
    resistors = [(name, model) for name, model, nodes in instances
                 if model == "rppd" and "vss" in nodes[:2] and set(nodes[:2]) & tail_nodes]
    return tails + resistors


def tail_share(folder, devices):
    """Share of the tail devices in the output noise power, from 'print all'."""
    vectors = spice.parse_vectors(spice.log_text(folder), "onoise")
    if NOISE_TOTAL not in vectors:
        raise BenchError(f"{folder}: the noise run printed no {NOISE_TOTAL}")
    total = _finite(NOISE_TOTAL, vectors[NOISE_TOTAL]) ** 2
    if total <= 0:
        raise BenchError(f"{folder}: the output noise is zero")
    power = 0.0
    for name, model in devices:
        vector = f"onoise_n.xdut.{name}.{INNER[model]}"
        if vector not in vectors:
            raise BenchError(f"{folder}: no noise contribution {vector} was printed")
        power += _finite(vector, vectors[vector]) ** 2
    return power / total


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def bench_params(design, vcm_in=None, name="gm_cell"):
    sizes = design.cell(name)
    return {
        "it":        f"{sizes.it_ua:g}u",
        "vcmi":      f"{design.vcm_in_v if vcm_in is None else vcm_in:g}",
        "vcmo":      f"{design.vcm_out_v:g}",
        "tail_w":    f"{sizes.tail_w_um:g}u",
        "tail_l":    f"{sizes.tail_l_um:g}u",
        "tail_ng":   f"{sizes.tail_ng}",
        "tail_rs_w": f"{sizes.tail_rs_w_um:g}u",
        "tail_rs_l": f"{sizes.tail_rs_l_um:g}u",
    }


def _deck(deck, name="gm_cell"):
    path = BENCHES / deck
    if not path.is_file():
        raise BenchError(f"bench {path} does not exist")
    return path.read_text().replace("%DUT%", name)


def corner_jobs(design, netlist, corner, folder, vcm_in=None, name="gm_cell"):
    params = bench_params(design, vcm_in, name)
    header = spice.header_lines(corner, netlist, params)
    return [
        spice.Run(Path(folder) / corner.name / "dc", _deck("gm_cell_dc.sp", name), header, DC_FIGURES),
        spice.Run(Path(folder) / corner.name / "noise", _deck("gm_cell_noise.sp", name), header, NOISE_FIGURES),
    ]


def mismatch_jobs(design, netlist, corner, folder, seeds=SEEDS, name="gm_cell"):
    params = bench_params(design, name=name)
    body = _deck("gm_cell_mc.sp", name)
    return [
        spice.Run(Path(folder) / f"{corner.name}_mc" / f"seed{seed}", body,
                  spice.header_lines(corner, netlist, params, mismatch=True, seed=seed), ("offset_mv",))
        for seed in seeds
    ]


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------
def predict(design, temp_c, name="gm_cell"):
    # Import the cell equations here and not at the top. models.mismatch
    # loads this module for its checks and must stay clear of the filter
    # package, which imports models in turn.
    from coast_sizer.filter import cell

    sizes = design.cell(name)
    re_half = cell.rppd_ohm(sizes.re_w_um, sizes.re_l_um)
    it = sizes.it_ua * 1e-6
    return {
        "g_us":      cell.transconductance(2 * re_half, it, temp_c) * 1e6,
        "offset_mv": cell.offset_sigma(sizes.n, it, re_half, sizes.re_w_um, sizes.re_l_um, temp_c) * 1e3,
        "vn_nv":     cell.noise_density(2 * re_half, it, temp_c) * 1e9,
    }


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def characterise(design, netlist, corners, folder, workers=2, mismatch_corners=("tt",),
                 seeds=SEEDS, vcm_in=None, name="gm_cell"):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    devices = tail_devices(netlist, name)

    jobs = []
    for corner in corners.values():
        jobs += corner_jobs(design, netlist, corner, folder, vcm_in, name)
    for corner_name in mismatch_corners:
        jobs += mismatch_jobs(design, netlist, corners[corner_name], folder, seeds, name)
    results = iter(spice.run_all(jobs, workers))

    figures, checks = {}, []
    for corner in corners.values():
        printed = {**next(results), **next(results)}
        figures[corner.name] = {key: printed[key] for key in DC_FIGURES + NOISE_FIGURES}
        figures[corner.name]["tail_share"] = tail_share(Path(folder) / corner.name / "noise", devices)
    for corner_name in mismatch_corners:
        offsets = [next(results)["offset_mv"] for _ in seeds]
        figures[corner_name]["offset_sigma_mv"] = sigma(offsets)
        figures[corner_name]["offset_mean_mv"] = statistics.fmean(offsets)
        figures[corner_name]["offset_samples"] = len(offsets)

    for corner in corners.values():
        values = figures[corner.name]
        expected = predict(design, corner.temp, name)
        values.update({f"predicted_{key}": value for key, value in expected.items()})
        side, vce = highest({"A": values["vce_max_a"], "B": values["vce_max_b"]})
        values["vce_max_v"], values["vce_max_side"] = vce, side
        checks.append(below(f"{corner.name} highest VCE (side {side})", vce, VCE_MAX_V))
        checks.append(below(f"{corner.name} tail share of output noise", values["tail_share"], TAIL_SHARE_MAX))
        if corner.name == "tt":
            checks.append(within("tt G against 1/(Re + 2 VT/It)", values["g_us"], expected["g_us"], G_PERCENT))
            checks.append(within("tt noise at 100 kHz against 4kT(Re + VT/It)", values["vn_nv"],
                                 expected["vn_nv"], NOISE_PERCENT))
        if "offset_sigma_mv" in values:
            checks.append(within(f"{corner.name} offset sigma against the kit's mismatch model",
                                 values["offset_sigma_mv"], expected["offset_mv"], OFFSET_PERCENT))
    return figures, checks


def write_report(path, title, figures, checks, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}", "", f"Made by `{command}`.", "",
             "| Check | Measured | Expected | Limit | Result |", "|---|---|---|---|---|"]
    for check in checks:
        result = "pass" if check.passed else "MISS"
        lines.append(f"| {check.name} | {check.measured:.4g} | {check.expected:.4g} | {check.limit} | {result} |")
    lines += ["", "| Corner | Figure | Value |", "|---|---|---|"]
    for corner, values in figures.items():
        for key, value in values.items():
            text = f"{value:.5g}" if isinstance(value, float) else str(value)
            lines.append(f"| {corner} | {key} | {text} |")
    path.write_text("\n".join(lines) + "\n")
    path.with_suffix(".json").write_text(json.dumps(
        {"command": command, "figures": figures, "checks": [asdict(check) for check in checks]}, indent=1))
    return path
