# ==============================================================================
# test_kitlib.py  mismatch terms and sheet resistance read from the kit
# ==============================================================================
import math
import re
import shutil
import tomllib

import pytest

from coast_sizer import design, kit
from coast_sizer.filter import cell
from coast_sizer.models import kitlib

from conftest import CASES

KIT_FILES = (kitlib.MOS_VALUES, kitlib.MOS_MODELS, kitlib.RESISTORS, kitlib.RES_CORNER, kitlib.HBT_MODELS)


def _kit_text(name):
    return (kit.model_folder() / name).read_text(encoding="latin-1")


def _between(text, start, end):
    match = re.search(rf"^{start}\b(.*?)^{end}", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"no block from {start} to {end}"
    return match.group(1)


def _kit_value(text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, f"no {pattern} in the kit"
    return float(match.group(1))


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """A kit of copied model files under a PDK_ROOT of its own."""
    source = kit.model_folder()
    folder = tmp_path / kit.PDK / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name in KIT_FILES:
        shutil.copy(source / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


# ------------------------------------------------------------------------------
# Values against the kit files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("device", kitlib.MOS_DEVICES)
def test_mos_terms_match_the_kit(device):
    text = _kit_text(kitlib.MOS_VALUES)
    prefix = device.replace("sg13_", "sg13g2_")
    terms = kitlib.mos_mismatch(device)
    assert terms.device == device
    assert terms.vt_v_um == _kit_value(text, rf"^\.param\s+{prefix}_delvto_mm\s*=\s*(\S+)")
    assert terms.beta_um == _kit_value(text, rf"^\.param\s+{prefix}_factuo_mm\s*=\s*(\S+)")
    assert terms.dw_um == pytest.approx(_kit_value(text, rf"^\.param\s+{prefix}_dw_mm\s*=\s*(\S+)") * 1e6)
    assert terms.dl_um == pytest.approx(_kit_value(text, rf"^\.param\s+{prefix}_dl_mm\s*=\s*(\S+)") * 1e6)


def test_mos_terms_have_the_expected_size():
    # A few mV um of threshold and nanometres of width and length
    terms = kitlib.mos_mismatch("sg13_hv_nmos")
    assert 1e-3 < terms.vt_v_um < 2e-2
    assert 1e-4 < terms.dw_um < 1e-2
    assert terms.vt_sigma_v(10, 2) == pytest.approx(terms.vt_v_um / math.sqrt(20))
    assert terms.beta_sigma(10, 2, m=4) == pytest.approx(terms.beta_um / math.sqrt(80))


def test_rppd_terms_match_the_kit():
    model = _between(_kit_text(kitlib.RESISTORS), r"\.model res_rppd", r"\.ends")
    terms = kitlib.rppd_mismatch()
    assert terms.smm_rsh_pct_um == _kit_value(model, r"^\+smm_rsh\s*=\s*([^\s;]+)")
    assert terms.smm_w_um == _kit_value(model, r"^\+smm_w\s*=\s*([^\s;]+)")
    assert terms.smm_l_um == _kit_value(model, r"^\+smm_l\s*=\s*([^\s;]+)")
    assert terms.xw_um == _kit_value(model, r"^\+xw\s*=\s*([^\s;]+)")


@pytest.mark.parametrize("section", kitlib.RES_SECTIONS)
def test_rppd_sheet_matches_the_kit(section):
    block = _between(_kit_text(kitlib.RES_CORNER), rf"\.LIB res_{section}$", r"\.ENDL")
    assert kitlib.rppd_sheet(section) == _kit_value(block, r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)")


def test_rppd_sheet_orders_the_corners():
    assert kitlib.rppd_sheet("bcs") < kitlib.rppd_sheet("typ") < kitlib.rppd_sheet("wcs")


def test_hbt_area_sigma_matches_the_kit():
    block = _between(_kit_text(kitlib.HBT_MODELS), r"\.subckt npn13G2 ", r"\.ends")
    spread = _kit_value(block, r"^\.param qarea='agauss\(1,\s*([^,]+),")
    assert kitlib.hbt_area_sigma() == spread
    assert 0 < spread < 1


def test_cell_takes_its_values_from_the_kit():
    assert cell.rppd_ohm(2, 40) == pytest.approx(kitlib.rppd_sheet("typ") * 20)
    assert cell.rppd_ohm(2, 40, sheet=kitlib.rppd_sheet("wcs")) == pytest.approx(kitlib.rppd_sheet("wcs") * 20)
    hbt_only = cell.offset_sigma(1, 0.0, 1.0, 2, 40, 27)
    assert hbt_only == pytest.approx(math.sqrt(2) * cell.thermal_voltage(27) * kitlib.hbt_area_sigma())


# ------------------------------------------------------------------------------
# Wrong kit
# ------------------------------------------------------------------------------
CALLS = {
    "mos":   lambda name: kitlib.mos_mismatch("sg13_hv_nmos", kit_name=name),
    "rppd":  lambda name: kitlib.rppd_mismatch(kit_name=name),
    "sheet": lambda name: kitlib.rppd_sheet("typ", kit_name=name),
    "hbt":   lambda name: kitlib.hbt_area_sigma(kit_name=name),
}


@pytest.mark.parametrize("call", CALLS)
def test_unknown_kit_fails(call):
    name = tomllib.loads((CASES / "nokit_limits.toml").read_text())["kit"]
    with pytest.raises(design.DesignError, match="nokit"):
        CALLS[call](name)


@pytest.mark.parametrize("call", CALLS)
def test_kit_not_installed_fails(call, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="not installed"):
        CALLS[call](design.KIT)


def test_unknown_device_fails():
    with pytest.raises(kitlib.KitError, match="sg13_lv_nmos"):
        kitlib.mos_mismatch("sg13_lv_nmos")
    with pytest.raises(kitlib.KitError, match="fast"):
        kitlib.rppd_sheet("fast")


# ------------------------------------------------------------------------------
# Broken kit files
# ------------------------------------------------------------------------------
def test_copied_kit_reads_alike(copied_kit):
    assert kitlib.rppd_sheet("wcs") > kitlib.rppd_sheet("typ")
    assert kitlib.mos_mismatch("sg13_hv_pmos").device == "sg13_hv_pmos"


@pytest.mark.parametrize("call, name", [
    ("mos", kitlib.MOS_VALUES), ("mos", kitlib.MOS_MODELS), ("rppd", kitlib.RESISTORS),
    ("sheet", kitlib.RES_CORNER), ("hbt", kitlib.HBT_MODELS)])
def test_missing_kit_file_fails(copied_kit, call, name):
    (copied_kit / name).unlink()
    with pytest.raises(kitlib.KitError, match=f"{name} does not exist"):
        CALLS[call](design.KIT)


@pytest.mark.parametrize("call, name, case, message", [
    ("mos",   kitlib.MOS_VALUES, "kit_moshv_values_no_dw.lib",     "no parameter sg13g2_hv_nmos_dw_mm"),
    ("rppd",  kitlib.RESISTORS,  "kit_rppd_no_smm_l.lib",          "no parameter smm_l"),
    ("sheet", kitlib.RES_CORNER, "kit_res_corner_no_rppd.lib",     "no parameter rsh_rppd"),
])
def test_missing_parameter_fails(copied_kit, call, name, case, message):
    shutil.copy(CASES / case, copied_kit / name)
    with pytest.raises(kitlib.KitError, match=message):
        CALLS[call](design.KIT)


@pytest.mark.parametrize("call, name, case, message", [
    ("mos",   kitlib.MOS_VALUES, "kit_moshv_values_garbled.lib",   "delvto_mm is not a number"),
    ("sheet", kitlib.RES_CORNER, "kit_res_corner_garbled.lib",     "rsh_rppd is not a number"),
    ("hbt",   kitlib.HBT_MODELS, "kit_hbt_garbled.lib",            "qarea is not a number"),
])
def test_garbled_value_fails(copied_kit, call, name, case, message):
    shutil.copy(CASES / case, copied_kit / name)
    with pytest.raises(kitlib.KitError, match=message):
        CALLS[call](design.KIT)


@pytest.mark.parametrize("call, name, case, message", [
    ("mos",  kitlib.MOS_MODELS, "kit_moshv_models_unswitched.lib", "delvto is not switched by mm_ok"),
    ("rppd", kitlib.RESISTORS,  "kit_rppd_half_spread.lib",        "nsmm_w is not drawn with unit spread"),
])
def test_unknown_draw_fails(copied_kit, call, name, case, message):
    shutil.copy(CASES / case, copied_kit / name)
    with pytest.raises(kitlib.KitError, match=message):
        CALLS[call](design.KIT)


def test_cell_fails_on_a_broken_kit(copied_kit):
    shutil.copy(CASES / "kit_res_corner_no_rppd.lib", copied_kit / kitlib.RES_CORNER)
    with pytest.raises(kitlib.KitError, match="rsh_rppd"):
        cell.rppd_ohm(2, 40)
