# ==============================================================================
# test_lpf_shares.py  worst samples, group edits and offset variance
# ==============================================================================
import argparse
import json
import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from coast_sizer import design
from coast_sizer.cells import lpf_bench, lpf_shares
from coast_sizer.cells.lpf_shares import Selector, SharesError

from conftest import CASES, ROOT

SWITCH = "(mm_ok != 1 ? 0 : 1)"


def _runs(tmp_path, **folders):
    """A runs folder whose sample folders hold the named log cases."""
    for name, case in folders.items():
        folder = tmp_path / name
        folder.mkdir()
        if case:
            shutil.copy(CASES / case, folder / "run.log")
    return tmp_path


def _sample(offsets, name="ss_sample_1"):
    return lpf_shares.Sample("ss", 1, ROOT / name, offsets)


def _block():
    """signoff's cells.spice as the committed netlists give it."""
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in lpf_bench.CELLS)


# ------------------------------------------------------------------------------
# Sample logs
# ------------------------------------------------------------------------------
def test_log_gives_both_offsets():
    assert lpf_shares.read_offsets(CASES / "lpf_shares_log_q_large.txt") == {"i": 0.4, "q": 2.1}


def test_log_without_a_figure_fails():
    with pytest.raises(SharesError, match="offset_q_mv"):
        lpf_shares.read_offsets(CASES / "lpf_shares_log_no_q.txt")


def test_garbled_figure_fails():
    with pytest.raises(SharesError, match="not a number"):
        lpf_shares.read_offsets(CASES / "lpf_shares_log_garbled.txt")


def test_sample_folder_without_log_fails(tmp_path):
    runs = _runs(tmp_path, ss_sample_1="lpf_shares_log_i_large.txt", ss_sample_2=None)
    with pytest.raises(SharesError, match="ss_sample_2"):
        lpf_shares.find_samples(runs)


def test_sample_whose_log_lacks_a_figure_fails(tmp_path):
    runs = _runs(tmp_path, ss_sample_1="lpf_shares_log_i_large.txt", ss_sample_2="lpf_shares_log_no_q.txt")
    with pytest.raises(SharesError, match="offset_q_mv"):
        lpf_shares.find_samples(runs)


def test_only_the_corners_found_are_listed(tmp_path):
    runs = _runs(tmp_path, ss_sample_2="lpf_shares_log_i_small.txt", ss_sample_10="lpf_shares_log_i_large.txt",
                 ff_sample_1="lpf_shares_log_q_large.txt")
    samples = lpf_shares.find_samples(runs)
    assert sorted(samples) == ["ff", "ss"]
    assert [sample.number for sample in samples["ss"]] == [2, 10]


def test_runs_folder_without_samples_fails(tmp_path):
    with pytest.raises(SharesError, match="no <corner>_sample_<n>"):
        lpf_shares.find_samples(tmp_path)


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------
def _worst(tmp_path, *cases):
    runs = _runs(tmp_path, **{f"ss_sample_{n}": case for n, case in enumerate(cases, 1)})
    sample, channel, offset = lpf_shares.worst(lpf_shares.find_samples(runs)["ss"])
    return sample.number, channel, offset


def test_worst_is_the_larger_first(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_i_large.txt", "lpf_shares_log_i_small.txt") == (1, "i", 1.5)


def test_worst_is_the_larger_second(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_i_small.txt", "lpf_shares_log_i_large.txt") == (2, "i", 1.5)


def test_worst_in_q_second(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_i_large.txt", "lpf_shares_log_q_large.txt") == (2, "q", 2.1)


def test_worst_in_q_first(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_q_large.txt", "lpf_shares_log_i_large.txt") == (1, "q", 2.1)


def test_negative_offset_of_larger_magnitude_wins_second(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_i_large.txt", "lpf_shares_log_negative.txt") == (2, "i", -1.8)


def test_negative_offset_of_larger_magnitude_wins_first(tmp_path):
    assert _worst(tmp_path, "lpf_shares_log_negative.txt", "lpf_shares_log_i_large.txt") == (1, "i", -1.8)


def test_worst_of_no_samples_fails():
    with pytest.raises(SharesError):
        lpf_shares.worst([])


# ------------------------------------------------------------------------------
# Reproduction of signoff's sample
# ------------------------------------------------------------------------------
def test_rerun_within_a_microvolt_passes():
    sample = _sample({"i": -0.468536, "q": 2.64632})
    assert lpf_shares.reproduced(sample, {"i": -0.4694, "q": 2.64632})["q"] == 2.64632


def test_rerun_just_past_a_microvolt_fails():
    sample = _sample({"i": -0.468536, "q": 2.64632})
    with pytest.raises(SharesError, match="not aligned"):
        lpf_shares.reproduced(sample, {"i": -0.468536, "q": 2.64742})


def test_rerun_off_in_the_other_channel_fails():
    sample = _sample({"i": -0.468536, "q": 2.64632})
    with pytest.raises(SharesError, match="I offset"):
        lpf_shares.reproduced(sample, {"i": -0.470, "q": 2.64632})


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
DECK = """* run at ss
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=5 
.include cells.spice
.end
"""


def test_seed_of_the_deck():
    assert lpf_shares.seed(DECK) == 5


def test_deck_without_a_seed_fails():
    with pytest.raises(SharesError, match="0 seeds"):
        lpf_shares.seed(DECK.replace(".option seed=5", ""))


def test_deck_takes_the_copy(tmp_path):
    kit = tmp_path / "kit" / "models"
    kit.mkdir(parents=True)
    deck = lpf_shares.point_deck(DECK.replace("/kit/models", kit.as_posix()), kit, tmp_path / "copy")
    assert f".lib {(tmp_path / 'copy').as_posix()}/cornerHBT.lib hbt_wcs_mismatch" in deck
    assert f".include {(tmp_path / 'copy').as_posix()}/sg13g2_bondpad.lib" in deck
    assert ".include cells.spice" in deck


def test_deck_without_kit_libraries_fails(tmp_path):
    with pytest.raises(SharesError, match="no library"):
        lpf_shares.point_deck(DECK, tmp_path / "other", tmp_path / "copy")


# ------------------------------------------------------------------------------
# Model rewrite
# ------------------------------------------------------------------------------
def test_mismatch_calls_always_draw():
    text = (CASES / "lpf_shares_kit.lib").read_text()
    result, count = lpf_shares.rewrite_calls(text)
    assert count == 4
    assert f".param qarea='(1 + (agauss(1, 0.1, 1) - (1))*{SWITCH})'" in result
    assert f"+ w='(w + (agauss(w, sg13g2_hv_nmos_dw_mm, 1) - (w))*{SWITCH})'" in result
    assert ("delvto='(0 + (agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1) - (0))*"
            f"{SWITCH})'") in result
    assert f"+nsmm_rsh='(1 + (gauss(1, 1, 1) - (1))*{SWITCH})' ; number of standard deviations" in result


def test_process_calls_and_other_lines_stay():
    text = (CASES / "lpf_shares_kit.lib").read_text()
    result, _ = lpf_shares.rewrite_calls(text)
    assert ".param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.033,  num_sigmas)'" in result
    kept = [line for line in text.splitlines() if "mm_ok !=" not in line]
    assert kept == [line for line in result.splitlines() if "mm_ok !=" not in line]


def test_rewrite_keeps_the_count_of_calls():
    text = (CASES / "lpf_shares_kit.lib").read_text()
    result, _ = lpf_shares.rewrite_calls(text)
    assert len(lpf_shares.CALL.findall(result)) == len(lpf_shares.CALL.findall(text)) == 5


def test_unexpected_mismatch_call_fails():
    text = (CASES / "lpf_shares_kit_unexpected.lib").read_text()
    with pytest.raises(SharesError, match="line 3: mismatch call of unexpected form"):
        lpf_shares.rewrite_calls(text)


def test_unclosed_mismatch_call_fails():
    text = (CASES / "lpf_shares_kit_unclosed.lib").read_text()
    with pytest.raises(SharesError, match="line 2: gauss call without its closing parenthesis"):
        lpf_shares.rewrite_calls(text)


def test_switch_outside_a_call_fails():
    with pytest.raises(SharesError, match="mm_ok switches"):
        lpf_shares.rewrite_calls(f".param qarea='1 + 0.1*{SWITCH}'\n")


def test_model_copy_of_a_fixture_folder(tmp_path):
    source = tmp_path / "models"
    source.mkdir()
    shutil.copy(CASES / "lpf_shares_kit.lib", source / "sg13g2_hbt_mod_mismatch.lib")
    (source / "cornerHBT.lib").write_bytes(b".LIB hbt_wcs_mismatch\n* 40\xb0C\n.ENDL hbt_wcs_mismatch\n")
    counts = lpf_shares.copy_models(tmp_path / "copy", source)
    assert counts == {"sg13g2_hbt_mod_mismatch.lib": 4}
    assert (tmp_path / "copy" / "cornerHBT.lib").read_bytes() == (source / "cornerHBT.lib").read_bytes()


def test_model_copy_without_mismatch_calls_fails(tmp_path):
    source = tmp_path / "models"
    source.mkdir()
    (source / "cornerHBT.lib").write_text(".LIB hbt_wcs\n.ENDL hbt_wcs\n")
    with pytest.raises(SharesError, match="no mismatch call"):
        lpf_shares.copy_models(tmp_path / "copy", source)


# ------------------------------------------------------------------------------
# Group edit of cells.spice
# ------------------------------------------------------------------------------
def _edit(chosen):
    text = (CASES / "lpf_shares_cells.spice").read_text()
    result = lpf_shares.switch_off(text, chosen)
    _, subcircuits = lpf_shares.parse_cells(result)
    return result, subcircuits


def _line(subcircuits, cell, name):
    return next(" ".join(s.lines) for s in subcircuits[cell].body if s.name == name)


def test_shared_cell_gets_its_own_copy():
    chosen = {("xq", "xina", "xqa1"), ("xq", "xina", "xqb1")}
    result, subcircuits = _edit(chosen)
    assert lpf_shares.switched_off(result) == chosen
    assert _line(subcircuits, "lpf_iq", "xq").endswith(" lpf_channel_off")
    assert _line(subcircuits, "lpf_iq", "xi").endswith(" lpf_channel")
    assert _line(subcircuits, "lpf_channel_off", "xina").endswith(" gm_cell_off")
    assert _line(subcircuits, "lpf_channel_off", "xfba").endswith(" gm_cell")
    assert _line(subcircuits, "gm_cell_off", "xqa1").endswith(" selft=0 mm_ok=0")
    assert "mm_ok" not in _line(subcircuits, "gm_cell_off", "xrep")
    assert "mm_ok" not in "".join(" ".join(s.lines) for s in subcircuits["gm_cell"].body)
    assert ".ends gm_cell_off" in result


def test_cells_with_different_devices_off_get_two_copies():
    chosen = {("xq", "xina", "xqa1"), ("xq", "xfba", "xmt")}
    result, subcircuits = _edit(chosen)
    assert lpf_shares.switched_off(result) == chosen
    assert _line(subcircuits, "lpf_channel_off", "xina").endswith(" gm_cell_off")
    assert _line(subcircuits, "lpf_channel_off", "xfba").endswith(" gm_cell_off2")
    assert "mm_ok=0" in _line(subcircuits, "gm_cell_off2", "xmt")


def test_device_of_the_top_channel_cell():
    chosen = {("xi", "xrqa")}
    result, subcircuits = _edit(chosen)
    assert lpf_shares.switched_off(result) == chosen
    assert _line(subcircuits, "lpf_iq", "xi").endswith(" lpf_channel_off")
    assert _line(subcircuits, "lpf_iq", "xq").endswith(" lpf_channel")


def test_nothing_chosen_leaves_the_netlist():
    text = (CASES / "lpf_shares_cells.spice").read_text()
    assert lpf_shares.switch_off(text, set()).split() == text.split()


def test_missing_instance_fails():
    _, subcircuits = lpf_shares.parse_cells((CASES / "lpf_shares_cells.spice").read_text())
    group = lpf_shares.Group("tails", "tails", (Selector(("xq", "xintb"), ("xmt",)),))
    with pytest.raises(SharesError, match="no instance XINTB"):
        lpf_shares.select(subcircuits, group)


def test_missing_device_name_fails():
    _, subcircuits = lpf_shares.parse_cells((CASES / "lpf_shares_cells.spice").read_text())
    group = lpf_shares.Group("tails", "tails", (Selector(("xq", "xina"), ("xmt", "xmtx")),))
    with pytest.raises(SharesError, match="no device XMTX"):
        lpf_shares.select(subcircuits, group)


def test_groups_cover_the_block_once():
    _, subcircuits = lpf_shares.parse_cells(_block())
    for channel in lpf_shares.CHANNELS:
        chosen = {group.key: lpf_shares.select(subcircuits, group) for group in lpf_shares.groups(channel)}
        assert lpf_shares.partition(subcircuits, chosen) == []
        own = lpf_shares.CHANNEL_CELLS[channel]
        assert all(path[0] == own for key, paths in chosen.items() if key not in ("other_channel", "bias")
                   for path in paths)
        sized = design.load()
        cell_n, integrator_n = sized.cell("gm_cell").n, sized.cell("gm_int").n
        assert {path[-1] for path in chosen["hbt_xina"]} >= {"xqa1", f"xqb{cell_n}"}
        assert [len(chosen[f"hbt_{cell}"]) for cell in lpf_shares.TRANSCONDUCTORS] == \
            [2 * cell_n, 2 * cell_n, 2 * integrator_n, 2 * cell_n, 2 * cell_n, 2 * integrator_n]


def test_overlapping_groups_fail():
    _, subcircuits = lpf_shares.parse_cells((CASES / "lpf_shares_cells.spice").read_text())
    with pytest.raises(SharesError, match="in groups a and b"):
        lpf_shares.partition(subcircuits, {"a": {("xb", "xmrn")}, "b": {("xb", "xmrn")}})


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------
def test_share_of_given_offsets():
    assert lpf_shares.share(2.0, 1.5) == pytest.approx(0.25)
    assert lpf_shares.share(-2.0, -0.5) == pytest.approx(0.75)
    assert lpf_shares.share(2.0, 2.5) == pytest.approx(-0.25)


def test_share_of_zero_offset_fails():
    with pytest.raises(SharesError, match="zero"):
        lpf_shares.share(0.0, 0.1)


def test_share_of_garbled_offset_fails():
    with pytest.raises(SharesError, match="not a number"):
        lpf_shares.share(2.0, math.nan)


def test_table_names_the_sample_and_sums_the_shares():
    data = {"command": "coast-sizer shares", "runs": "build/runs", "corners": [{
        "corner": "ss", "sample": 4, "seed": 4, "channel": "q", "offset_mv": 2.0, "rerun_offset_mv": 2.0,
        "groups": [{"label": "Bias cell (XB)", "offset_without_mv": 1.5, "share": 0.25},
                   {"label": "Damping resistors", "offset_without_mv": 1.0, "share": 0.5}],
        "share_sum": 0.75, "ungrouped": []}]}
    lines = lpf_shares.table_lines(data)
    assert any("ss_sample_4 (seed 4), with 2.0000 mV" in line and "Q channel" in line for line in lines)
    assert "| Group | Offset without it (mV) | Share (%) |" in lines
    assert "| Bias cell (XB) | 1.5000 | 25.0 |" in lines
    assert "The shares sum to 75.0 %." in lines


# ------------------------------------------------------------------------------
# Variance over one corner's samples
# ------------------------------------------------------------------------------
SIZER_KEYS = ("hbt_in_A", "hbt_fb_A", "hbt_int_A", "hbt_in_B", "hbt_fb_B", "hbt_int_B",
              "degeneration", "load_sources")


def _case(name):
    return json.loads((CASES / name).read_text())


def _measured(total=1.0, **sigmas):
    """Statistics of a made-up study, every group at 1 uV unless given."""
    groups = {key: {"mean_mv": 0.0, "sigma_mv": sigmas.get(key, 0.001)} for key in lpf_shares.VARIANCE_GROUPS}
    return {"offset_sigma_mv": total, "groups": groups}


def _sizer(**sigmas):
    """Sizer's sigmas in mV by the study's keys, every group at 1 uV unless given."""
    return {key: sigmas.get(key, 0.001) for key in lpf_shares.SIZER_GROUPS.values()}


def _verdict(rows, key):
    return next(row["verdict"] for row in rows if row["group"] == key)


def test_variance_groups_are_groups_of_the_study():
    keys = [group.key for group in lpf_shares.groups("i")]
    assert set(lpf_shares.VARIANCE_GROUPS) <= set(keys)
    assert set(lpf_shares.SIZER_GROUPS.values()) <= set(lpf_shares.VARIANCE_GROUPS)


def test_spread_of_the_case():
    measured = lpf_shares.spread(_case("lpf_variance_measured.json"))
    assert measured["samples"] == 3
    assert measured["offset_sigma_mv"] == pytest.approx(1.0)
    assert measured["groups"]["hbt_xinb"]["sigma_mv"] == pytest.approx(0.5)
    assert measured["groups"]["load_feedback"]["sigma_mv"] == pytest.approx(0.01)
    assert measured["variance_sum_mv2"] == pytest.approx(0.9355)
    assert measured["variance_residual"] == pytest.approx(1 - 0.9355)


def test_part_is_signed():
    data = _case("lpf_variance_measured.json")
    measured = lpf_shares.spread(data)
    assert measured["groups"]["hbt_xinb"]["mean_mv"] == pytest.approx(0.0)
    data["samples"][0]["without_mv"]["hbt_xinb"] = data["samples"][0]["rerun_offset_mv"] + 0.5
    assert lpf_shares.spread(data)["groups"]["hbt_xinb"]["mean_mv"] == pytest.approx(-1 / 3)


def test_rerun_that_misses_the_baseline_fails():
    with pytest.raises(SharesError, match="sample 2: the rerun with every device on gave -0.798900 mV"):
        lpf_shares.spread(_case("lpf_variance_rerun_off.json"))


def test_sample_without_a_group_fails():
    with pytest.raises(SharesError, match="sample 3 has no rerun without load_feedback"):
        lpf_shares.spread(_case("lpf_variance_no_group.json"))


def test_garbled_rerun_fails():
    with pytest.raises(SharesError, match="sample 1: tails is not a number"):
        lpf_shares.spread(_case("lpf_variance_garbled.json"))


def test_one_sample_has_no_spread():
    data = _case("lpf_variance_measured.json")
    data["samples"] = data["samples"][:1]
    with pytest.raises(SharesError, match="fewer than two samples"):
        lpf_shares.spread(data)


def test_corner_without_samples_fails(tmp_path):
    runs = _runs(tmp_path, ff_sample_1="lpf_shares_log_i_large.txt", ff_sample_2="lpf_shares_log_i_small.txt")
    with pytest.raises(SharesError, match=r"no sample folder at corner ss \(corners found: ff\)"):
        lpf_shares.corner_samples(lpf_shares.find_samples(runs), "ss")


def test_corner_of_one_sample_fails(tmp_path):
    runs = _runs(tmp_path, ss_sample_1="lpf_shares_log_i_large.txt")
    with pytest.raises(SharesError, match="1 sample, and a sigma needs two"):
        lpf_shares.corner_samples(lpf_shares.find_samples(runs), "ss")


def test_sample_folder_without_figures_fails(tmp_path):
    runs = _runs(tmp_path, ss_sample_1="lpf_shares_log_i_large.txt", ss_sample_2="lpf_variance_log_no_figures.txt")
    with pytest.raises(SharesError, match="ss_sample_2/run.log gives no offset_i_mv or offset_q_mv"):
        lpf_shares.corner_samples(lpf_shares.find_samples(runs), "ss")


# ------------------------------------------------------------------------------
# Sizer's sigmas
# ------------------------------------------------------------------------------
def test_sizer_sigmas_by_study_keys():
    sigmas = lpf_shares.sizer_sigmas({name: np.array([value]) for name, value in
                                      _case("lpf_variance_sizer.json").items()})
    assert sigmas["hbt_xinb"] == pytest.approx(0.48)
    assert sigmas["hbt_xintb"] == pytest.approx(0.31)
    assert sigmas["load_sources"] == pytest.approx(0.47)


def test_sizer_missing_a_group_fails():
    with pytest.raises(SharesError, match="the sizer gives no hbt_fb_B"):
        lpf_shares.sizer_sigmas(_case("lpf_variance_sizer_no_group.json"))


def test_sizer_with_an_unknown_group_fails():
    with pytest.raises(SharesError, match="does not know: tails"):
        lpf_shares.sizer_sigmas({**_case("lpf_variance_sizer.json"), "tails": 1e-5})


def test_sizer_with_two_values_fails():
    groups = {**_case("lpf_variance_sizer.json"), "hbt_in_A": np.array([1e-4, 2e-4])}
    with pytest.raises(SharesError, match="hbt_in_A holds 2 values"):
        lpf_shares.sizer_sigmas(groups)


def test_sizer_with_a_garbled_value_fails():
    with pytest.raises(SharesError, match="degeneration is not a number"):
        lpf_shares.sizer_sigmas({**_case("lpf_variance_sizer.json"), "degeneration": np.array([math.nan])})


def test_sizer_without_the_cells_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf_shares.problem, "CELLS", tmp_path / "cells.json")
    with pytest.raises(SharesError, match="cells.json, which does not exist"):
        lpf_shares.sizer_groups("ss")


def test_sizer_that_misses_an_entry_of_its_inputs_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.json").write_text("{}")
    monkeypatch.setattr(lpf_shares.problem, "CELLS", tmp_path / "cells.json")
    monkeypatch.setattr(lpf_shares.design, "load", lambda path: {})
    monkeypatch.setattr(lpf_shares.sizing, "point", lambda table: ({}, True))
    monkeypatch.setattr(lpf_shares, "processes", lambda: {})

    def evaluate(x, processes, damping_cell):
        raise KeyError("drop_v")
    monkeypatch.setattr(lpf_shares.problem, "evaluate", evaluate)
    with pytest.raises(SharesError, match="the sizer found no entry 'drop_v' in its inputs"):
        lpf_shares.sizer_groups("ss")


def _design(**sizes):
    """A design table whose gm_cell is that of the case netlist unless given."""
    drawn = {"n": 1, "re_w_um": 2.0, "re_l_um": 60.18, "tail_w_um": 25.0, "tail_l_um": 1.0, **sizes}
    return SimpleNamespace(cells={"gm_cell": SimpleNamespace(**drawn)})


def test_samples_of_the_design_pass():
    cells = (CASES / "lpf_shares_cells.spice").read_text()
    assert lpf_shares.design_mismatches(cells, _design()) == []


def test_samples_of_another_design_fail():
    cells = (CASES / "lpf_shares_cells.spice").read_text()
    assert lpf_shares.design_mismatches(cells, _design(n=2, re_l_um=60.2)) == [
        "gm_cell n is 1 in the samples and 2 in the design file",
        "gm_cell XREP l is 60.18 um in the samples and 60.2 um in the design file"]


def test_design_cell_missing_from_the_samples_fails():
    cells = (CASES / "lpf_shares_cells.spice").read_text()
    table = _design()
    table.cells["gm_int"] = table.cells["gm_cell"]
    assert lpf_shares.design_mismatches(cells, table) == ["the samples hold no subcircuit gm_int"]


def test_samples_of_two_netlists_fail(tmp_path):
    for number, text in ((1, "* one\n"), (2, "* two\n")):
        (tmp_path / f"ss_sample_{number}").mkdir()
        (tmp_path / f"ss_sample_{number}" / "cells.spice").write_text(text)
    with pytest.raises(SharesError, match="2 different netlists"):
        lpf_shares.sample_netlist([tmp_path / "ss_sample_1", tmp_path / "ss_sample_2"])


def test_sample_without_its_netlist_fails(tmp_path):
    with pytest.raises(SharesError, match="ss_sample_1/cells.spice does not exist"):
        lpf_shares.sample_netlist([tmp_path / "ss_sample_1"])


# ------------------------------------------------------------------------------
# Agreement with the sizer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, verdict", [(1.1499, "pass"), (1.1501, "MISS"), (0.8501, "pass"), (0.8499, "MISS")])
def test_group_within_fifteen_percent(ratio, verdict):
    rows, checks, _ = lpf_shares.compare(_measured(hbt_xinb=0.5), _sizer(hbt_xinb=0.5 / ratio))
    assert _verdict(rows, "hbt_xinb") == verdict
    check = next(check for check in checks if check.name.startswith("hbt_xinb"))
    assert check.passed == (verdict == "pass")


@pytest.mark.parametrize("ratio, passed", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_root_sum_within_fifteen_percent(ratio, passed):
    sizer = _sizer(hbt_xinb=0.6, degeneration=0.8)
    root = math.sqrt(sum(value**2 for value in sizer.values()))
    rows, checks, found = lpf_shares.compare(_measured(total=root * ratio), sizer)
    assert found == pytest.approx(root)
    assert checks[-1].name == "offset sigma against the sizer's root sum"
    assert checks[-1].passed is passed


def test_group_just_at_ten_percent_is_checked():
    rows, checks, _ = lpf_shares.compare(_measured(total=1.0, hbt_xfba=0.1001), _sizer(hbt_xfba=0.05))
    assert _verdict(rows, "hbt_xfba") == "MISS"
    assert [check.name for check in checks if not check.passed][0].startswith("hbt_xfba")


def test_group_just_below_ten_percent_is_not_checked():
    rows, checks, _ = lpf_shares.compare(_measured(total=1.0, hbt_xfba=0.0999), _sizer(hbt_xfba=0.05))
    assert _verdict(rows, "hbt_xfba") == "not checked"
    assert not any(check.name.startswith("hbt_xfba") for check in checks)


def test_group_without_a_sizer_term_fails_where_checked():
    rows, checks, _ = lpf_shares.compare(_measured(total=1.0, tails=0.2), _sizer())
    assert _verdict(rows, "tails") == "MISS"
    assert next(check for check in checks if check.name.startswith("tails")).limit == "no sizer term"


def test_order_of_the_groups_does_not_matter():
    measured = _measured(total=1.0, hbt_xinb=0.5, degeneration=0.45, load_sources=0.4)
    sizer = _sizer(hbt_xinb=0.48, degeneration=0.5, load_sources=0.3)
    backwards = {**measured, "groups": dict(reversed(measured["groups"].items()))}
    first = lpf_shares.compare(measured, sizer)
    second = lpf_shares.compare(backwards, dict(reversed(sizer.items())))
    assert first == second
    assert [row["group"] for row in second[0]] == list(lpf_shares.VARIANCE_GROUPS)
    assert _verdict(second[0], "load_sources") == "MISS"


def test_sizer_order_of_its_own_names_does_not_matter():
    groups = _case("lpf_variance_sizer.json")
    assert lpf_shares.sizer_sigmas(groups) == lpf_shares.sizer_sigmas(dict(reversed(groups.items())))


def test_no_prediction_fails_every_check():
    rows, checks, root = lpf_shares.compare(_measured(hbt_xinb=0.5), None)
    assert root is None
    assert checks and not any(check.passed for check in checks)
    assert _verdict(rows, "hbt_xinb") == "MISS"


def test_sizer_at_zero_for_a_checked_group_fails():
    rows, _, _ = lpf_shares.compare(_measured(hbt_xinb=0.5), _sizer(hbt_xinb=0.0))
    assert _verdict(rows, "hbt_xinb") == "MISS"


# ------------------------------------------------------------------------------
# Variance report and command
# ------------------------------------------------------------------------------
def _arguments(tmp_path, measured):
    return argparse.Namespace(corner="ss", runs="build/signoff/lpf/spec/mc", out=str(tmp_path / "reruns"),
                              jobs=1, measured=str(measured), design="design/lpf.json",
                              table=str(tmp_path / "variance.md"), json=str(tmp_path / "variance.json"),
                              argv=["variance", "--corner", "ss", "--measured", str(measured)])


def test_report_of_the_case(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf_shares, "check_design", lambda cells, path: None)
    monkeypatch.setattr(lpf_shares, "sample_netlist", lambda folders: "")
    monkeypatch.setattr(lpf_shares, "sizer_groups", lambda corner, design: _case("lpf_variance_sizer.json"))
    code = lpf_shares.variance(_arguments(tmp_path, CASES / "lpf_variance_measured.json"))
    lines = (tmp_path / "variance.md").read_text().splitlines()
    assert lines[0] == "# Offset variance of the device groups of lpf_iq at ss"
    assert lines[2].startswith("Made by `coast-sizer variance --corner ss --measured ")
    assert lines[2].endswith("in `build/signoff/lpf/spec/mc`, rerun in `build/shares/variance` by "
                             "`coast-sizer variance --corner ss`.")
    assert "| Group | Measured sigma (mV) | Sizer's sigma (mV) | Ratio | Verdict |" in lines
    assert "| HBT pair of XINB, biquad B input | 0.5000 | 0.4800 | 1.042 | pass |" in lines
    assert "With 3 samples a measured sigma has a standard error of about 50.0 %, so a correct sizer term " \
           "still misses the 15 % limit with a probability of about 76 %." in lines
    assert "| Tails of the six transconductors | 0.0200 | – | – | not checked |" in lines
    assert any(line.startswith("| Offset | 1.0000 | ") and line.endswith(" | pass |") for line in lines)
    data = json.loads((tmp_path / "variance.json").read_text())
    assert data["sizer"]["sigmas_mv"]["hbt_xinb"] == pytest.approx(0.48)
    assert code == 0


def test_report_without_the_sizer_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf_shares, "check_design", lambda cells, path: None)
    monkeypatch.setattr(lpf_shares, "sample_netlist", lambda folders: "")
    monkeypatch.setattr(lpf_shares.problem, "CELLS", tmp_path / "cells.json")
    code = lpf_shares.variance(_arguments(tmp_path, CASES / "lpf_variance_measured.json"))
    text = (tmp_path / "variance.md").read_text()
    assert "The sizer gave no prediction (the sizer's prediction needs " in text
    assert "| HBT pair of XINB, biquad B input | 0.5000 | – | – | MISS |" in text
    data = json.loads((tmp_path / "variance.json").read_text())
    assert data["checks"][-1]["expected"] is None and not data["checks"][-1]["passed"]
    assert code == 1


def test_report_of_another_design_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf_shares, "sample_netlist", lambda folders: (CASES / "lpf_shares_cells.spice").read_text())
    monkeypatch.setattr(lpf_shares.design, "load", lambda path: _design(n=2))
    monkeypatch.setattr(lpf_shares, "sizer_groups", lambda corner, design: _case("lpf_variance_sizer.json"))
    code = lpf_shares.variance(_arguments(tmp_path, CASES / "lpf_variance_measured.json"))
    text = (tmp_path / "variance.md").read_text()
    assert "The sizer gave no prediction (the samples were run on another design than design/lpf.json: " \
           "gm_cell n is 1 in the samples and 2 in the design file)" in text
    assert code == 1


def test_report_of_another_corner_fails(tmp_path):
    arguments = _arguments(tmp_path, CASES / "lpf_variance_measured.json")
    arguments.corner = "ff"
    with pytest.raises(SharesError, match="holds corner ss, not ff"):
        lpf_shares.variance(arguments)


def test_garbled_variance_file_fails(tmp_path):
    path = tmp_path / "variance.json"
    path.write_text('{"corner": "ss", "samples": [')
    with pytest.raises(SharesError, match="not valid JSON"):
        lpf_shares.read_variance(path)


# ------------------------------------------------------------------------------
# Reruns of the variance study, with ngspice stood in for
# ------------------------------------------------------------------------------
def _corner(tmp_path, monkeypatch, offsets, seeds=None):
    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    monkeypatch.setattr(lpf_shares, "model_folder", lambda: kit_folder)
    monkeypatch.setattr(lpf_shares, "copy_models", lambda target: {})
    cells = _block()
    samples = []
    for number, offset in enumerate(offsets, 1):
        folder = tmp_path / "runs" / f"ss_sample_{number}"
        folder.mkdir(parents=True)
        seed = seeds[number - 1] if seeds else number
        (folder / "run.sp").write_text(DECK.replace("/kit/models", kit_folder.as_posix())
                                       .replace("seed=5", f"seed={seed}"))
        (folder / "cells.spice").write_text(cells)
        samples.append(lpf_shares.Sample("ss", number, folder, {"i": offset, "q": 0.5}))
    return samples


def _stand_in(offsets, parts, baseline_error=0.0):
    """Offsets by run folder, as ngspice would print them."""
    def run(job):
        number = int(job.folder.parent.name.rsplit("_", 1)[1])
        offset = offsets[number - 1]
        if job.folder.name == "all":
            return {"i": offset + (baseline_error if number == 2 else 0.0), "q": 0.5}
        return {"i": offset - parts[job.folder.name] * (-1) ** number, "q": 0.5}
    return run


def test_reruns_give_each_sample_its_parts(tmp_path, monkeypatch):
    offsets = [1.0, -0.5, 0.25]
    parts = {key: 0.01 * (index + 1) for index, key in enumerate(lpf_shares.VARIANCE_GROUPS)}
    samples = _corner(tmp_path, monkeypatch, offsets)
    monkeypatch.setattr(lpf_shares, "rerun", _stand_in(offsets, parts))
    studies = lpf_shares.run_variance(samples, tmp_path / "out", CASES / "lpf_shares_log_i_large.txt", workers=1)
    data = lpf_shares.variance_data(studies, "ss", tmp_path / "runs", tmp_path / "out", "test")
    measured = lpf_shares.spread(data)
    assert [row["seed"] for row in data["samples"]] == [1, 2, 3]
    assert measured["groups"]["bias"]["mean_mv"] == pytest.approx(-0.11 / 3)
    assert measured["groups"]["hbt_xina"]["sigma_mv"] == pytest.approx(0.01 * math.sqrt(4 / 3))


def test_reruns_stop_where_a_baseline_is_not_reproduced(tmp_path, monkeypatch):
    offsets = [1.0, -0.5, 0.25]
    samples = _corner(tmp_path, monkeypatch, offsets)
    folders = []

    def run(job):
        folders.append(job.folder.name)
        return _stand_in(offsets, {}, baseline_error=0.0011)(job)
    monkeypatch.setattr(lpf_shares, "rerun", run)
    with pytest.raises(SharesError, match="ss_sample_2: with the rewritten models the I offset"):
        lpf_shares.run_variance(samples, tmp_path / "out", CASES / "lpf_shares_log_i_large.txt", workers=1)
    assert folders == ["all"] * 3


def test_reruns_of_samples_that_share_a_seed_fail(tmp_path, monkeypatch):
    samples = _corner(tmp_path, monkeypatch, [1.0, -0.5, 0.25], seeds=[4, 7, 4])
    with pytest.raises(SharesError, match="share the seeds 4"):
        lpf_shares.run_variance(samples, tmp_path / "out", CASES / "lpf_shares_log_i_large.txt", workers=1)
