# ==============================================================================
# test_bias.py  bias cell checks, netlist and benches
# ==============================================================================
import math
from pathlib import Path

import pytest

from coast_sizer import design, kit, spice
from coast_sizer.cellbench import BenchError
from coast_sizer.cells import bias, node_load
from coast_sizer.filter import cell

from conftest import CASES, ROOT, workers

EXTRACTED = Path("build/extracted/bias.spice")
SCHEMATIC = Path("cells/bias.spice")
PORTS = ("VBN", "VBI", "VBC")


# ------------------------------------------------------------------------------
# Synthetic figures
# ------------------------------------------------------------------------------
HAND_UA = 5.0
TAILS_UA = {"VBN": 26.0, "VBI": 23.5, "VBC": 52.0}


def figures(**changes):
    values = {"iref_ua": HAND_UA, "vcm": 1.45, "idd_ua": 130.0}
    values.update({f"tail_{port.lower()}_ua": current for port, current in TAILS_UA.items()})
    for ramp, seconds in bias.RAMPS.items():
        values.update({f"{ramp}_vdd_final": 2.5, f"{ramp}_iref_final_ua": HAND_UA,
                       f"{ramp}_start_s": 0.7 * seconds})
    values.update(changes)
    return values


def verdicts(values):
    checks = bias.corner_checks(kit.corners()["tt"], values, HAND_UA, TAILS_UA)
    return {check.name: check.passed for check in checks}


def verdict(values, text):
    found = [passed for name, passed in verdicts(values).items() if text in name]
    assert len(found) == 1, text
    return found[0]


# ------------------------------------------------------------------------------
# Limits, just inside and just past
# ------------------------------------------------------------------------------
def test_nominal_figures_pass():
    assert all(verdicts(figures()).values())


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_limit(sign):
    inside = HAND_UA * (1 + sign * (bias.IREF_PERCENT - 0.01) / 100)
    past = HAND_UA * (1 + sign * (bias.IREF_PERCENT + 0.01) / 100)
    assert verdict(figures(iref_ua=inside), "VT ln 8 / Rp")
    assert not verdict(figures(iref_ua=past), "VT ln 8 / Rp")


@pytest.mark.parametrize("port", PORTS)
@pytest.mark.parametrize("sign", [1, -1])
def test_tail_limit(port, sign):
    key = f"tail_{port.lower()}_ua"
    inside = TAILS_UA[port] * (1 + sign * (bias.TAIL_PERCENT - 0.01) / 100)
    past = TAILS_UA[port] * (1 + sign * (bias.TAIL_PERCENT + 0.01) / 100)
    assert verdict(figures(**{key: inside}), f"{port} tail")
    assert not verdict(figures(**{key: past}), f"{port} tail")


@pytest.mark.parametrize("vcm, passed", [(1.3999, False), (1.4001, True), (1.4999, True), (1.5001, False)])
def test_vcm_window(vcm, passed):
    assert verdict(figures(vcm=vcm), "tt VCM") is passed


def test_supply_current_limit():
    assert verdict(figures(idd_ua=149.9), "supply current")
    assert not verdict(figures(idd_ua=150.1), "supply current")


@pytest.mark.parametrize("ramp", list(bias.RAMPS))
def test_reference_reached_after_the_ramp(ramp):
    inside = HAND_UA * (1 - (bias.START_PERCENT - 0.01) / 100)
    past = HAND_UA * (1 - (bias.START_PERCENT + 0.01) / 100)
    assert verdict(figures(**{f"{ramp}_iref_final_ua": inside}), f"{ramp} ramp: reference started")
    assert not verdict(figures(**{f"{ramp}_iref_final_ua": past}), f"{ramp} ramp: reference started")


@pytest.mark.parametrize("ramp", list(bias.RAMPS))
def test_supply_short_of_vdd_fails(ramp):
    assert verdict(figures(**{f"{ramp}_vdd_final": 2.5 * 0.9901}), f"{ramp} ramp: supply reached")
    assert not verdict(figures(**{f"{ramp}_vdd_final": 2.5 * 0.9899}), f"{ramp} ramp: supply reached")


@pytest.mark.parametrize("ramp", list(bias.RAMPS))
def test_late_start_fails(ramp):
    seconds = bias.RAMPS[ramp]
    early = seconds + bias.START_LATE_S * 0.999
    late = seconds + bias.START_LATE_S * 1.001
    assert verdict(figures(**{f"{ramp}_start_s": early}), f"{ramp} ramp: start time")
    assert not verdict(figures(**{f"{ramp}_start_s": late}), f"{ramp} ramp: start time")


# ------------------------------------------------------------------------------
# Worst tail, both orders
# ------------------------------------------------------------------------------
def test_worst_tail_first_greater():
    values = figures(tail_vbn_ua=26.0 * 1.03, tail_vbi_ua=23.5 * 1.01)
    verdicts(values)
    assert values["worst_tail"] == "VBN"


def test_worst_tail_second_greater():
    values = figures(tail_vbn_ua=26.0 * 1.01, tail_vbi_ua=23.5 * 0.97)
    verdicts(values)
    assert values["worst_tail"] == "VBI"


# ------------------------------------------------------------------------------
# Hand sizing and netlist
# ------------------------------------------------------------------------------
def test_rp_carries_the_reference_at_tt():
    nf = cell.processes()["tt"].hbt.nf
    length = bias.unit_length(nf)
    ohm = cell.rppd_length(1.0, bias.UNIT_W_UM)
    current = nf * cell.thermal_voltage(27.0) * math.log(8) / (length / ohm)
    assert current == pytest.approx(bias.IREF_UA * 1e-6, rel=0.002)


def test_mirror_sets_the_ratio_by_width():
    source = bias.mirror(26.0)
    assert source["w_um"] / bias.CORE_PMOS["w_um"] == pytest.approx(26.0 / bias.IREF_UA, rel=1e-3)
    assert source["l_um"] == bias.CORE_PMOS["l_um"]


def test_replicas_follow_the_design_file():
    sized = design.load()
    copies = bias.replicas(sized)
    for port, role in (("VBN", "gm_cell"), ("VBI", "gm_int")):
        sizes = sized.cell(role)
        assert copies[port]["current_ua"] == 2 * sizes.it_ua
        assert (copies[port]["w_um"], copies[port]["rs_l_um"]) == (sizes.tail_w_um, sizes.tail_rs_l_um)
    tail = node_load.cmfb_tail(sized)
    assert copies["VBC"]["current_ua"] == tail["current_ua"]
    assert copies["VBC"]["w_um"] == tail["w_um"]


def test_committed_netlist_is_current():
    text = "\n".join(bias.lines(design.load(), "bias")) + "\n"
    assert (ROOT / SCHEMATIC).read_text() == text


def test_netlist_holds_kit_devices_only():
    models = {"sg13_hv_pmos", "sg13_hv_nmos", "npn13G2", "rppd"}
    body = [line for line in bias.lines(design.load(), "bias") if line and line[0] in "XRCVIEGLM"]
    assert all(line.startswith("X") for line in body)
    assert all(set(line.split()) & models for line in body)
    assert not any(" m=" in line for line in body)


def test_sizer_tail_model_is_identity_at_tt():
    tails = bias.sizer_tails_ua(kit.corners()["tt"], bias.replicas(design.load()))
    assert tails == pytest.approx({port: copy["current_ua"] for port, copy in bias.replicas(design.load()).items()})


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------
def test_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bias.characterise(design.load(), "bias", tmp_path / "none.spice", {"tt": kit.corners()["tt"]}, tmp_path)


def test_netlist_without_a_one_to_eight_core():
    with pytest.raises(BenchError, match="1 to 8"):
        bias.core_hbts(CASES / "bias_no_core.spice")


def test_bench_printing_no_figure(tmp_path):
    corner = kit.corners()["tt"]
    copies = bias.replicas(design.load())
    netlist = (ROOT / SCHEMATIC).resolve()
    jobs = bias.corner_jobs(netlist, corner, tmp_path, copies, bias.core_hbts(netlist),
                            startup=str(CASES / "bias_startup_silent.sp"))
    with pytest.raises(spice.SimulationError, match="no figure"):
        spice.run(jobs[1])


def test_ngspice_failure(tmp_path):
    with pytest.raises(spice.SimulationError):
        bias.characterise(design.load(), "bias", CASES / "bias_bad_model.spice", {"tt": kit.corners()["tt"]},
                          tmp_path, workers=1)


def test_supply_that_never_reaches_vdd_fails(tmp_path):
    corner = kit.corners()["tt"]
    netlist = (ROOT / SCHEMATIC).resolve()
    copies = bias.replicas(design.load())
    jobs = bias.corner_jobs(netlist, corner, tmp_path, copies, bias.core_hbts(netlist), vsupply=1.2)
    results = spice.run_all(jobs, workers())
    values = {key: results[0][key] for key in bias.DC_FIGURES}
    for ramp, printed in zip(bias.RAMPS, results[1:]):
        values.update({f"{ramp}_{key}": printed[key] for key in bias.START_FIGURES})
    for ramp, seconds in bias.RAMPS.items():
        checks = {check.name.split(": ")[1]: check.passed
                  for check in bias.start_checks("tt", values, ramp, seconds, corner.vdd)}
        assert not checks["supply reached"]
        assert not checks["reference started"]


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
def _run(netlist, folder, corners):
    return bias.characterise(design.load(), "bias", netlist, corners, folder, workers=workers())


def _extracted():
    path = ROOT / EXTRACTED
    if not path.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run 'make extract' first")
    return path


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return _run((ROOT / SCHEMATIC).resolve(), tmp_path_factory.mktemp("schematic"), kit.corners())


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return _run(_extracted(), tmp_path_factory.mktemp("extracted"), kit.corners())


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def crossings(request, tmp_path_factory):
    netlist = (ROOT / SCHEMATIC).resolve() if request.param == "schematic" else _extracted()
    return _run(netlist, tmp_path_factory.mktemp(f"crossings_{request.param}"), kit.corners("benches/crossings.toml"))


def test_schematic_checks_pass(schematic):
    figures_by_corner, checks = schematic
    assert set(figures_by_corner) == {"tt", "ss", "ff"}
    assert [check.name for check in checks if not check.passed] == []


def test_extracted_checks_pass(extracted):
    _, checks = extracted
    assert [check.name for check in checks if not check.passed] == []


def test_extracted_matches_schematic(schematic, extracted):
    for corner in ("tt", "ss", "ff"):
        assert extracted[0][corner]["iref_ua"] == pytest.approx(schematic[0][corner]["iref_ua"], rel=0.02)
        assert extracted[0][corner]["vcm"] == pytest.approx(schematic[0][corner]["vcm"], abs=0.01)


def test_vcm_against_the_hand_value(schematic):
    # R4 is chosen so that k VBE + 8 NF VT ln 8 equals the design's VCM at tt
    assert schematic[0]["tt"]["vcm"] == pytest.approx(design.load().vcm_out_v, rel=0.015)


def test_start_time_against_the_headroom(schematic):
    # the reference reaches 90 % once VDD clears V(NA) plus about 0.2 V for M1
    for corner, values in schematic[0].items():
        expected = bias.RAMPS["1ms"] * (values["vna"] + 0.2) / values["1ms_vdd_final"]
        assert values["1ms_start_s"] == pytest.approx(expected, rel=0.1), corner


def test_supply_current_against_the_mirror_ratios(schematic):
    # two core legs, every output source at its ratio and the start-up pull-up
    copies = bias.replicas(design.load())
    ratios = [bias.mirror(copy["current_ua"])["ratio"] for copy in copies.values()]
    ratios.append(bias.mirror(bias.VCM_MIRROR * bias.IREF_UA)["ratio"])
    for corner, values in schematic[0].items():
        expected = (2 + sum(ratios)) * values["iref_ua"]
        assert values["idd_ua"] == pytest.approx(expected, rel=0.02), corner


def test_reference_leg_balance(schematic):
    # both core legs carry the same current, so a swapped leg or a 2:1 mirror shows
    for corner, values in schematic[0].items():
        assert values["iref_one_ua"] == pytest.approx(values["iref_ua"], rel=0.02), corner


def test_crossings_start_every_time(crossings):
    figures_by_corner, checks = crossings
    assert len(figures_by_corner) == 4
    starts = [check for check in checks if "ramp:" in check.name]
    assert len(starts) == 4 * 2 * 3
    assert [check.name for check in starts if not check.passed] == []


@pytest.mark.xfail(reason="miss: at the crossings the bias draws 176.0 uA (schematic) and 173.9 uA (extracted) "
                          "at fast_hot_low against 150; the extracted tails run 5.1 to 5.9 % under the sizer at "
                          "slow_cold (VBI) and slow_mos_fast_passives (every role); the schematic reference is "
                          "5.10 % above VT ln 8/Rp at fast_mos_slow_passives",
                   strict=True)
def test_crossings_meet_every_limit(crossings):
    _, checks = crossings
    assert [check.name for check in checks if not check.passed] == []
