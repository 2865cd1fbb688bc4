# ==============================================================================
# test_lpf_vce.py  the highest VCE of the block bench's HBTs
# ==============================================================================
import os
import shutil
import subprocess

import pytest

from coast_sizer import kit, spice
from coast_sizer.cells import lpf_post
from coast_sizer.cells.lpf_post import Hbt, PostError

from conftest import CASES

TOLERANCE = 2e-4


def run_folder(tmp_path, cells="lpf_vce_cells.spice", op="lpf_vce_op.bin", tran="lpf_vce_tran.bin"):
    """A signoff run folder of the two-level case, with the given files in place of its own."""
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "lpf_vce_run.sp", folder / "run.sp")
    shutil.copy(CASES / "lpf_vce_run_log.txt", folder / "run.log")
    shutil.copy(CASES / cells, folder / "cells.spice")
    for case, name in ((op, lpf_post.OP_RAW), (tran, lpf_post.TRAN_RAW)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = lpf_post.main(["--vce"])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return spice.parse_figures(out)


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def test_two_levels_flatten_to_ngspice_names():
    assert lpf_post.hbts(CASES / "lpf_vce_run.sp", CASES / "lpf_vce_cells.spice") == [
        Hbt("xdut.xp1.xqa", "outp", "xdut.xp1.ep"),
        Hbt("xdut.xp1.xqb", "outn", "xdut.xp1.ep"),
        Hbt("xdut.xqd", "xdut.diode", "0"),
    ]


def test_netlist_without_hbt_fails():
    with pytest.raises(PostError, match="no npn13g2"):
        lpf_post.hbts(CASES / "lpf_vce_run.sp", CASES / "lpf_vce_cells_no_hbt.spice")


def test_undefined_subcircuit_fails():
    with pytest.raises(PostError, match="pair2 .* not defined"):
        lpf_post.hbts(CASES / "lpf_vce_run.sp", CASES / "lpf_vce_cells_undefined.spice")


def test_missing_cells_fail():
    with pytest.raises(PostError, match="does not exist"):
        lpf_post.hbts(CASES / "lpf_vce_run.sp", CASES / "lpf_vce_missing.spice")


# ------------------------------------------------------------------------------
# Worst pick, both orders
# ------------------------------------------------------------------------------
def test_worst_listed_first():
    assert lpf_post.highest({"xdut.xqa": 2.1, "xdut.xqb": 1.7}) == ("xdut.xqa", 2.1)


def test_worst_listed_last():
    assert lpf_post.highest({"xdut.xqb": 1.7, "xdut.xqa": 2.1}) == ("xdut.xqa", 2.1)


def test_operating_point_higher():
    figures = lpf_post.vce_figures({"xdut.xqa": 1.9, "xdut.xqb": 1.6}, {"xdut.xqa": 1.7, "xdut.xqb": 1.8})
    assert (figures.max_v, figures.op_max_v, figures.tran_max_v) == (1.9, 1.9, 1.8)
    assert (figures.worst, figures.analysis) == ("xdut.xqa", "operating point")


def test_transient_higher():
    figures = lpf_post.vce_figures({"xdut.xqa": 1.9, "xdut.xqb": 1.6}, {"xdut.xqa": 1.7, "xdut.xqb": 2.2})
    assert (figures.max_v, figures.op_max_v, figures.tran_max_v) == (2.2, 1.9, 2.2)
    assert (figures.worst, figures.analysis) == ("xdut.xqb", "transient")


def test_nothing_to_pick_fails():
    with pytest.raises(PostError):
        lpf_post.highest({})


@pytest.mark.parametrize("cells", ["lpf_vce_cells.spice", "lpf_vce_cells_swapped.spice"])
def test_run_folder_agrees_with_ngspice(cells, tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, cells), monkeypatch, capsys)
    assert code == 0, err
    log = printed((CASES / "lpf_vce_run_log.txt").read_text())
    figures = printed(out)
    op = max(log["xqa_op_v"], log["xqb_op_v"], log["xqd_op_v"])
    tran = max(log["xqa_tran_v"], log["xqb_tran_v"], log["xqd_tran_v"])
    assert figures["vce_op_max_v"] == pytest.approx(op, abs=TOLERANCE)
    assert figures["vce_tran_max_v"] == pytest.approx(tran, abs=TOLERANCE)
    assert figures["vce_max_v"] == pytest.approx(max(op, tran), abs=TOLERANCE)
    assert figures["stepping"] == 0
    assert "worst HBT: xdut.xp1.xqa (transient)" in out.splitlines()


# ------------------------------------------------------------------------------
# Unusable runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["op", "tran"])
def test_missing_raw_fails(missing, tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, **{missing: None}), monkeypatch, capsys)
    assert code == 1
    assert "does not exist" in err and not out


@pytest.mark.parametrize("case", ["lpf_vce_garbled.bin", "lpf_vce_run_log.txt"])
def test_garbled_raw_fails(case, tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, op=case), monkeypatch, capsys)
    assert code == 1
    assert "lpf_post:" in err and not out


def test_operating_point_swapped_for_transient_fails(tmp_path, monkeypatch, capsys):
    code, _, err = post(run_folder(tmp_path, op="lpf_vce_tran.bin", tran="lpf_vce_op.bin"), monkeypatch, capsys)
    assert code == 1
    assert "not an operating point" in err


def test_missing_net_fails(tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, "lpf_vce_cells_other_net.spice"), monkeypatch, capsys)
    assert code == 1
    assert "no voltage of net xdut.xp1.es" in err and not out


def test_no_hbt_fails(tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, "lpf_vce_cells_no_hbt.spice"), monkeypatch, capsys)
    assert code == 1
    assert "no npn13g2" in err and not out


def test_value_not_finite_fails(tmp_path, monkeypatch, capsys):
    code, out, err = post(run_folder(tmp_path, op="lpf_vce_nan_op.bin"), monkeypatch, capsys)
    assert code == 1
    assert "not finite" in err and not out


def test_command_line_fails_on_missing_raw(tmp_path):
    folder = run_folder(tmp_path, tran=None)
    result = subprocess.run([str(CASES.parent.parent / ".venv" / "bin" / "python"), "-m",
                             "coast_sizer.cells.lpf_post", "--vce"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 1
    assert "vce_tran.raw does not exist" in result.stderr


# ------------------------------------------------------------------------------
# One HBT in ngspice
# ------------------------------------------------------------------------------
def test_one_hbt_reads_its_sources(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "one"
    folder.mkdir()
    shutil.copy(CASES / "lpf_vce_one_hbt.sp", folder / "run.sp")
    shutil.copy(CASES / "lpf_vce_one_hbt.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")

    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    environment = {**os.environ, "PDK_ROOT": str(kit.pdk_root()), "PDK": kit.PDK, "OMP_NUM_THREADS": "1"}
    result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # VC steps from 1.5 V to 1.9 V and back against VE = 0.3 V.
    code, out, err = post(folder, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert figures["vce_op_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vce_tran_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert "worst HBT: xdut.xq1 (transient)" in out.splitlines()
