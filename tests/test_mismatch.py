# ==============================================================================
# test_mismatch.py  device pairs against the kit mismatch terms
# ==============================================================================
import math

import pytest

from coast_sizer import cellbench, spice
from coast_sizer.filter import cell
from coast_sizer.models import kitlib, mismatch

from conftest import CASES, workers

DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos", "rppd", "npn13G2"]


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    return mismatch.run_pairs(tmp_path_factory.mktemp("seed1"), workers=workers(), seed=1)


@pytest.fixture(scope="module")
def second_seed(tmp_path_factory):
    return mismatch.run_pairs(tmp_path_factory.mktemp("seed2"), workers=workers(), seed=2)


def _bench(device):
    return next(bench for bench in mismatch.benches() if bench.device == device)


# ------------------------------------------------------------------------------
# Pair runs against the kit terms
# ------------------------------------------------------------------------------
def test_every_pair_is_within_its_limit(pairs):
    assert [pair.device for pair in pairs] == DEVICES
    for pair in pairs:
        assert pair.samples == len(pair.values) == mismatch.SAMPLES
        assert pair.check.limit == f"within {mismatch.PERCENT:g} %"
        assert pair.check.passed, pair


def test_pairs_run_at_their_bias(pairs):
    nmos, pmos, _, npn = pairs
    assert 0.9 - nmos.nominal["vth"] == pytest.approx(0.3, abs=0.05)
    assert 1.0 - pmos.nominal["vth"] == pytest.approx(0.3, abs=0.05)
    assert npn.nominal["ic"] == pytest.approx(10e-6, rel=0.1)


def test_pairs_in_one_deck_draw_apart(pairs):
    # Each pair differs from the next, and the means sit well inside a sigma
    for pair in pairs:
        assert len(set(pair.values)) == pair.samples
        mean = sum(pair.values) / pair.samples
        assert abs(mean) < 3 * pair.measured / math.sqrt(pair.samples)


def test_second_seed_draws_anew(pairs, second_seed):
    for first, second in zip(pairs, second_seed, strict=True):
        assert first.values != second.values
        assert second.check.passed, second


# ------------------------------------------------------------------------------
# Predictions and spreads against hand figures
# ------------------------------------------------------------------------------
def test_relative_spread_known_answer():
    measured, values = mismatch.relative_spread([101.0, 99.0], [99.0, 101.0])
    assert values == pytest.approx([0.02, -0.02])
    assert measured == pytest.approx(0.02 * math.sqrt(2))


def test_log_spread_known_answer():
    measured, values = mismatch.log_spread([math.e, 1.0], [1.0, math.e])
    assert values == pytest.approx([1.0, -1.0])
    assert measured == pytest.approx(math.sqrt(2))


def test_mos_pair_sigma_known_answer():
    # 1 mV of VT at 10 per volt, 0.3 % of beta, 1 % each of width and length
    terms = kitlib.MosMismatch(device="hand", vt_v_um=0.004, beta_um=0.012, dw_um=0.04, dl_um=0.04)
    single = math.sqrt(0.01**2 + 0.003**2 + 0.01**2 + 0.01**2)
    assert mismatch.mos_pair_sigma(terms, 4, 4, 10) == pytest.approx(math.sqrt(2) * single)


def test_other_predictions_follow_the_kit():
    assert mismatch.rppd_pair_sigma(2, 40) == pytest.approx(math.sqrt(2) * cell.rppd_sigma(2, 40))
    assert mismatch.hbt_pair_sigma() == pytest.approx(math.sqrt(2) * kitlib.hbt_area_sigma())


def test_evaluate_known_answer():
    figures = spice.parse_figures((CASES / "pair_log_known.txt").read_text())
    pair = mismatch.evaluate(_bench("npn13G2"), figures, seed=1, samples=2)
    assert pair.measured == pytest.approx(math.sqrt(2))
    assert pair.predicted == pytest.approx(math.sqrt(2) * kitlib.hbt_area_sigma())
    assert not pair.check.passed


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------
def test_pair_runs_list_every_figure(tmp_path):
    names = mismatch.sample_names()
    for bench, _, job in mismatch.pair_jobs(tmp_path):
        assert set(job.expect) == {*names["a"], *names["b"], *bench.nominal}
        assert len(job.expect) == 2 * mismatch.SAMPLES + len(bench.nominal)
        for name in job.expect:
            assert f'echo "{name} = $&{name}"' in job.body


def test_garbled_figure_in_a_log_fails():
    figures = spice.parse_figures((CASES / "pair_log_garbled.txt").read_text())
    with pytest.raises(mismatch.MismatchError, match="no figure b_2"):
        mismatch.evaluate(_bench("npn13G2"), figures, seed=1, samples=2)


def test_unusable_figure_fails():
    figures = spice.parse_figures((CASES / "pair_log_known.txt").read_text())
    figures["a_2"] = math.nan
    with pytest.raises(mismatch.MismatchError, match="a_2"):
        mismatch.evaluate(_bench("npn13G2"), figures, seed=1, samples=2)


def test_missing_nominal_figure_fails():
    figures = spice.parse_figures((CASES / "pair_log_known.txt").read_text())
    del figures["ic"]
    with pytest.raises(cellbench.BenchError, match="no figure ic"):
        mismatch.evaluate(_bench("npn13G2"), figures, seed=1, samples=2)


@pytest.mark.parametrize("line, name", [
    ('echo "a_7 = $&a_7"', "a_7"),
    ('echo "gm = $&gm"', "gm"),
])
def test_run_with_a_bad_print_fails(tmp_path, line, name):
    bench, _, job = mismatch.pair_jobs(tmp_path)[0]
    assert line in job.body
    job.body = job.body.replace(line, f'echo "{name} = 3.9e-05.2"')
    with pytest.raises(spice.SimulationError, match=f"no figure {name}"):
        spice.run(job)
