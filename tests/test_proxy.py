# ==============================================================================
# test_proxy.py  filter timing proxy deck, projection and logs
# ==============================================================================
import json
import shutil

import pytest

from coast_sizer import design, floorplan, proxy, spice

from conftest import CASES


@pytest.fixture
def small():
    return design.load(CASES / "proxy_design.json")


def _deck(small, *args, **keywords):
    return "\n".join(proxy.deck_lines(small, *args, **keywords))


def _folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


# ------------------------------------------------------------------------------
# HBT count of the deck
# ------------------------------------------------------------------------------
def _drawn(n):
    return sum(floorplan.device_counts(floorplan.hbt_array(n)).values())


def _per_cell(n):
    """HBTs of a cell's schematic: the drawn array less its shorted dummies."""
    counts = floorplan.device_counts(floorplan.hbt_array(n))
    return counts["A"] + counts["B"]


def test_one_row_pair_holds_four_n_and_eight():
    assert [_drawn(n) for n in (2, 4, 16)] == [16, 24, 72]


@pytest.mark.parametrize("cells, channels, n, size", [
    (6, 2, None, 4),
    (8, 2, None, 4),
    (6, 1, 16,   16),
    (8, 2, 100,  100),
])
def test_deck_holds_the_block_hbt_count(small, cells, channels, n, size):
    text = _deck(small, cells, channels, n=n)
    assert sum(line.startswith("XQ") for line in text.splitlines()) == _per_cell(size)
    assert proxy.hbt_count(text) == cells * channels * _per_cell(size)


def test_deck_counts_each_cell_at_its_own_size(small):
    text = _deck(small, 8, 2, roles={"damping": "gm_damp"})
    assert proxy.hbt_count(text) == 2 * (6 * _per_cell(4) + 2 * _per_cell(2))


def test_roles_come_from_the_design_file(tmp_path):
    data = json.loads((CASES / "proxy_design.json").read_text())
    data["filter"] = {"roles": {"integrator": "gm_damp", "damping": "rppd"}}
    path = tmp_path / "lpf.json"
    path.write_text(json.dumps(data))
    text = "\n".join(proxy.deck_lines(design.load(path), 6, 2))
    assert proxy.hbt_count(text) == 2 * (4 * _per_cell(4) + 2 * _per_cell(2))


def test_cell_count_outside_both_topologies_fails(small):
    with pytest.raises(proxy.ProxyError, match="7 cells"):
        proxy.deck_lines(small, 7)


def test_load_holds_the_node_near_the_output_common_mode(small):
    lines = proxy.deck_lines(small, 6, 1)
    assert "RL_ch1_q1_n1p vdd ch1_q1_n1p 35000" in lines
    assert "RL_ch1_q1_n2p vdd ch1_q1_n2p 70000" in lines


# ------------------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("samples, seconds, workers, expected", [
    (150, 12.0, 2, 900.0),
    (150, 48.0, 2, 3600.0),
    (50,  3.0,  1, 150.0),
])
def test_projection(samples, seconds, workers, expected):
    assert proxy.projection(samples, seconds, workers) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def test_timing_is_the_last_rusage_line(tmp_path):
    folder = _folder(tmp_path, "proxy_log_complete.txt")
    assert proxy.elapsed(folder) == pytest.approx(1.625)
    assert proxy.analysis(folder) == pytest.approx(1.3)
    assert proxy.routes(folder) == {"true gmin": 1}
    assert len(proxy.singular_lines(folder)) == 1


def test_log_without_timing_fails(tmp_path):
    folder = _folder(tmp_path, "proxy_log_no_timing.txt")
    with pytest.raises(spice.SimulationError, match="total elapsed time"):
        proxy.elapsed(folder)


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no ngspice log"):
        proxy.elapsed(tmp_path)


def test_log_naming_the_other_solver_fails(tmp_path):
    folder = _folder(tmp_path, "proxy_log_complete.txt")
    proxy.check_solver(folder, "klu")
    with pytest.raises(spice.SimulationError, match="SPARSE 1.3 was asked for"):
        proxy.check_solver(folder, "sparse")


# ------------------------------------------------------------------------------
# Gmin fallback
# ------------------------------------------------------------------------------
def _failing(case):
    def run(job):
        shutil.copy(CASES / case, job.folder / "run.log")
        raise spice.SimulationError(f"ngspice reported a failure in {job.folder}: {proxy.FALLBACK}")
    return run


def test_true_gmin_rescue_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _failing("proxy_log_complete.txt"))
    assert proxy.attempt(spice.Run(tmp_path, "* deck\n")) == str(tmp_path)


def test_other_failure_lines_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _failing("proxy_log_unrescued.txt"))
    with pytest.raises(spice.SimulationError):
        proxy.attempt(spice.Run(tmp_path, "* deck\n"))
