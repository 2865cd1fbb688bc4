# ==============================================================================
# test_cellbench.py  comparisons, picks and cell equations
# ==============================================================================
import math

import pytest

from coast_sizer import cellbench, cli, design, kit
from coast_sizer.filter import cell

from conftest import CASES


# ------------------------------------------------------------------------------
# Limits, just inside and just past
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("percent", [cellbench.G_PERCENT, cellbench.OFFSET_PERCENT, cellbench.NOISE_PERCENT])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_limit(percent, sign):
    inside = 100 * (1 + sign * (percent - 0.01) / 100)
    past = 100 * (1 + sign * (percent + 0.01) / 100)
    assert cellbench.within("x", inside, 100, percent).passed
    assert not cellbench.within("x", past, 100, percent).passed


def test_vce_limit():
    assert cellbench.below("vce", 1.4999, cellbench.VCE_MAX_V).passed
    assert not cellbench.below("vce", 1.5, cellbench.VCE_MAX_V).passed
    assert not cellbench.below("vce", 1.5001, cellbench.VCE_MAX_V).passed


def test_tail_share_limit():
    assert cellbench.below("tail", 0.0099, cellbench.TAIL_SHARE_MAX).passed
    assert not cellbench.below("tail", 0.0101, cellbench.TAIL_SHARE_MAX).passed


# ------------------------------------------------------------------------------
# Greatest pick, both orders
# ------------------------------------------------------------------------------
def test_highest_first_greater():
    assert cellbench.highest({"A": 0.82, "B": 0.71}) == ("A", 0.82)


def test_highest_second_greater():
    assert cellbench.highest({"A": 0.71, "B": 0.82}) == ("B", 0.82)


def test_highest_of_nothing_fails():
    with pytest.raises(cellbench.BenchError):
        cellbench.highest({})


# ------------------------------------------------------------------------------
# Unusable values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.7", True])
def test_unusable_value_fails(value):
    with pytest.raises(cellbench.BenchError):
        cellbench.below("vce", value, 1.5)
    with pytest.raises(cellbench.BenchError):
        cellbench.within("g", value, 63.0, 10)


def test_sigma_needs_two_samples():
    with pytest.raises(cellbench.BenchError):
        cellbench.sigma([1.0])
    assert cellbench.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))


def test_missing_netlist_fails(tmp_path):
    from coast_sizer import design, kit
    with pytest.raises(cellbench.BenchError, match="does not exist"):
        cellbench.characterise(design.load(), tmp_path / "none.spice", kit.corners(), tmp_path)


# ------------------------------------------------------------------------------
# Cell equations against hand figures
# ------------------------------------------------------------------------------
def test_transconductance_first_point():
    # Re = 2 x 6220.5 Ohm, 2 VT/It = 3447 Ohm at 27 C and 15 uA
    assert cell.transconductance(12441.0, 15e-6, 27) * 1e6 == pytest.approx(62.93, abs=0.01)


def test_hbt_offset_term():
    # 3.66 mV over the root of N for the kit's 10 % area spread
    hbt_only = cell.offset_sigma(16, 0.0, 6220.5, 2.0, 47.85, 27)
    assert hbt_only * 1e3 == pytest.approx(3.656 / 4, rel=1e-3)


def test_resistor_offset_term():
    # 0.17 % per half of 2 x 47.85 um: It x sqrt(2) x 6220.5 x 0.0017
    assert cell.rppd_sigma(2.0, 47.85) == pytest.approx(0.0017, rel=0.01)


def test_noise_density_first_point():
    # 4kT x (12441 + 1723) Ohm at 300.15 K is 15.3 nV per root Hz
    assert cell.noise_density(12441.0, 15e-6, 27) * 1e9 == pytest.approx(15.32, abs=0.02)


def test_offset_grows_with_temperature():
    cold = cell.offset_sigma(16, 15e-6, 6220.5, 2.0, 47.85, 27)
    hot = cell.offset_sigma(16, 15e-6, 6220.5, 2.0, 47.85, 85)
    assert hot / cold == pytest.approx(358.15 / 300.15, rel=0.02)


# ------------------------------------------------------------------------------
# Tail devices and their noise share
# ------------------------------------------------------------------------------
def test_tail_of_the_schematic():
    assert cellbench.tail_devices("cells/gm_cell.spice") == [("xmt", "sg13_hv_nmos"), ("xrt", "rppd")]


def test_tail_fingers_of_an_extracted_netlist():
    assert cellbench.tail_devices(CASES / "gm_cell_fingers.spice") == [
        ("x0", "sg13_hv_nmos"), ("x4", "sg13_hv_nmos"), ("x1", "rppd")]


def test_tail_of_a_netlist_with_net_pieces():
    assert cellbench.tail_devices(CASES / "gm_cell_net_pieces.spice") == [
        ("x0", "sg13_hv_nmos"), ("x1", "sg13_hv_nmos"), ("x6", "rppd")]


def test_tail_of_the_gm_int_schematic():
    assert cellbench.tail_devices("cells/gm_int.spice", "gm_int") == [("xmt", "sg13_hv_nmos"), ("xrt", "rppd")]


def test_gm_int_benches_name_their_role(tmp_path):
    table = design.load()
    jobs = cellbench.corner_jobs(table, "cells/gm_int.spice", kit.corners()["tt"], tmp_path, name="gm_int")
    for job in jobs:
        assert "XDUT inp inn outp outn vbn 0 gm_int\n" in job.body
        assert f".param it={table.cell('gm_int').it_ua:g}u" in job.header


def test_gm_options_of_a_node_cell_exit_with_an_error(capsys):
    assert cli.main(["bench", "bias", "--vcmi", "1.4"]) == 2
    assert "bias takes none of --mismatch" in capsys.readouterr().err


def test_cell_without_tail_fails():
    with pytest.raises(cellbench.BenchError, match="no sg13_hv_nmos"):
        cellbench.tail_devices(CASES / "gm_cell_no_tail.spice")


def test_netlist_without_the_cell_fails():
    with pytest.raises(cellbench.BenchError, match="no complete subcircuit"):
        cellbench.tail_devices(CASES / "broken_bench.sp")


def _log(tmp_path, case):
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    return tmp_path


def test_tail_share_from_the_log(tmp_path):
    devices = [("x0", "sg13_hv_nmos"), ("x1", "rppd")]
    # (3 nV)^2 + (4 nV)^2 over (10 nV)^2
    assert cellbench.tail_share(_log(tmp_path, "noise_log_complete.txt"), devices) == pytest.approx(0.25)


def test_tail_share_without_total_fails(tmp_path):
    with pytest.raises(cellbench.BenchError, match="onoise_spectrum"):
        cellbench.tail_share(_log(tmp_path, "noise_log_no_total.txt"), [("x0", "sg13_hv_nmos")])


def test_tail_share_without_a_device_fails(tmp_path):
    with pytest.raises(cellbench.BenchError, match="x9"):
        cellbench.tail_share(_log(tmp_path, "noise_log_complete.txt"), [("x9", "sg13_hv_nmos")])


def test_tail_share_without_log_fails(tmp_path):
    from coast_sizer import spice
    with pytest.raises(spice.SimulationError, match="no ngspice log"):
        cellbench.tail_share(tmp_path, [("x0", "sg13_hv_nmos")])
