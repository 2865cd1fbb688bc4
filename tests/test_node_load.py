# ==============================================================================
# test_node_load.py  node loads: measurement code and benches
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from coast_sizer import cellbench, design, kit, spice
from coast_sizer.cells import node_load
from coast_sizer.filter import cell

from conftest import CASES, workers

NAMES = ("node_load1", "node_load2")


# ------------------------------------------------------------------------------
# Sizes and netlist
# ------------------------------------------------------------------------------
def test_cmfb_tail_keys_and_current():
    tail = node_load.cmfb_tail(design.load())
    assert set(tail) == {"w_um", "l_um", "ng", "rs_w_um", "rs_l_um", "current_ua"}
    loads = design.load().filter["node_loads"]
    assert tail["current_ua"] == pytest.approx(max(n["cmfb"]["current_ua"] for n in loads.values()))


@pytest.mark.parametrize("name, node", [("node_load1", "A1"), ("node_load2", "A2")])
def test_every_cmfb_tail_shares_the_gate_line(name, node):
    # equal current density and equal degeneration drop give every tail the VBC of the replica
    reference, tail = node_load.cmfb_tail(design.load()), node_load.cmfb_tail(design.load(), name)
    assert tail["current_ua"] == pytest.approx(design.load().filter["node_loads"][node]["cmfb"]["current_ua"])
    assert tail["w_um"] / tail["current_ua"] == pytest.approx(reference["w_um"] / reference["current_ua"])
    assert tail["rs_l_um"] * tail["current_ua"] == pytest.approx(reference["rs_l_um"] * reference["current_ua"],
                                                                  rel=1e-3)


def test_cmfb_tail_off_the_finger_grid_fails():
    with pytest.raises(Exception, match="finger grid"):
        node_load._tail(12.0)


@pytest.mark.parametrize("name, node", [("node_load1", "A1"), ("node_load2", "A2")])
def test_netlist_takes_the_design_file_sizes(name, node):
    sizes = design.load().filter["node_loads"][node]
    text = "\n".join(node_load.lines(design.load(), name))
    assert f".subckt {name} OUTP OUTN VCM VBC VDD VSS" in text
    assert f"XMLP OUTP G SP VDD sg13_hv_pmos w={sizes['pmos']['w_um']:g}u l={sizes['pmos']['l_um']:g}u" in text
    assert f"XRLN SN VDD VSS rppd w={sizes['degeneration']['w_um']:g}u l={sizes['degeneration']['l_um']:g}u" in text
    # no resistor across the node
    assert not any(line.split()[1:3] in (["OUTP", "OUTN"], ["OUTN", "OUTP"]) for line in text.splitlines()
                   if line.startswith("XR"))


def test_replica_current_times_its_ratio_is_the_load_current():
    for name, node in (("node_load1", "A1"), ("node_load2", "A2")):
        copy = node_load.replica(design.load(), name)
        load = design.load().filter["node_loads"][node]
        assert copy["current_ua"] / copy["ratio"] == pytest.approx(load["current_ua"])
        assert copy["w_um"] / load["pmos"]["w_um"] == pytest.approx(copy["ratio"], rel=0.01)


def test_committed_netlists_are_current():
    for name in NAMES:
        lines = node_load.lines(design.load(), name)
        assert Path(f"cells/{name}.spice").read_text() == "\n".join(lines) + "\n"


def test_unknown_cell_fails():
    with pytest.raises(Exception, match="no node load"):
        node_load.lines(design.load(), "node_load3")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def test_limits_just_past_and_inside():
    assert not node_load.above("pm", 44.99, node_load.PHASE_MARGIN_DEG).passed
    assert node_load.above("pm", 45.01, node_load.PHASE_MARGIN_DEG).passed
    assert not node_load.above("ugf", 0.999e6, node_load.UGF_MIN_HZ).passed
    assert node_load.above("ugf", 1.001e6, node_load.UGF_MIN_HZ).passed
    assert not node_load.above("ugf", 4.99e6, node_load.UGF_TARGET_HZ).passed
    assert node_load.above("ugf", 5.01e6, node_load.UGF_TARGET_HZ).passed
    assert not cellbench.below("settle", 1.001e-6, node_load.SETTLE_MAX_S).passed
    assert cellbench.below("settle", 0.999e-6, node_load.SETTLE_MAX_S).passed
    assert not cellbench.below("ringing", 0.301, node_load.RINGING_MAX).passed
    assert cellbench.below("ringing", 0.299, node_load.RINGING_MAX).passed


@pytest.mark.parametrize("value, passed", [(1.3999, False), (1.4001, True), (1.4999, True), (1.5001, False)])
def test_output_common_mode_window(value, passed):
    assert node_load.between("vcm", value, node_load.VCM_LOW_V, node_load.VCM_HIGH_V).passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_rout_within_twenty_percent(ratio, passed):
    assert cellbench.within("rout", 50e6 * ratio, 50e6, node_load.ROUT_PERCENT).passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_sigma_within_twenty_five_percent(ratio, passed):
    assert cellbench.within("sigma", 1e-3 * ratio, 1e-3, node_load.SIGMA_PERCENT).passed is passed


def test_lowest_in_both_orders():
    assert node_load.lowest({"a": 50.0, "b": 40.0}) == ("b", 40.0)
    assert node_load.lowest({"b": 40.0, "a": 50.0}) == ("b", 40.0)
    with pytest.raises(cellbench.BenchError):
        node_load.lowest({})
    with pytest.raises(cellbench.BenchError):
        node_load.lowest({"a": float("nan")})


# ------------------------------------------------------------------------------
# Loop gain and step figures
# ------------------------------------------------------------------------------
def _loop(gain, poles):
    freq = np.logspace(4, 9, 201)
    response = gain * np.ones_like(freq, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return np.column_stack([freq, np.abs(response), np.degrees(np.unwrap(np.angle(response)))])


def test_crossing_of_two_poles():
    # 1000 at DC, poles at 10 kHz and 20 MHz: |T| = 1 near 10 MHz
    table = _loop(1000, (1e4, 20e6))
    ugf, margin = node_load.crossing(table)
    expected = 20e6 * math.sqrt((math.sqrt(1 + 4 * (1e7 / 20e6) ** 2) - 1) / 2)
    assert ugf == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugf / 1e4) + math.atan(ugf / 20e6)), abs=0.5)


def test_crossing_without_gain_and_without_crossing():
    assert node_load.crossing(_loop(0.5, (1e4,))) == (0.0, 0.0)
    with pytest.raises(cellbench.BenchError):
        node_load.crossing(_loop(1e9, (1e4,)))


def _step(zeta, omega, start=0.2e-6):
    time = np.linspace(0, 1.2e-6, 2401)
    after = np.clip(time - start, 0, None)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta**2)
        value = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                      + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    else:
        value = 1 - np.exp(-omega * after)
    return np.column_stack([time, 1.45 + 5e-3 * value])


def test_settling_of_a_first_order_step():
    settle, ringing = node_load.settling(_step(1.0, 2 * math.pi * 5e6), 0.2e-6)
    assert settle == pytest.approx(math.log(1 / node_load.SETTLE_BAND) / (2 * math.pi * 5e6), rel=0.05)
    assert ringing == 0.0


def test_ringing_of_an_underdamped_step():
    # successive extremes of a second-order step fall by exp(-pi zeta / sqrt(1 - zeta^2))
    zeta = 0.3
    _, ringing = node_load.settling(_step(zeta, 2 * math.pi * 10e6), 0.2e-6)
    assert ringing == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), rel=0.05)


def test_step_that_never_settles_and_a_table_without_a_start():
    time = np.linspace(0, 1.4e-6, 141)
    table = np.column_stack([time, 1.45 + 1e-3 * np.sin(2 * math.pi * 20e6 * time) * (time > 0.2e-6)
                             + 1e-3 * (time > 0.2e-6)])
    settle, _ = node_load.settling(table, 0.2e-6)
    assert settle > node_load.SETTLE_MAX_S
    with pytest.raises(cellbench.BenchError):
        node_load.settling(table, 0.0)


# ------------------------------------------------------------------------------
# Worst picks through evaluate
# ------------------------------------------------------------------------------
def _result(margin, ugf, settle=1e-7, ringing=0.1):
    return {"ugf_hz": ugf, "pm_deg": margin, "settle_s": settle, "ringing": ringing, "c_node": 3e-12,
            "gbw_hz": ugf, "hand_ugf_hz": ugf, "vout_cm": 1.45, "vsd_p": 0.7, "vsd_n": 0.7, "vdsat_p": 0.2,
            "vdsat_n": 0.2, "gm_pair": 4e-4, "i_load": 26e-6, "i_rep": 52e-6, "gm_rep": 4e-4,
            "cg_load": 5e-13, "cg_rep": 1e-12}


def _evaluate(order):
    results = {("a1", 0): _result(50.0, 9e6, ringing=0.2), ("b1", 31): _result(70.0, 4e6, settle=3e-7)}
    runs = {"ff": {key: results[key] for key in order}}
    routs = {"ff": {"a1": {"rout_diff": 50e6, "ugf_i_hz": 9e6, "pm_i_deg": 50.0}}}
    sizer = {"ff": {0: {"gds": 4e-8, "sigma": 1e-3}}}
    return node_load.evaluate(design.load(), "node_load1", {"ff": {}}, runs, routs, sizer)


@pytest.mark.parametrize("order", [(("a1", 0), ("b1", 31)), (("b1", 31), ("a1", 0))])
def test_worst_picks_in_both_orders(order):
    figures, checks = _evaluate(order)
    values = figures["ff"]
    assert (values["pm_worst_deg"], values["pm_worst_at"]) == (50.0, "a1 code 0")
    assert (values["ugf_worst_hz"], values["ugf_worst_at"]) == (4e6, "b1 code 31")
    assert (values["settle_worst_s"], values["settle_worst_at"]) == (3e-7, "b1 code 31")
    assert (values["ringing_worst"], values["ringing_worst_at"]) == (0.2, "a1 code 0")
    failed = [check.name for check in checks if not check.passed]
    assert failed == ["ff least UGF against the 5 MHz target (b1 code 31)"]


def test_saturation_margin_picks_the_smaller_side():
    for first, second, side in ((0.6, 0.7, "P"), (0.7, 0.6, "N")):
        results = {("a1", 0): {**_result(50.0, 9e6), "vsd_p": first, "vsd_n": second}}
        figures, _ = node_load.evaluate(design.load(), "node_load1", {"ff": {}}, {"ff": results},
                                        {"ff": {"a1": {"rout_diff": 50e6, "ugf_i_hz": 9e6, "pm_i_deg": 50.0}}},
                                        {"ff": {0: {"gds": 4e-8, "sigma": 1e-3}}})
        assert figures["ff"]["saturation_margin_side"] == side
        assert figures["ff"]["saturation_margin_v"] == pytest.approx(min(first, second) - 0.2)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cellbench.BenchError, match="does not exist"):
        node_load.characterise(design.load(), "node_load1", tmp_path / "none.spice", kit.corners(), tmp_path)


def test_netlist_without_a_load_fails():
    with pytest.raises(cellbench.BenchError, match="no load source"):
        node_load.probes(CASES / "node_load_no_load.spice", "node_load1")


def _mc_run(tmp_path, body):
    corner = kit.corners()["tt"]
    process = cell.processes()["tt"]
    header = spice.header_lines(corner, Path("cells/node_load1.spice").resolve(),
                                node_load.bench_params(design.load(), "node_load1", process))
    return spice.run(spice.Run(tmp_path / "run", body, header, node_load.MC_FIGURES))


def test_bench_that_prints_no_figure_fails(tmp_path):
    body = node_load._deck("node_load_mc.sp", {"%DUT%": "node_load1"}).replace('echo "i_n = $&i_n"\n', "")
    with pytest.raises(spice.SimulationError, match="no figure i_n"):
        _mc_run(tmp_path, body)


def test_ngspice_failure_fails(tmp_path):
    body = (CASES / "node_load_broken.sp").read_text()
    with pytest.raises(spice.SimulationError):
        _mc_run(tmp_path, body)


def test_bench_only_array_holds_the_design_capacitance(tmp_path):
    path = node_load.bench_array(design.load(), "a1", "A", tmp_path / "array.spice")
    text = path.read_text()
    trim = design.load().filter["trim"]
    nominal = design.load().filter["biquads"]["A"]["array1_pf"] * 1e-12
    floating = float(text.split("CF OUTP OUTN ")[1].split()[0])
    grounded = float(text.split("CGP OUTP VSS ")[1].split()[0])
    assert floating + grounded / 2 == pytest.approx(trim["code0_scale"] * nominal, rel=1e-4)


# ------------------------------------------------------------------------------
# Benches on the schematic and the extracted netlist
# ------------------------------------------------------------------------------
# The extracted node loads run with the schematic arrays here, because the
# arrays' own RC extraction makes every run six times slower; the datasheet
# run of 'coast-sizer bench --view extracted' uses the extracted arrays.
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
RESULTS = {}

UGF_MISS = {"node_load1": "miss of the 5 MHz target: least UGF UGF1_TEXT at b1 code 31 on both netlists",
            "node_load2": "miss of the 5 MHz target: least UGF UGF2_TEXT at a2 code 31 on both netlists"}


def _netlist(name, view):
    if view == "schematic":
        return ROOT / "cells" / f"{name}.spice"
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"build/extracted/{name}.spice is missing: run 'make extract' first")
    return path


def _bench(name, view, tmp_path_factory):
    # a failed run is kept, so that every test of it fails at once
    if (name, view) not in RESULTS:
        mismatch = ("tt",) if view == "schematic" else ()
        try:
            RESULTS[name, view] = node_load.characterise(
                design.load(), name, _netlist(name, view), kit.corners(), tmp_path_factory.mktemp(f"{name}_{view}"),
                workers=workers(), mismatch_corners=mismatch, array_view="schematic")
        except spice.SimulationError as error:
            RESULTS[name, view] = error
    if isinstance(RESULTS[name, view], Exception):
        raise RESULTS[name, view]
    return RESULTS[name, view]


def _check(checks, start):
    found = [check for check in checks if check.name.startswith(start)]
    assert len(found) == 1, f"{len(found)} checks start with '{start}'"
    return found[0]


def _named(checks, *parts):
    found = [check for check in checks if all(part in check.name for part in parts)]
    assert len(found) == 1, f"{len(found)} checks hold {parts}"
    return found[0]


def _cases(marks=lambda name, corner: ()):
    return [pytest.param(name, view, corner, id=f"{name}-{view}-{corner}", marks=list(marks(name, corner)))
            for name in NAMES for view in ("schematic", "extracted") for corner in CORNERS]


def _ugf_marks(name, corner):
    return [pytest.mark.xfail(reason=UGF_MISS[name], strict=True)]


@pytest.mark.parametrize("name, view, corner", _cases())
def test_phase_margin(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} least phase margin").passed


@pytest.mark.parametrize("name, view, corner", _cases())
def test_unity_gain_frequency(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} least unity-gain frequency").passed


@pytest.mark.parametrize("name, view, corner", _cases(_ugf_marks))
def test_unity_gain_frequency_target(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} least UGF against the 5 MHz target").passed


@pytest.mark.parametrize("name, view, corner", _cases())
def test_step_settles_without_ringing(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} longest CM step settling").passed
    assert _check(checks, f"{corner} largest CM step ringing").passed


@pytest.mark.parametrize("name, view, corner", _cases())
def test_output_common_mode_and_saturation(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} output common mode").passed
    assert _check(checks, f"{corner} load VSD over VDSsat").passed


@pytest.mark.parametrize("name, view, corner", _cases())
def test_rout_against_the_sizer(name, view, corner, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, f"{corner} differential Rout").passed


@pytest.mark.parametrize("name", NAMES)
def test_mismatch_sigma_against_the_sizer(name, tmp_path_factory):
    figures, checks = _bench(name, "schematic", tmp_path_factory)
    assert figures["tt"]["mismatch_samples"] == 50
    assert _check(checks, "tt source current sigma").passed


@pytest.mark.parametrize("name, view", [(name, view) for name in NAMES for view in ("schematic", "extracted")])
def test_loop_gain_against_hand_and_current_injection(name, view, tmp_path_factory):
    _, checks = _bench(name, view, tmp_path_factory)
    assert _check(checks, "tt |T| f at 1 MHz").passed
    assert _named(checks, "by current against voltage injection").passed


@pytest.mark.parametrize("name, view", [(name, view) for name in NAMES for view in ("schematic", "extracted")])
def test_loop_against_the_sizers_model(name, view, tmp_path_factory):
    # the sizer's loop model within 20 % and 5 degrees at the code of least capacitance
    _, checks = _bench(name, view, tmp_path_factory)
    ugf = _named(checks, "UGF", "against the sizer's loop model")
    margin = _named(checks, "phase margin", "against the sizer's loop model")
    assert ugf.passed, ugf
    assert margin.passed, margin


def test_model_margin_check_just_inside_and_past():
    assert node_load.within_degrees("pm", 50.0, 45.01, 5.0).passed
    assert not node_load.within_degrees("pm", 50.0, 44.99, 5.0).passed
    assert not node_load.within_degrees("pm", 44.99, 50.0, 5.0).passed
    with pytest.raises(cellbench.BenchError):
        node_load.within_degrees("pm", float("nan"), 50.0, 5.0)


@pytest.mark.parametrize("name", NAMES)
def test_extracted_cell_follows_the_schematic(name, tmp_path_factory):
    # wiring adds a little capacitance to the gate line and the outputs
    schematic, _ = _bench(name, "schematic", tmp_path_factory)
    extracted, _ = _bench(name, "extracted", tmp_path_factory)
    for corner in CORNERS:
        assert extracted[corner]["pm_worst_deg"] == pytest.approx(schematic[corner]["pm_worst_deg"], abs=3)
        assert extracted[corner]["ugf_worst_hz"] == pytest.approx(schematic[corner]["ugf_worst_hz"], rel=0.1)
        # with one gate bus the extracted Rout was a third lower (review case N5)
        assert extracted[corner]["rout_diff"] == pytest.approx(schematic[corner]["rout_diff"], rel=0.05)
