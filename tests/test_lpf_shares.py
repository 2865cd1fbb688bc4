# ==============================================================================
# test_lpf_shares.py  worst samples, model rewrite and group edits
# ==============================================================================
import math
import shutil

import pytest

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
        assert {path[-1] for path in chosen["hbt_xina"]} >= {"xqa1", "xqb55"}
        assert [len(chosen[f"hbt_{cell}"]) for cell in lpf_shares.TRANSCONDUCTORS] == [112, 112, 110, 112, 112, 110]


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
