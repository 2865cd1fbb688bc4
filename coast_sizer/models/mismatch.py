# ==============================================================================
# mismatch.py  device pairs against the kit mismatch terms
# ==============================================================================
import math
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from coast_sizer import cellbench, kit, spice
from coast_sizer.models import kitlib

SAMPLES = 50
PERCENT = 25.0
CORNER  = "tt"
SIDES   = ("a", "b")

BANNER = "* " + "=" * 78
RULE   = "* " + "-" * 78


class MismatchError(cellbench.BenchError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    device: str
    size: str
    bias: str
    supplies: tuple
    sample: tuple       # lines of one instance, on node {node}
    reading: str        # the figure of one instance
    reference: tuple
    nominal: dict       # figures of the reference instance
    spread: Callable    # sigma over the pairs, from both sides' figures
    predict: Callable   # pair sigma from the nominal figures


@dataclass(frozen=True)
class Pair:
    device: str
    size: str
    bias: str
    seed: int
    samples: int
    measured: float
    predicted: float
    check: cellbench.Check
    nominal: dict = field(default_factory=dict)
    values: tuple = ()


# ------------------------------------------------------------------------------
# Spreads
# ------------------------------------------------------------------------------
def relative_spread(first, second):
    """Sigma of (a - b) / mean(a, b) over the pairs."""
    differences = []
    for a, b in zip(first, second, strict=True):
        if not a + b:
            raise MismatchError(f"a pair sums to zero: {a!r}, {b!r}")
        differences.append(2 * (a - b) / (a + b))
    return cellbench.sigma(differences), differences


def log_spread(first, second):
    """Sigma of ln(a / b) over the pairs."""
    ratios = []
    for a, b in zip(first, second, strict=True):
        if not (a > 0 and b > 0):
            raise MismatchError(f"a pair holds a value that is not positive: {a!r}, {b!r}")
        ratios.append(math.log(a / b))
    return cellbench.sigma(ratios), ratios


# ------------------------------------------------------------------------------
# Predictions from the kit terms
# ------------------------------------------------------------------------------
def mos_pair_sigma(terms, w_um, l_um, gm_over_id):
    """Sigma of the drain current difference of a pair, relative to ID."""
    threshold = gm_over_id * terms.vt_sigma_v(w_um, l_um)
    beta = terms.beta_sigma(w_um, l_um)
    single = math.hypot(threshold, beta, terms.dw_um / w_um, terms.dl_um / l_um)
    return math.sqrt(2) * single


def rppd_pair_sigma(w_um, l_um):
    return math.sqrt(2) * kitlib.rppd_mismatch().sigma(w_um, l_um)


def hbt_pair_sigma(device="npn13G2"):
    return math.sqrt(2) * kitlib.hbt_area_sigma(device)


def _gm_over_id(figures):
    ids = abs(figures["ids"])
    if not ids > 0:
        raise MismatchError(f"the reference instance carries no current: {figures['ids']!r}")
    return figures["gm"] / ids


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def _mos(device, w_um, l_um, supplies, sense, gate, bias):
    size = f"w={w_um:g}u l={l_um:g}u"
    terms = kitlib.mos_mismatch(device)
    probe = f"@n.xr.n{device}"
    return Bench(
        name=device, device=device, size=size, bias=bias, supplies=supplies,
        sample=(sense, f"X{{node}} {{node}} {gate} {device} {size}"),
        reading="i(v{node})",
        reference=(sense.format(node="r"), f"Xr r {gate} {device} {size} mm_ok=0"),
        nominal={"gm": f"{probe}[gm]", "ids": f"{probe}[ids]", "vth": f"{probe}[vth]"},
        spread=relative_spread,
        predict=lambda figures: mos_pair_sigma(terms, w_um, l_um, _gm_over_id(figures)),
    )


def _nmos(w_um, l_um, vgs, vds):
    return _mos("sg13_hv_nmos", w_um, l_um, supplies=(f"VG g 0 {vgs:g}", f"VD d 0 {vds:g}"),
                sense="V{node} d {node} 0", gate="g 0 0", bias=f"VGS {vgs:g} V, VDS {vds:g} V")


def _pmos(w_um, l_um, vsg, vsd):
    return _mos("sg13_hv_pmos", w_um, l_um, supplies=(f"VS s 0 {vsd:g}", f"VG g 0 {vsd - vsg:g}"),
                sense="V{node} {node} 0 0", gate="g s s", bias=f"VSG {vsg:g} V, VSD {vsd:g} V")


def _rppd(w_um, l_um, current_ua):
    size = f"w={w_um:g}u l={l_um:g}u"
    return Bench(
        name="rppd", device="rppd", size=size, bias=f"{current_ua:g} uA", supplies=(),
        sample=(f"I{{node}} 0 {{node}} {current_ua:g}u", f"X{{node}} {{node}} 0 0 rppd {size}"),
        reading="v({node})", reference=(), nominal={},
        spread=relative_spread,
        predict=lambda figures: rppd_pair_sigma(w_um, l_um),
    )


def _npn(nx, vbe, vce):
    size = f"Nx={nx}"
    return Bench(
        name="npn13G2", device="npn13G2", size=size, bias=f"VBE {vbe:g} V, VCE {vce:g} V",
        supplies=(f"VB b 0 {vbe:g}", f"VC c 0 {vce:g}"),
        sample=("V{node} c {node} 0", f"X{{node}} {{node}} b 0 0 npn13G2 {size}"),
        reading="i(v{node})",
        reference=("Vr c r 0", f"Xr r b 0 0 npn13G2 {size} mm_ok=0"),
        nominal={"ic": "i(vr)"},
        spread=log_spread,
        predict=lambda figures: hbt_pair_sigma(),
    )


def benches():
    # Nominal VT is 0.59 V for the nmos and 0.69 V for the pmos at these
    # sizes, so both run about 0.3 V above threshold. 0.727 V of VBE gives
    # about 10 uA of collector current at 27 C.
    return [
        _nmos(10, 2, vgs=0.9, vds=1.2),
        _pmos(20, 5, vsg=1.0, vsd=1.2),
        _rppd(2, 40, current_ua=100),
        _npn(1, vbe=0.727, vce=0.8),
    ]


def sample_names(samples=SAMPLES):
    return {side: [f"{side}_{index}" for index in range(1, samples + 1)] for side in SIDES}


def deck(bench, samples=SAMPLES):
    names = sample_names(samples)
    lines = [f"* run.sp  {bench.device} mismatch pairs", BANNER,
             f"* The runner adds the {CORNER} mismatch models, .temp and the seed.", ""]
    if bench.supplies:
        lines += [RULE, "* Bias", RULE, *bench.supplies, ""]

    # The kit draws per instance, so every pair in this deck is its own sample.
    lines += [RULE, f"* {samples} pairs", RULE]
    for index in range(1, samples + 1):
        for side in SIDES:
            lines += [line.format(node=f"{side}{index}") for line in bench.sample]
    lines.append("")
    if bench.reference:
        lines += [RULE, "* Nominal reference", RULE, *bench.reference, ""]

    figures = {name: bench.reading.format(node=name.replace("_", ""))
               for side in SIDES for name in names[side]}
    figures.update(bench.nominal)
    lines += [".control", "op"]
    for name, expression in figures.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(figures)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def pair_jobs(folder, seed=1, samples=SAMPLES):
    """One deck per device; each takes the next seed, because decks at one seed draw the same sequence."""
    corner = kit.corners()[CORNER]
    jobs = []
    for index, bench in enumerate(benches()):
        header = spice.header_lines(corner, mismatch=True, seed=seed + index)
        body, expect = deck(bench, samples)
        jobs.append((bench, seed + index, spice.Run(Path(folder) / bench.name, body, header, expect)))
    return jobs


def _figure(figures, name, device):
    if name not in figures:
        raise MismatchError(f"{device}: no figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{device}: figure {name} is not a usable number: {value!r}")
    return float(value)


def evaluate(bench, figures, seed, samples=SAMPLES):
    names = sample_names(samples)
    first, second = ([_figure(figures, name, bench.device) for name in names[side]] for side in SIDES)
    nominal = {name: _figure(figures, name, bench.device) for name in bench.nominal}
    measured, values = bench.spread(first, second)
    predicted = bench.predict(nominal)
    check = cellbench.within(f"{bench.device} {bench.size} pair sigma against the kit terms",
                             measured, predicted, PERCENT)
    return Pair(device=bench.device, size=bench.size, bias=bench.bias, seed=seed, samples=len(values),
                measured=measured, predicted=predicted, check=check, nominal=nominal, values=tuple(values))


def run_pairs(folder, workers=2, seed=1):
    jobs = pair_jobs(folder, seed)
    results = spice.run_all([job for _, _, job in jobs], workers)
    return [evaluate(bench, figures, bench_seed) for (bench, bench_seed, _), figures in zip(jobs, results)]
