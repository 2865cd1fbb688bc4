# ==============================================================================
# test_design.py  design file, kit and netlist writer
# ==============================================================================
import json

import pytest

from coast_sizer import cells, cli, design, floorplan, kit
from coast_sizer.filter import emit

from conftest import CASES


def test_design_file_loads():
    loaded = design.load("design/lpf.json")
    assert loaded.gm_cell.n == loaded.filter["variables"]["gm_cell.n"]
    assert loaded.cell("gm_int").it_ua == loaded.filter["variables"]["gm_int.it_ua"]


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load(tmp_path / "lpf.json")


def test_garbled_design_file_fails():
    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.load(CASES / "garbled_design.json")


def test_design_file_missing_field_fails(tmp_path):
    data = json.loads(open("design/lpf.json").read())
    del data["cells"]["gm_cell"]["re_half"]["l_um"]
    path = tmp_path / "lpf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="'l_um' is missing"):
        design.load(path)


def test_design_file_fractional_count_fails(tmp_path):
    data = json.loads(open("design/lpf.json").read())
    data["cells"]["gm_cell"]["n"] = 15.5
    path = tmp_path / "lpf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="whole number"):
        design.load(path)


def test_unknown_kit_in_design_fails():
    with pytest.raises(design.DesignError, match="nokit"):
        design.load(CASES / "nokit_design.json")


def test_unknown_kit_in_limits_fails():
    with pytest.raises(design.DesignError, match="nokit"):
        kit.corners(CASES / "nokit_limits.toml")


def test_corners_follow_the_specification():
    corners = kit.corners()
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"].libraries() == [
        ("cornerMOShv.lib", "mos_ss"), ("cornerMOSlv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
        ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs")]
    assert corners["tt"].libraries(mismatch=True)[4] == ("cornerHBT.lib", "hbt_typ_mismatch")


@pytest.mark.parametrize("n", [1, 4, 5, 16])
def test_array_is_balanced(n):
    rows = floorplan.hbt_array(n)
    counts = floorplan.device_counts(rows)
    assert counts["A"] == counts["B"] == n
    assert all(len(row) == n + 2 for row in rows)
    assert set(rows[0]) == set(rows[-1]) == {"D"}


@pytest.mark.parametrize("n", [4, 16])
def test_array_is_common_centroid(n):
    rows = floorplan.hbt_array(n)
    for side in "AB":
        places = [(x, y) for y, row in enumerate(rows) for x, kind in enumerate(row) if kind == side]
        assert sum(x for x, _ in places) / n == pytest.approx((n + 1) / 2)
        assert sum(y for _, y in places) / n == pytest.approx(1.5)


def test_array_rejects_no_devices():
    with pytest.raises(ValueError):
        floorplan.hbt_array(0)


def test_netlist_has_every_instance():
    lines = emit.gm_cell_lines(design.load("design/lpf.json"), n=4, name="gm_cell_n4")
    assert ".subckt gm_cell_n4 INP INN OUTP OUTN VBN VSS" in lines
    assert sum(line.startswith("XQA") for line in lines) == 4
    assert sum(line.startswith("XQB") for line in lines) == 4
    assert not any(" m=" in line for line in lines)


def test_unknown_cell_fails():
    with pytest.raises(design.DesignError, match="no cell 'gm_nothing'"):
        design.load("design/lpf.json").cell("gm_nothing")


def test_design_file_without_cells_fails(tmp_path):
    data = json.loads(open("design/lpf.json").read())
    del data["cells"]
    path = tmp_path / "lpf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match="section 'cells' is missing"):
        design.load(path)


# ------------------------------------------------------------------------------
# Node and bias cells
# ------------------------------------------------------------------------------
def test_unknown_node_cell_fails():
    with pytest.raises(design.DesignError, match="no cell 'nokit_load'"):
        cells.module("nokit_load")


def test_bench_of_an_unknown_cell_exits_with_an_error(capsys):
    assert cli.main(["bench", "nokit_load"]) == 2
    assert "no cell 'nokit_load'" in capsys.readouterr().err
