# ==============================================================================
# test_spice.py  ngspice runner
# ==============================================================================
import pytest

from coast_sizer import kit, spice

from conftest import CASES


def test_figures_are_parsed():
    text = "g_us = 62.37\nvce_max_a           =  7.158518e-01 at=  -1.600000e-01\nv(out) = 3\nnoise"
    assert spice.parse_figures(text) == {"g_us": 62.37, "vce_max_a": 0.7158518}


def test_deck_without_title_fails():
    with pytest.raises(spice.SimulationError, match="title"):
        spice.compose(".op\n.end\n", [])


def test_ngspice_failure_fails(tmp_path):
    corner = kit.corners()["tt"]
    body = (CASES / "broken_bench.sp").read_text()
    job = spice.Run(tmp_path / "run", body, spice.header_lines(corner, "cells/gm_cell.spice"), ("g_us",))
    with pytest.raises(spice.SimulationError):
        spice.run(job)


def test_missing_figure_fails(tmp_path):
    corner = kit.corners()["tt"]
    body = "* nothing printed\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    job = spice.Run(tmp_path / "run", body, spice.header_lines(corner, "cells/gm_cell.spice"), ("g_us",))
    with pytest.raises(spice.SimulationError, match="no figure g_us"):
        spice.run(job)


def test_plain_run_gives_figures(tmp_path):
    corner = kit.corners()["tt"]
    body = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    job = spice.Run(tmp_path / "run", body, spice.header_lines(corner, "cells/gm_cell.spice"), ("vb",))
    assert spice.run(job)["vb"] == pytest.approx(0.75)
