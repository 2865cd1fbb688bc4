# ==============================================================================
# test_proof.py  bars, picks and inputs of the sizer's proof
# ==============================================================================
import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from coast_sizer import proof
from coast_sizer.filter import cell, gmc, problem
from coast_sizer.physics import BOLTZMANN, CHARGE, KELVIN

from conftest import CASES, ROOT

CORNERS     = ("tt", "ss", "ff")
RUN         = CASES / "proof_run"
BENCH_CODES = {"tt": 15, "ss": 4, "ff": 30}
BAD_NUMBERS = [math.nan, math.inf, -math.inf, True, False, None, "1.0"]


def _design():
    return json.loads((ROOT / "design/lpf.json").read_text())


def _signoff(folder, report=RUN / "report.json", values=RUN / "spec/values.csv", logs=None):
    """A signoff run's folder in tmp_path from case files; None leaves a file out."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if report is not None:
        shutil.copy(report, folder / "report.json")
    if values is not None:
        shutil.copy(values, folder / "spec" / "values.csv")
    for corner, log in (logs or {}).items():
        (folder / "spec" / "ac" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(log, folder / "spec" / "ac" / corner / "run.log")
    return folder


# ------------------------------------------------------------------------------
# 1 Bars
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bar, predicted, simulated, passed", [
    # bar    predicted  simulated  passed
    (0.20,   1199.0,    1000.0,    True),
    (0.20,   1201.0,    1000.0,    False),
    (0.20,   801.0,     1000.0,    True),
    (0.20,   799.0,     1000.0,    False),
    (0.03,   1029.9,    1000.0,    True),
    (0.03,   1030.1,    1000.0,    False),
    (0.03,   970.1,     1000.0,    True),
    (0.03,   969.9,     1000.0,    False),
    (0.10,   76.99,     70.0,      True),
    (0.10,   77.01,     70.0,      False),
    (0.10,   63.01,     70.0,      True),
    (0.10,   62.99,     70.0,      False),
])
def test_relative_bar(bar, predicted, simulated, passed):
    result = proof.relative("chosen", "f3db_khz", "ss", predicted, simulated, bar)
    assert result.passed is passed
    assert result.error == pytest.approx(100 * (predicted - simulated) / simulated)
    assert result.bar == f"{100 * bar:g} %"


def test_relative_bar_over_a_negative_value():
    result = proof.relative("chosen", "gain_db", "ss", -0.11, -0.10, 0.20)
    assert result.error == pytest.approx(-10.0)
    assert result.passed


def test_relative_bar_over_zero_fails():
    with pytest.raises(proof.ProofError, match="simulated value is zero"):
        proof.relative("chosen", "f3db_khz", "ss", 1000.0, 0.0, 0.03)


@pytest.mark.parametrize("limit, unit, predicted, simulated, passed", [
    # limit           unit   predicted  simulated  passed
    (proof.GAIN_DB,   "dB",  -0.0501,   -0.10,     True),
    (proof.GAIN_DB,   "dB",  -0.0499,   -0.10,     False),
    (proof.GAIN_DB,   "dB",  -0.1499,   -0.10,     True),
    (proof.GAIN_DB,   "dB",  -0.1501,   -0.10,     False),
    (proof.VOLTAGE_V, "mV",  0.6299,    0.60,      True),
    (proof.VOLTAGE_V, "mV",  0.6301,    0.60,      False),
    (proof.VOLTAGE_V, "mV",  0.5701,    0.60,      True),
    (proof.VOLTAGE_V, "mV",  0.5699,    0.60,      False),
])
def test_absolute_bar(limit, unit, predicted, simulated, passed):
    result = proof.absolute("chosen", "figure", "ss", predicted, simulated, limit, unit)
    scale = 1000 if unit == "mV" else 1
    assert result.passed is passed
    assert result.error == pytest.approx(scale * (predicted - simulated))
    assert result.bar == f"{scale * limit:g} {unit}"


def test_absolute_bar_holds_its_own_edge():
    assert proof.absolute("chosen", "gain_db", "ss", -0.05, -0.10, proof.GAIN_DB, "dB").passed
    assert proof.absolute("chosen", "vce_max_v XINA", "ss", 0.63, 0.60, proof.VOLTAGE_V, "mV").passed


@pytest.mark.parametrize("simulated, passed", [
    (0.801, True),
    (0.799, False),
    (1.249, True),
    (1.251, False),
])
def test_ratio_band(simulated, passed):
    result = proof.ratio("chosen", "offset_mv offset_i", "ss", 1.0, simulated)
    assert result.passed is passed
    assert result.error == pytest.approx(simulated)


@pytest.mark.parametrize("predicted", [0.0, -1.0])
def test_ratio_over_a_sigma_not_positive_fails(predicted):
    with pytest.raises(proof.ProofError, match="predicted sigma is not positive"):
        proof.ratio("chosen", "offset_mv offset_i", "ss", predicted, 1.0)


@pytest.mark.parametrize("corner, simulated, bounds, passed", [
    ("ss", proof.END_SS_KHZ + 0.1, {"low": proof.END_SS_KHZ},  True),
    ("ss", proof.END_SS_KHZ - 0.1, {"low": proof.END_SS_KHZ},  False),
    ("ff", proof.END_FF_KHZ - 0.1, {"high": proof.END_FF_KHZ}, True),
    ("ff", proof.END_FF_KHZ + 0.1, {"high": proof.END_FF_KHZ}, False),
])
def test_limit_of_the_code_ends(corner, simulated, bounds, passed):
    result = proof.limit("chosen", "f3db_code_end_khz", corner, simulated, **bounds)
    assert result.passed is passed
    assert result.predicted is None


def test_limit_without_a_bound_fails():
    with pytest.raises(proof.ProofError):
        proof.limit("chosen", "f3db_code0_khz", "ss", 1000.0)


@pytest.mark.parametrize("bench, passed", [
    (16, True),
    (17, False),
    (10, True),
    (9,  False),
])
def test_code_gap_at_the_allowed_steps(bench, passed):
    result = proof.code_gap("chosen", "tt", 13, bench, 3)
    assert result.passed is passed
    assert result.error == bench - 13


@pytest.mark.parametrize("sizer, bench", [
    (32,   4),
    (-1,   4),
    (2.5,  4),
    (True, 4),
    ("2",  4),
    (2,    32),
    (2,    None),
])
def test_code_gap_of_no_code_fails(sizer, bench):
    with pytest.raises(proof.ProofError, match="not a code from 0 to 31"):
        proof.code_gap("chosen", "ss", sizer, bench, 3)


@pytest.mark.parametrize("code", [math.nan, math.inf])
def test_code_gap_of_a_non_finite_code_fails(code):
    with pytest.raises(proof.ProofError):
        proof.code_gap("chosen", "ss", code, 4, 3)


@pytest.mark.parametrize("step, allowed", [
    (0.016,  3),    # ceil(0.03/0.016) + 1
    (0.015,  3),    # the span in exactly two steps
    (0.0149, 4),
    (0.0301, 2),
])
def test_allowed_steps(step, allowed):
    assert proof.allowed_steps(step) == allowed


@pytest.mark.parametrize("step", [0.0, -0.016])
def test_allowed_steps_of_a_still_corner_fails(step):
    with pytest.raises(proof.ProofError, match="does not move with the code"):
        proof.allowed_steps(step)


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_allowed_steps_of_no_number_fails(value):
    with pytest.raises(proof.ProofError, match="not a finite number"):
        proof.allowed_steps(value)


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("side", ["predicted", "simulated"])
@pytest.mark.parametrize("compare", [
    lambda predicted, simulated: proof.relative("chosen", "f3db_khz", "ss", predicted, simulated, 0.03),
    lambda predicted, simulated: proof.absolute("chosen", "gain_db", "ss", predicted, simulated, 0.05, "dB"),
    lambda predicted, simulated: proof.ratio("chosen", "offset_mv offset_i", "ss", predicted, simulated),
], ids=["relative", "absolute", "ratio"])
def test_comparison_of_no_number_fails(compare, side, value):
    numbers = {"predicted": 1.0, "simulated": 1.0, side: value}
    with pytest.raises(proof.ProofError, match=f"{side} is not a finite number"):
        compare(**numbers)


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_limit_of_no_number_fails(value):
    with pytest.raises(proof.ProofError, match="simulated is not a finite number"):
        proof.limit("chosen", "f3db_code0_khz", "ss", value, low=proof.END_SS_KHZ)


# ------------------------------------------------------------------------------
# 2 Worst picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, bounds, worst", [
    # low bound, two corners in both orders
    ({"tt": 0.30, "ss": 0.28},              {"low": 0.25},              "ss"),
    ({"tt": 0.28, "ss": 0.30},              {"low": 0.25},              "tt"),
    ({"ss": 0.30, "tt": 0.28},              {"low": 0.25},              "tt"),

    # high bound, three corners
    ({"tt": 61.5, "ss": 72.2, "ff": 51.8},  {"high": 125.0},            "ss"),
    ({"tt": 72.2, "ss": 61.5, "ff": 51.8},  {"high": 125.0},            "tt"),
    ({"tt": 51.8, "ss": 61.5, "ff": 72.2},  {"high": 125.0},            "ff"),

    # two-sided window, nearer the low side or the high side
    ({"tt": 1.46, "ss": 1.43},              {"low": 1.40, "high": 1.50}, "ss"),
    ({"tt": 1.43, "ss": 1.46},              {"low": 1.40, "high": 1.50}, "tt"),
    ({"tt": 1.43, "ss": 1.45, "ff": 1.48},  {"low": 1.40, "high": 1.50}, "ff"),
    ({"tt": 1.48, "ss": 1.45, "ff": 1.43},  {"low": 1.40, "high": 1.50}, "tt"),

    # a value past the bound
    ({"tt": 0.24, "ss": 0.26},              {"low": 0.25},              "tt"),
    ({"tt": 0.26, "ss": 0.24},              {"low": 0.25},              "ss"),

    # NaN counts as worst
    ({"tt": 61.5, "ss": math.nan},          {"high": 125.0},            "ss"),
    ({"tt": math.nan, "ss": 130.0},         {"high": 125.0},            "tt"),
    ({"tt": 1.45, "ss": math.nan},          {"low": 1.40, "high": 1.50}, "ss"),
])
def test_worst_found(values, bounds, worst):
    assert proof.worst_found(values, **bounds) == worst


def test_worst_found_of_nothing_fails():
    with pytest.raises(proof.ProofError, match="no simulated values"):
        proof.worst_found({}, high=125.0)


def test_worst_found_without_a_bound_fails():
    with pytest.raises(proof.ProofError, match="a bound needs a low or a high side"):
        proof.worst_found({"tt": 1.0, "ss": 2.0})


def test_corner_pick_of_the_worst_corner_passes():
    result = proof.corner_pick("chosen", "noise_uv", "ss", {"tt": 61.5, "ss": 72.2, "ff": 51.8},
                               None, 125.0, proof.NOISE_PROJECT, relative_tolerance=True)
    assert result.passed
    assert result.simulated == "ss"
    assert result.error == 0


@pytest.mark.parametrize("named, values, passed", [
    # low bound 0.25, tolerance 30 mV: ss is worst, tt is named
    ("tt", {"tt": 0.529, "ss": 0.500, "ff": 0.700}, True),
    ("tt", {"tt": 0.531, "ss": 0.500, "ff": 0.700}, False),
    ("ss", {"tt": 0.500, "ss": 0.529, "ff": 0.700}, True),
    ("ss", {"tt": 0.500, "ss": 0.531, "ff": 0.700}, False),
])
def test_corner_pick_with_an_absolute_tolerance(named, values, passed):
    result = proof.corner_pick("chosen", "op_vce_min_v", named, values, 0.25, None, proof.VOLTAGE_V)
    assert result.passed is passed
    assert result.simulated != named
    assert result.error == pytest.approx(values[named] - min(values.values()))


@pytest.mark.parametrize("named, values, passed", [
    # high bound 125, tolerance 3 % of the worst value 100, so 3.0
    ("tt", {"tt": 97.1, "ss": 100.0, "ff": 50.0}, True),
    ("tt", {"tt": 96.9, "ss": 100.0, "ff": 50.0}, False),
    ("ss", {"tt": 100.0, "ss": 97.1, "ff": 50.0}, True),
    ("ss", {"tt": 100.0, "ss": 96.9, "ff": 50.0}, False),
])
def test_corner_pick_with_a_relative_tolerance(named, values, passed):
    result = proof.corner_pick("chosen", "noise_uv", named, values, None, 125.0, proof.CORNER_PROJECT,
                               relative_tolerance=True)
    assert result.passed is passed
    assert result.error == pytest.approx(max(values.values()) - values[named])
    assert result.bar == "3 %"


def test_corner_pick_of_a_corner_not_simulated_fails():
    with pytest.raises(proof.ProofError, match="names corner 'sf', which was not simulated"):
        proof.corner_pick("chosen", "noise_uv", "sf", {"tt": 61.5, "ss": 72.2}, None, 125.0, 0.1, True)


def test_corner_pick_of_a_value_not_finite_fails():
    with pytest.raises(proof.ProofError, match="noise_uv at ss, simulated is not a finite number"):
        proof.corner_pick("chosen", "noise_uv", "tt", {"tt": 61.5, "ss": math.nan}, None, 125.0, 0.1, True)


# ------------------------------------------------------------------------------
# 3 Inputs
# ------------------------------------------------------------------------------
def test_report_without_report_json_fails(tmp_path):
    folder = _signoff(tmp_path, report=None)
    with pytest.raises(proof.ProofError, match="report.json does not exist"):
        proof.read_report(folder, CORNERS)


def test_report_that_is_not_json_fails(tmp_path):
    folder = _signoff(tmp_path, report=CASES / "proof_report_not_json.json")
    with pytest.raises(proof.ProofError, match="is not JSON"):
        proof.read_report(folder, CORNERS)


def test_report_that_holds_a_list_fails(tmp_path):
    folder = _signoff(tmp_path, report=CASES / "proof_report_list.json")
    with pytest.raises(proof.ProofError):
        proof.read_report(folder, CORNERS)


def test_report_without_the_noise_figure_fails(tmp_path):
    folder = _signoff(tmp_path, report=CASES / "proof_report_no_noise.json")
    with pytest.raises(proof.ProofError, match="no figure spec.noise_i.schematic"):
        proof.read_report(folder, CORNERS)


@pytest.mark.parametrize("values, message", [
    (None,                                     "values.csv does not exist"),
    (CASES / "proof_values_garbled.csv",       r"line 3: not a number: '-0.1O7244'"),
    (CASES / "proof_values_no_corner.csv",     "row noise_i of the schematic has no value at ss"),
    (CASES / "proof_values_other_rows.csv",    "holds the rows gain_i, idd, iq_gain, noise_i, offset_i, offset_q "
                                               r"of neither netlist \(extracted, schematic\)"),
], ids=["missing", "garbled", "no_corner", "other_rows"])
def test_broken_values_table_fails(tmp_path, values, message):
    folder = _signoff(tmp_path, values=values)
    with pytest.raises(proof.ProofError, match=message):
        proof.read_report(folder, CORNERS)


def test_report_takes_the_extracted_rows_where_both_are_held(tmp_path):
    folder = _signoff(tmp_path, report=CASES / "proof_report_both.json", values=CASES / "proof_values_both.csv")
    netlist, report = proof.read_report(folder, CORNERS)
    assert netlist == "extracted"
    assert report["gain_i"] == {"tt": -0.0512, "ss": -0.1134, "ff": -0.0201}
    assert report["offset_q"]["ff"] == 0.93


def test_report_takes_the_schematic_rows_where_only_those_are_held(tmp_path):
    folder = _signoff(tmp_path, report=CASES / "proof_report_both.json")
    netlist, report = proof.read_report(folder, CORNERS)
    assert netlist == "schematic"
    assert report["gain_i"] == {"tt": -0.0461951, "ss": -0.107244, "ff": -0.0149336}


@pytest.mark.parametrize("log, message", [
    (None,                                "run.log does not exist"),
    (CASES / "proof_log_no_code.txt",     "prints 0 lines 'code = N', not one"),
    (CASES / "proof_log_two_codes.txt",   "prints 2 lines 'code = N', not one"),
], ids=["missing", "no_code", "two_codes"])
def test_broken_ac_log_fails(tmp_path, log, message):
    folder = _signoff(tmp_path, logs={"ss": log} if log else None)
    with pytest.raises(proof.ProofError, match=message):
        proof.bench_code(folder, "ss")


def _without(table, *keys):
    """A copy of a design table with one entry under filter taken out."""
    table = copy.deepcopy(table)
    entry = table["filter"]
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    return table


def _with(table, value, *keys):
    table = copy.deepcopy(table)
    entry = table["filter"]
    for key in keys[:-1]:
        entry = entry[key]
    entry[keys[-1]] = value
    return table


def test_predictions_of_the_design_file():
    predicted, named = proof.predictions(_design(), "design/lpf.json", CORNERS)
    assert {corner: predicted[corner]["code"] for corner in CORNERS} == {"tt": 13.0, "ss": 2.0, "ff": 28.0}
    assert named["noise_uv"] == "ss"
    assert named["op_vce_max_v"] == "ff"


@pytest.mark.parametrize("broken, message", [
    (lambda table: _without(table, "predicted"),
     r"holds no predictions \(filter.predicted\)"),
    (lambda table: _without(table, "worst"),
     r"names no worst corners \(filter.worst\)"),
    (lambda table: _without(table, "predicted", "ss"),
     "holds no predictions at ss"),
    (lambda table: _without(table, "predicted", "ss", "noise_uv"),
     "filter.predicted.ss.noise_uv is missing"),
    (lambda table: _with(table, math.nan, "predicted", "ff", "gain_db"),
     "filter.predicted.ff.gain_db is not a finite number"),
    (lambda table: _with(table, "1.0", "predicted", "tt", "f3db_khz"),
     "filter.predicted.tt.f3db_khz is not a finite number"),
    (lambda table: _with(table, "sf", "worst", "noise_uv"),
     "filter.worst.noise_uv names no corner of tt, ss, ff"),
    (lambda table: _without(table, "worst", "op_node_cm_v"),
     "filter.worst.op_node_cm_v names no corner"),
    (lambda table: _without(table, "predicted", "tt", "operating_point"),
     "filter.predicted.tt.operating_point is missing or incomplete"),
    (lambda table: _with(table, {}, "predicted", "ss", "operating_point", "node_cm_v"),
     "filter.predicted.ss.operating_point is missing or incomplete"),
], ids=["no_predicted", "no_worst", "no_corner", "no_key", "nan", "text", "worst_no_corner", "worst_missing",
        "no_operating_point", "empty_operating_part"])
def test_broken_predictions_fail(broken, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.predictions(broken(_design()), "design/lpf.json", CORNERS)


@pytest.mark.parametrize("table", [{"filter": []}, {"filter": None}])
def test_predictions_of_a_garbled_filter_fail(table):
    with pytest.raises(proof.ProofError):
        proof.predictions(table, "design file", CORNERS)


def test_pending_row_without_a_file_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="pending does not exist"):
        proof.pending_row(tmp_path / "pending")


def test_pending_row_reasons():
    path = CASES / "proof_pending.txt"
    assert proof.pending_row(path).endswith("chosen/f3db_khz/ss/3% and chosen/noise_uv/ss/10%")
    assert proof.pending_row(path, "sizer:fault:worst_corner_swap") == ""
    assert proof.pending_row(path, "sizer:fit:mos") is None


MISSES = [
    proof.relative("chosen", "f3db_khz", "ss", 1040.0, 1000.0, proof.CORNER_PROJECT),
    proof.relative("chosen", "noise_uv", "ss", 80.0, 70.0, proof.NOISE_PROJECT),
    proof.absolute("chosen", "gain_db", "ff", -0.10, -0.01, proof.GAIN_DB, "dB"),
]


def test_unlisted_misses():
    reason = proof.pending_row(CASES / "proof_pending.txt")
    assert [miss.passed for miss in MISSES] == [False, False, False]
    assert [miss.key for miss in proof.unlisted(MISSES, reason)] == ["chosen/gain_db/ff/0.05dB"]
    assert proof.unlisted(MISSES, None) == MISSES
    assert proof.unlisted([], reason) == []

    # a word with '*' lists every key it matches, and no other
    pattern = "misses of the proof, chosen/f3db_khz/*/3% and chosen/*/ss/10%"
    assert [miss.key for miss in proof.unlisted(MISSES, pattern)] == [MISSES[2].key]
    assert [miss.key for miss in proof.unlisted(MISSES, "chosen/f3db_khz/tt/*")] == [miss.key for miss in MISSES]

    # a key inside a longer word is not listed
    longer = "misses of the proof, chosen/f3db_khz/ss/3%x and xchosen/noise_uv/ss/10%"
    assert [miss.key for miss in proof.unlisted(MISSES[:2], longer)] == [MISSES[0].key, MISSES[1].key]


# ------------------------------------------------------------------------------
# 4 Verdict
# ------------------------------------------------------------------------------
def _outcome(misses, reason):
    outcome = proof.Outcome(comparisons=list(misses), misses=list(misses),
                            unlisted=proof.unlisted(misses, reason), runs={}, notes=[])
    outcome.pending = reason
    return outcome


def test_verdict_fails_on_unlisted_misses():
    reason = proof.pending_row(CASES / "proof_pending.txt")
    assert proof.verdict(_outcome(MISSES, reason)) == [
        "proof: chosen/gain_db/ff/0.05dB misses its bar and is not listed under sizer:proof"]
    assert len(proof.verdict(_outcome(MISSES, None))) == 3


def test_verdict_fails_on_a_pending_row_with_nothing_to_list():
    lines = proof.verdict(_outcome([], "chosen/f3db_khz/ss/3%"))
    assert lines == ["proof: every bar holds, so the row sizer:proof must be dropped from signoff/pending"]


def test_verdict_passes_with_every_miss_listed():
    reason = proof.pending_row(CASES / "proof_pending.txt")
    assert proof.verdict(_outcome(MISSES[:2], reason)) == []


def test_verdict_passes_with_no_miss_and_no_row():
    assert proof.verdict(_outcome([], None)) == []


# ------------------------------------------------------------------------------
# 5 Simulated figures and picks
# ------------------------------------------------------------------------------
def _run(f3db, code0, code31, gain, idd, noise, vce, headroom, common):
    """A proof run's figures at one corner, load voltages 0.25 V above their headroom."""
    return {
        "f3db_code_khz": f3db, "gain_code_db": gain, "f3db_code0_khz": code0, "f3db_code31_khz": code31,
        "idd_ma": idd, "vn_uv": noise, "stepping": 0,
        "vce_v": vce, "node_cm_v": common, "load_headroom_v": headroom,
        "load_vsd_v": {node: value + 0.25 for node, value in headroom.items()},
        "response": np.zeros((2, 2)),
    }


RUNS = {
    #          f3db    code0   code31 gain    idd    noise
    "tt": _run(1001.0, 1270.0, 775.0, -0.044, 0.578, 61.5,
               vce={"XINA": (0.63, 0.62), "XINTA": (0.64, 0.61)},
               headroom={"A1": 0.54, "A2": 0.49}, common={"A1": 1.451, "A2": 1.447}),
    "ss": _run(990.0,  1040.0, 631.0, -0.102, 0.621, 71.2,
               vce={"XINA": (0.55, 0.54), "XINTA": (0.56, 0.53)},
               headroom={"A1": 0.28, "A2": 0.23}, common={"A1": 1.455, "A2": 1.440}),
    "ff": _run(1008.0, 1570.0, 963.0, -0.015, 0.503, 51.2,
               vce={"XINA": (0.74, 0.70), "XINTA": (0.72, 0.71)},
               headroom={"A1": 0.75, "A2": 0.79}, common={"A1": 1.470, "A2": 1.449}),
}

REPORT = {
    "gain_i":   {"tt": -0.046, "ss": -0.107, "ff": -0.015},
    "noise_i":  {"tt": 62.3,   "ss": 72.2,   "ff": 51.8},
    "idd":      {"tt": 0.576,  "ss": 0.622,  "ff": 0.498},
    "offset_i": {"tt": 1.48,   "ss": 1.60,   "ff": 1.16},
    "offset_q": {"tt": 1.16,   "ss": 1.78,   "ff": 0.91},
    "iq_gain":  {"tt": 0.0338, "ss": 0.0309, "ff": 0.0385},
}

NAMED = {
    "f3db_khz":           "ss",
    "f3db_code0_khz":     "ss",
    "f3db_code31_khz":    "ff",
    "gain_db":            "ss",
    "noise_uv":           "ss",
    "offset_mv":          "ss",
    "iq_gain_db":         "ff",
    "idd_ma":             "ss",
    "op_vce_max_v":       "ff",
    "op_vce_min_v":       "ss",
    "op_load_headroom_v": "ss",
    "op_node_cm_v":       "ff",
}


def test_simulated_figures_of_runs_alone():
    figures = proof.simulated_figures(RUNS)
    assert set(figures) == {"f3db_khz", "f3db_code0_khz", "f3db_code31_khz", "gain_db", "noise_uv",
                            "op_vce_max_v", "op_vce_min_v", "op_load_headroom_v", "op_node_cm_v"}
    assert figures["gain_db"] == {"tt": -0.044, "ss": -0.102, "ff": -0.015}
    assert figures["noise_uv"]["ss"] == 71.2

    # extremes of either cell, XINTA at tt and ss, XINA at ff
    assert figures["op_vce_max_v"] == {"tt": 0.64, "ss": 0.56, "ff": 0.74}
    assert figures["op_vce_min_v"] == {"tt": 0.61, "ss": 0.53, "ff": 0.70}

    # least headroom, A2 at tt and ss, A1 at ff
    assert figures["op_load_headroom_v"] == {"tt": 0.49, "ss": 0.23, "ff": 0.75}

    # the node farthest from the output common mode, below it at ss and above it at ff
    assert figures["op_node_cm_v"] == {"tt": 1.447, "ss": 1.440, "ff": 1.470}


def test_simulated_figures_with_a_report():
    figures = proof.simulated_figures(RUNS, REPORT)
    assert set(figures) == set(proof.WORST_FIGURES)
    assert figures["gain_db"] == REPORT["gain_i"]
    assert figures["noise_uv"] == REPORT["noise_i"]
    assert figures["idd_ma"] == REPORT["idd"]
    assert figures["iq_gain_db"] == REPORT["iq_gain"]

    # the larger offset of the two channels, I at tt and ff, Q at ss
    assert figures["offset_mv"] == {"tt": 1.48, "ss": 1.78, "ff": 1.16}


def test_picks_of_the_right_names_pass():
    limits = proof.bound_limits()
    short = proof.picks("chosen", NAMED, proof.simulated_figures(RUNS), limits, proof.SHORT_FIGURES)
    full = proof.picks("chosen", NAMED, proof.simulated_figures(RUNS, REPORT), limits, proof.WORST_FIGURES)
    assert len(short) == len(proof.SHORT_FIGURES)
    assert len(full) == len(proof.WORST_FIGURES)
    assert [item.key for item in short + full if not item.passed] == []
    assert all(item.simulated == item.predicted for item in full)


@pytest.mark.parametrize("figure, swapped, report", [
    ("noise_uv",           "ff", None),
    ("f3db_code31_khz",    "tt", None),
    ("f3db_code0_khz",     "ff", None),
    ("op_load_headroom_v", "tt", None),
    ("offset_mv",          "ff", REPORT),
    ("idd_ma",             "ff", REPORT),
])
def test_picks_of_a_swapped_name_fail(figure, swapped, report):
    named = {**NAMED, figure: swapped}
    figures = proof.WORST_FIGURES if report else proof.SHORT_FIGURES + ("op_load_headroom_v",)
    result = proof.picks("chosen", named, proof.simulated_figures(RUNS, report), proof.bound_limits(), figures)
    assert [item.figure for item in result if not item.passed] == [f"{proof.PICK}{figure}"]


# ------------------------------------------------------------------------------
# 6 Signoff run
# ------------------------------------------------------------------------------
# tests/cases/proof_run is a copy of build/signoff/lpf: report.json and
# spec/values.csv whole, the ac logs cut to the lines around the search
def test_signoff_run_of_the_chosen_point():
    netlist, report = proof.read_report(RUN, CORNERS)
    assert netlist == "schematic"
    assert report["noise_i"] == {"tt": 62.2763, "ss": 72.1716, "ff": 51.776}
    assert report["idd"]["ss"] == 0.621814
    assert max(report["offset_i"].values()) == pytest.approx(1.7827999781515198)
    assert {corner: proof.bench_code(RUN, corner) for corner in CORNERS} == BENCH_CODES


# ------------------------------------------------------------------------------
# 7 Noise by hand
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def chosen():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        table = _design()
        by_corner, trim, states = proof.model(table)
    return table, by_corner, trim, states


def test_input_cell_noise_by_hand(chosen):
    """Thermal noise of in_A at ss, by hand and by the sizer.

    The hand figure takes k, q and the corner's temperature and the cell's
    Re and It, forms 4kT(Re + kT/q/It) and integrates it with the sizer's
    weight of in_A from 10 kHz to 1 MHz. The sizer's figure is its
    contribution of in_A less the integral of the Re flicker part that
    cell_noise adds, each weighted alike. The weight of the input cell is
    G z / H, which is 1 since H = G z through the input cell alone.
    """
    table, by_corner, trim, states = chosen
    state = states["ss"]
    code = int(table["filter"]["predicted"]["ss"]["code"])
    freq = problem.NOISE_FREQ
    role = state.role["gm_cell"]

    # weights at the sizer's code
    capacitance = state.capacitance(trim.scale(np.full(state.count, code)))
    voltages, transimpedance = gmc.solve(state.cells, state.gains, state.conductance, capacitance, freq)
    weight = gmc.cell_weights(state.cells, state.gains, voltages, transimpedance)["in_A"]
    assert weight[0, 0] == pytest.approx(1.0, rel=0.02)

    # sizer's contribution, thermal part alone
    _, contributions = problem.noise_figure(state, voltages, transimpedance)
    assert contributions["in_A"][0] == pytest.approx(by_corner["ss"]["contributions"]["in_A"][0], rel=1e-9)
    drop = role["it"][:, None] * role["re"][:, None] / 2
    flicker = 2 * cell.rppd_flicker(state.process, drop, role["re_w"][:, None], role["re_l"][:, None], freq)
    thermal_power = (contributions["in_A"][0] * 1e-6) ** 2 - gmc.integrate(freq, flicker * weight)[0]
    sizer_uv = 1e6 * math.sqrt(thermal_power)

    # hand figure
    kelvin = state.process.corner.temp + KELVIN
    assert state.process.corner.temp == 85.0
    re_ohm, it_a = float(role["re"][0]), float(role["it"][0])
    density = 4 * BOLTZMANN * kelvin * (re_ohm + BOLTZMANN * kelvin / CHARGE / it_a)
    hand_uv = 1e6 * math.sqrt(density * float(gmc.integrate(freq, weight[0])))

    assert sizer_uv == pytest.approx(hand_uv, rel=0.01)
    assert hand_uv == pytest.approx(1e6 * math.sqrt(density * (freq[-1] - freq[0])), rel=0.01)


# ------------------------------------------------------------------------------
# 8 Code steps of the chosen point
# ------------------------------------------------------------------------------
def test_code_steps_of_the_chosen_point(chosen):
    table, _, trim, states = chosen
    predicted = table["filter"]["predicted"]
    allowed = {corner: proof.allowed_steps(proof.code_step(states, trim, corner, int(predicted[corner]["code"])))
               for corner in CORNERS}
    assert allowed == {"tt": 3, "ss": 3, "ff": 4}

    # the signoff run's codes lie within them
    for corner in CORNERS:
        gap = proof.code_gap("chosen", corner, predicted[corner]["code"], BENCH_CODES[corner], allowed[corner])
        assert gap.passed
        assert gap.error == 2


# ------------------------------------------------------------------------------
# 9 Operating points of the other points
# ------------------------------------------------------------------------------
def _fake_point(monkeypatch, tmp_path, first_fails):
    calls = []

    def simulate(title, cells, corners_inc, predicted, corners, folder, noise, workers):
        calls.append(Path(corners_inc).name)
        if first_fails and len(calls) == 1:
            raise proof.ProofError("ngspice reported a failure: no convergence")
        return {"tt": {"source": Path(corners_inc).name}}

    def point_cells(table, folder):
        Path(folder).mkdir(parents=True)
        return "design", Path(folder) / "cells.spice"

    monkeypatch.setattr(proof, "point_cells", point_cells)
    monkeypatch.setattr(proof, "simulate", simulate)
    monkeypatch.setattr(proof.lpf_bench, "operating_points", lambda *args, **kwargs: {"tt": {}})
    monkeypatch.setattr(proof.lpf_bench, "corner_lines", lambda *args: ["* corner file"])
    notes = []
    table = {"filter": {"predicted": {}}}
    runs = proof.other_point("rppd_least_area", table, {"tt": None}, tmp_path / "point", 1, notes)
    return runs, calls, notes


def test_other_point_starts_from_the_chosen_nodesets(monkeypatch, tmp_path):
    runs, calls, notes = _fake_point(monkeypatch, tmp_path, first_fails=False)
    assert calls == ["lpf_corners.inc"]
    assert runs["tt"]["source"] == "lpf_corners.inc"
    assert "from the chosen point's nodesets" in notes[0]


def test_other_point_falls_back_to_a_supply_ramp(monkeypatch, tmp_path):
    runs, calls, notes = _fake_point(monkeypatch, tmp_path, first_fails=True)
    assert calls == ["lpf_corners.inc", "lpf_corners.inc"]
    assert (tmp_path / "point" / "lpf_corners.inc").read_text() == "* corner file\n"
    assert "supply ramp" in notes[0]


def test_decks_take_the_benches_simulator_options(tmp_path):
    assert proof.spice_options() == "pivtol=1e-15"
    assert ".options pivtol=1e-15" in proof.deck("proof", "cells.spice", "corners.inc", 13, noise=False)
    for text, message in (("", "sets no"), ("[spice]\noptions = 1\n", "sets no"), ("[spice\n", "is not TOML")):
        path = tmp_path / "lpf.toml"
        path.write_text(text)
        with pytest.raises(proof.ProofError, match=message):
            proof.spice_options(path)
    with pytest.raises(proof.ProofError, match="does not exist"):
        proof.spice_options(tmp_path / "none.toml")
