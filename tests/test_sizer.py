# ==============================================================================
# test_sizer.py  filter synthesis, network algebra and sizing problem
# ==============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from coast_sizer import cli
from coast_sizer import design as design_file
from coast_sizer.filter import butterworth, cell, gmc, problem, sizing
from coast_sizer.models import nthpower

from conftest import CASES

KT4_27 = 4 * cell.BOLTZMANN * (27 + cell.KELVIN)


@pytest.fixture(scope="module")
def processes():
    return cell.processes()


@pytest.fixture(scope="module")
def sized(processes):
    x, damping_cell = sizing.point(design_file.load("design/lpf.json"))
    return (x, damping_cell) + problem.evaluate(x, processes, damping_cell)


def _equal_g_channel(g=63e-6, damping_cell=True):
    cells = gmc.elements(damping_cell)
    gains = {element.name: np.array([g]) for element in cells}
    omega = 2 * math.pi * 1e6
    low, high = (float(q) for q in butterworth.sections(4))
    capacitance = np.array([[low * g / omega, g / (omega * low), high * g / omega, g / (omega * high)]])
    return cells, gains, np.full((1, 4), 1e-15), capacitance


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
def test_biquad_q_in_exact_form():
    low, high = butterworth.sections(4)
    assert sympy.simplify(low - 1 / (2 * sympy.cos(sympy.pi / 8))) == 0
    assert sympy.simplify(high - 1 / (2 * sympy.cos(3 * sympy.pi / 8))) == 0


def test_odd_order_has_no_biquad_split():
    with pytest.raises(ValueError):
        butterworth.sections(3)


def test_equal_g_channel_is_butterworth():
    cells, gains, conductance, capacitance = _equal_g_channel()
    freq = np.array([1e3, 1e6, 2e6])
    voltages, _ = gmc.solve(cells, gains, conductance, capacitance, freq)
    magnitude = np.abs(gmc.transfer(voltages))[0]
    expected = butterworth.response(4, freq / 1e6)
    assert magnitude == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Noise referral (review case R2)
# ------------------------------------------------------------------------------
def _integrated(weights, resistance):
    freq = np.geomspace(10e3, 1e6, 2001)
    return freq, np.sqrt(gmc.integrate(freq, sum(weights.values()) * KT4_27 * resistance))[0]


def test_noise_of_82_kohm_cells_with_node_weights():
    cells, gains, conductance, capacitance = _equal_g_channel()
    freq = np.geomspace(10e3, 1e6, 2001)
    voltages, transimpedance = gmc.solve(cells, gains, conductance, capacitance, freq)
    weights = gmc.cell_weights(cells, gains, voltages, transimpedance)
    _, noise = _integrated(weights, 82e3)
    assert noise * 1e6 == pytest.approx(127.7, abs=0.2)


def test_flat_weights_miss_the_referred_noise():
    flat = math.sqrt(8 * KT4_27 * 82e3 * (1e6 - 10e3)) * 1e6
    assert flat == pytest.approx(104, abs=0.5)
    assert abs(flat - 127.7) > 0.2


def test_second_integrator_weight_follows_the_node_transfer():
    cells, gains, conductance, capacitance = _equal_g_channel()
    freq = np.array([100e3, 500e3])
    voltages, transimpedance = gmc.solve(cells, gains, conductance, capacitance, freq)
    weights = gmc.cell_weights(cells, gains, voltages, transimpedance)
    low = float(butterworth.sections(4)[0])
    assert weights["int_A"][0] == pytest.approx(np.abs(1 + 1j * low * freq / 1e6) ** 2, rel=1e-4)


# ------------------------------------------------------------------------------
# Sensitivity against a finite difference
# ------------------------------------------------------------------------------
def test_sensitivity_matches_a_finite_difference():
    cells, gains, conductance, capacitance = _equal_g_channel(damping_cell=False)
    conductance = conductance + np.array([[40e-6, 0, 25e-6, 0]])
    freq = [500e3]
    voltages, transimpedance = gmc.solve(cells, gains, conductance, capacitance, freq)
    sensitivity = gmc.sensitivities(cells, gains, capacitance, voltages, transimpedance, freq)
    base = gmc.transfer(voltages)[0, 0]
    for name in ("int_A", "fb_B"):
        changed = dict(gains, **{name: gains[name] * 1.0001})
        moved = gmc.transfer(gmc.solve(cells, changed, conductance, capacitance, freq)[0])[0, 0]
        assert (moved / base - 1) / 1e-4 == pytest.approx(sensitivity[name][0, 0], rel=1e-3)
    bigger = capacitance * np.array([[1, 1, 1.0001, 1]])
    moved = gmc.transfer(gmc.solve(cells, gains, conductance, bigger, freq)[0])[0, 0]
    assert (moved / base - 1) / 1e-4 == pytest.approx(sensitivity["C_B1"][0, 0], rel=1e-3)


# ------------------------------------------------------------------------------
# Offset of the node loads (review case R3)
# ------------------------------------------------------------------------------
def test_node_with_three_cells_carries_three_loads(sized, processes):
    x, _, _, _, synthesis, _ = sized
    state = problem.prepare(x, processes["tt"], problem.synthesise(x, processes, True), True)
    node1, node2 = state.loads[0]["current"][0], state.loads[1]["current"][0]
    it_cell = state.role["gm_cell"]["it"][0]
    it_int = state.role["gm_int"]["it"][0]
    assert node1 == pytest.approx(3 * it_cell)
    assert node2 == pytest.approx(it_int)


def test_load_offset_against_hand_calculation(sized, processes):
    x, damping_cell, _, _, synthesis, states = sized
    state = states["tt"]
    _, nodes = problem.offset_sources(state)
    load = state.loads[0]
    hand = load["current"][0] * math.sqrt(2) * load["sigma"][0] / 2
    assert nodes[0][0] == pytest.approx(hand)

    # referred to the input through node A1 the weight is 1/G_in^2 at DC
    voltages, transimpedance = gmc.solve(state.cells, state.gains, state.conductance,
                                         state.capacitance(np.ones(1)), [0.0])
    weight = gmc.node_weights(voltages, transimpedance)[0, 0, 0]
    assert math.sqrt(weight) * state.gains["in_A"][0] == pytest.approx(1.0, rel=0.02)


def test_cell_offset_against_hand_calculation(processes):
    hbt_only = cell.cell_offset(processes["tt"], np.array([16]), np.array([0.0]), np.array([12441.0]),
                                np.array([2.0]), np.array([47.85]))
    assert hbt_only[0] * 1e3 == pytest.approx(3.66 / 4, rel=0.01)


# ------------------------------------------------------------------------------
# Cell and bias equations against hand values
# ------------------------------------------------------------------------------
def test_g_tracks_one_over_r(processes):
    values = {}
    for name, process in processes.items():
        it = cell.tail_current(process, np.array([10e-6]))
        re_ohm = 2 * cell.rppd_at(process, 2.0, cell.rppd_length(5e3, 2.0))
        values[name] = cell.cell_g(process, np.array([64]), it, re_ohm, 0.7)[0] * cell.rppd_scale(process)
    assert values["ss"] == pytest.approx(values["tt"], rel=0.02)
    assert values["ff"] == pytest.approx(values["tt"], rel=0.02)


def test_g_against_hand_calculation(processes):
    process = processes["tt"]
    g = cell.cell_g(process, np.array([64]), np.array([10e-6]), np.array([10.7e3]), 0.7)[0]
    hand = 1 / (10.7e3 + 2 * cell.thermal_voltage(27) / 10e-6)
    assert g == pytest.approx(hand, rel=0.03)


def test_overdrive_carries_its_current(processes):
    process = processes["ss"]
    overdrive = cell.overdrive_for(process, "sg13_hv_pmos", np.array([40.0]), np.array([2.0]),
                                   np.array([30e-6]), np.array([0.6]))
    params = process.mos[("sg13_hv_pmos", 2.0)]
    vgs = -(nthpower.threshold(params, 0.0) + overdrive)
    current = -nthpower.drain_current(params, 40.0, 2.0, vgs, -0.6, 0.0, polarity=-1)
    assert current[0] == pytest.approx(30e-6, rel=1e-6)


def test_unfitted_length_fails(processes):
    with pytest.raises(design_file.DesignError, match="fitted lengths"):
        cell.overdrive_for(processes["tt"], "sg13_hv_nmos", np.array([10.0]), np.array([0.7]),
                           np.array([10e-6]), np.array([0.5]))


def test_vce_and_tail_room_against_hand_calculation(sized, processes):
    x, _, by_corner, _, _, states = sized
    state = states["ss"]
    role = state.role["gm_cell"]
    vbe = role["vbe"][0]
    mid = 1.35 - vbe - role["it"][0] * role["re"][0] / 2
    assert by_corner["ss"]["tail_room_v"][0] < mid
    assert by_corner["ss"]["vce_max_v"][0] > 1.45 - 1.35 + vbe


# ------------------------------------------------------------------------------
# Worst corner (review case R4)
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_of_a_max_bound(order):
    values = dict(zip(order, (1.2, 1.6, 1.1) if order[0] == "tt" else (1.1, 1.6, 1.2)))
    assert problem.worst(values, high=1.5).corner == "ss"


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_of_a_min_bound(order):
    values = dict(zip(order, (0.3, 0.1, 0.2) if order[0] == "tt" else (0.2, 0.1, 0.3)))
    assert problem.worst(values, low=0.0).corner == "ss"


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_of_the_corner_window_is_never_the_best(order):
    untrimmed = {"tt": 1000.0, "ss": 817.0, "ff": 1247.0}
    values = {corner: untrimmed[corner] for corner in order}
    worst = problem.worst(values, low=950, high=1050)
    assert worst.corner == "ff"
    assert worst.corner != "tt"
    assert worst.margin == pytest.approx(-197.0)


def test_nan_counts_as_worst():
    assert problem.worst({"tt": 1.0, "ss": math.nan}, high=2.0).corner == "ss"


# ------------------------------------------------------------------------------
# Bounds, just past and just inside
# ------------------------------------------------------------------------------
def test_every_bound_just_past_and_just_inside():
    for bound in problem.bounds():
        edges = [(bound.low, -1), (bound.high, +1)]
        for edge, outward in edges:
            if edge is None:
                continue
            step = 1e-6 * bound.scale
            past = bound.violation(np.array([edge + outward * step]))[0]
            inside = bound.violation(np.array([edge - outward * step]))[0]
            assert past > 0, bound.name
            assert inside <= 0, bound.name


def test_bounds_carry_the_margins():
    by_name = {bound.name: bound for bound in problem.bounds()}
    assert by_name["noise_uv"].high == pytest.approx(125.0)
    assert by_name["offset_mv"].high == pytest.approx(1.6)
    assert (by_name["gain_db"].low, by_name["gain_db"].high) == pytest.approx((-0.25, 0.25))
    assert (by_name["f3db_khz"].low, by_name["f3db_khz"].high) == pytest.approx((950, 1050))
    assert by_name["vce_max_v"].high == pytest.approx(1.5)


def test_nan_figure_breaks_its_bound():
    bound = next(bound for bound in problem.bounds() if bound.name == "noise_uv")
    assert bound.violation(np.array([math.nan]))[0] > 0


# ------------------------------------------------------------------------------
# Trim range (review case R11)
# ------------------------------------------------------------------------------
def test_trim_range_keeps_the_spare_at_every_corner(sized):
    _, _, by_corner, trim, _, _ = sized
    for figures in by_corner.values():
        assert figures["f3db_code0_khz"][0] >= 1030.0
        assert figures["f3db_code31_khz"][0] <= 1000 / 1.03
        assert 950 <= figures["f3db_khz"][0] <= 1050


def test_narrower_trim_breaks_the_spare(sized):
    _, _, by_corner, trim, _, states = sized
    narrow = problem.Trim(low=trim.low * 1.02, lsb=trim.lsb)
    slowest = min(states, key=lambda name: by_corner[name]["f3db_untrimmed_khz"][0])
    corner = problem.corner_at(states[slowest], narrow.scale(np.zeros(1)))
    assert corner[0] < 1030.0


# ------------------------------------------------------------------------------
# Sized point and design file
# ------------------------------------------------------------------------------
def test_sized_point_meets_every_bound(sized):
    _, _, by_corner, _, _, states = sized
    for bound in problem.bounds():
        for corner, figures in by_corner.items():
            assert bound.violation(figures[bound.figure])[0] <= 0, f"{bound.name} at {corner}"


def test_design_file_names_the_sized_cells():
    table = design_file.load("design/lpf.json")
    assert set(table.cells) == {"gm_cell", "gm_int"}
    assert table.filter["damping"] in ("rppd", "cell")
    assert "Generated" in json.loads(open("design/lpf.json").read())["source"]


def test_design_file_without_variables_fails(tmp_path):
    data = json.loads(open("design/lpf.json").read())
    del data["filter"]["variables"]["gm_cell.n"]
    path = tmp_path / "lpf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(problem.SizingError, match="no complete sized point"):
        sizing.point(design_file.load(path))


# ------------------------------------------------------------------------------
# Failing inputs
# ------------------------------------------------------------------------------
def test_missing_fits_file_fails(tmp_path):
    with pytest.raises(design_file.DesignError, match="does not exist"):
        cell.processes(tmp_path / "fits.json")


def test_garbled_fits_file_fails():
    with pytest.raises(design_file.DesignError, match="not valid JSON"):
        cell.processes(CASES / "sizer_fits_garbled.json")


def test_fits_of_an_unknown_kit_fail():
    with pytest.raises(design_file.DesignError, match="nokit"):
        cell.processes(CASES / "sizer_fits_nokit.json")


def test_fits_without_a_corner_fail(tmp_path):
    data = json.loads(open("models/fits.json").read())
    del data["hbt"]["npn13G2"]["corners"]["ss"]
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design_file.DesignError, match="corner ss"):
        cell.processes(path)


def test_garbled_specification_fails():
    with pytest.raises(design_file.DesignError, match="not valid TOML"):
        problem.bounds(CASES / "sizer_limits_garbled.toml")


def test_specification_without_a_row_fails():
    with pytest.raises(problem.SizingError, match="noise.vn_i_uv"):
        problem.bounds(CASES / "sizer_limits_no_noise.toml")


def test_infeasible_specification_names_its_constraint_and_writes_nothing(tmp_path, capsys):
    code = cli.main(["size", "--corners-file", str(CASES / "sizer_limits_infeasible.toml"),
                     "--out", str(tmp_path), "--population", "12", "--generations", "2"])
    assert code == 2
    message = capsys.readouterr().err
    assert "no candidate meets every constraint" in message
    assert "noise_uv" in message
    assert not (tmp_path / "design" / "lpf.json").exists()


# ------------------------------------------------------------------------------
# VCE at both input common modes (review case R12)
# ------------------------------------------------------------------------------
def test_vce_is_judged_at_both_input_common_modes(sized):
    _, _, by_corner, _, _, states = sized
    state = states["ss"]
    peak = np.ones((1, 4))
    low = problem.bias_figures(state, peak, 1.35)
    high = problem.bias_figures(state, peak, 1.55)
    assert low["vce_max_v"][0] > high["vce_max_v"][0]
    assert high["vce_min_v"][0] < low["vce_min_v"][0]
    assert by_corner["ss"]["vce_min_v"][0] <= problem.bias_figures(state, peak * 0, 1.55)["vce_min_v"][0]


# ------------------------------------------------------------------------------
# Trim search on a faulted model (review cases R6 and R14)
# ------------------------------------------------------------------------------
def _searched_corner(state, trim, gains):
    freq = np.concatenate([[problem.GAIN_FREQ], problem.CORNER_FREQ])
    corners = []
    for code in range(problem.CODES):
        capacitance = state.capacitance(trim.scale(np.array([code])))
        response = gmc.transfer(gmc.solve(state.cells, gains, state.conductance, capacitance, freq)[0])
        corners.append(gmc.corner_frequency(problem.CORNER_FREQ, response[:, 1:], response[:, 0])[0] / 1e3)
    return min(corners, key=lambda value: abs(np.nan_to_num(value, nan=1e9) - 1000))


def test_shorted_degeneration_of_biquad_a_integrator_leaves_the_window(sized):
    _, damping_cell, by_corner, trim, _, states = sized
    results = {}
    for corner, state in states.items():
        role = state.role["gm_int"]
        shorted = role["alpha"] * role["n"] * cell.hbt_point(state.process, role["n"], role["it"], role["vbe"])[3] / 2
        gains = dict(state.gains, int_A=shorted)
        results[corner] = _searched_corner(state, trim, gains)
        assert 950 <= _searched_corner(state, trim, state.gains) <= 1050
    outside = {corner for corner, value in results.items() if not 950 <= value <= 1050}
    assert outside == {"tt", "ff"}, results


# ------------------------------------------------------------------------------
# Size limits, just past and just inside
# ------------------------------------------------------------------------------
def test_hbt_count_limit_just_past_and_inside(sized, monkeypatch):
    x, _, _, trim, _, states = sized
    count = int(problem.hbt_count(states["tt"])[0])
    monkeypatch.setattr(problem, "FILTER_HBT_LIMIT", count - 1)
    assert problem.size_limits(x, states, trim)[problem.SIZE_LIMITS.index("hbt_count")][0] > 0
    monkeypatch.setattr(problem, "FILTER_HBT_LIMIT", count)
    assert problem.size_limits(x, states, trim)[problem.SIZE_LIMITS.index("hbt_count")][0] <= 0


def test_re_half_length_limit_just_past_and_inside(sized, monkeypatch):
    x, _, _, trim, _, states = sized
    longest = max(float(states["tt"].role[role]["re_l"][0]) for role in problem.ROLES)
    monkeypatch.setattr(problem, "RE_HALF_LENGTH_MAX_UM", longest * (1 - 1e-6))
    assert max(value[0] for value in problem.size_limits(x, states, trim)[1:3]) > 0
    monkeypatch.setattr(problem, "RE_HALF_LENGTH_MAX_UM", longest * (1 + 1e-6))
    assert max(value[0] for value in problem.size_limits(x, states, trim)[1:3]) <= 0


@pytest.mark.parametrize("spares, broken", [(-1, True), (0, False), (4, False), (5, True)])
def test_array_floorplan_limit_just_past_and_inside(sized, monkeypatch, spares, broken):
    from coast_sizer.cells import cap_array

    x, _, _, trim, _, states = sized
    monkeypatch.setattr(cap_array, "fixed_part", lambda *args: (0, np.full(1, float(spares))))
    assert (problem.array_floorplan(states["tt"], trim)[0] > 0) == broken


def test_array_floorplan_agrees_with_the_netlist_writer(sized):
    from coast_sizer.cells import cap_array

    # the committed design's arrays are drawn, so the sizer must find them inside
    x, _, _, trim, _, states = sized
    table = design_file.load("design/lpf.json")
    assert all(0 <= cap_array.sizes(table, name).spares <= cap_array.SPARES_MAX for name in cap_array.ARRAYS)
    assert problem.array_floorplan(states["tt"], trim)[0] <= 0


def test_hbt_count_follows_the_floorplan(sized):
    _, _, _, _, _, states = sized
    table = design_file.load("design/lpf.json")
    from coast_sizer import floorplan

    per_channel = sum(sum(floorplan.device_counts(floorplan.hbt_array(table.cell(element.role).n)).values())
                      for element in states["tt"].cells)
    assert problem.hbt_count(states["tt"])[0] == 2 * per_channel


# ------------------------------------------------------------------------------
# Design file against the filter it reports
# ------------------------------------------------------------------------------
def test_reported_g_c_and_r_give_the_butterworth_biquads():
    table = json.loads(open("design/lpf.json").read())
    first = table["cells"]["gm_cell"]["g_us"] * 1e-6
    second = table["cells"][table["filter"]["roles"]["integrator"]]["g_us"] * 1e-6
    for biquad, q in zip("AB", butterworth.sections(4)):
        entry = table["filter"]["biquads"][biquad]
        node1, node2 = entry["node1_pf"] * 1e-12, entry["node2_pf"] * 1e-12
        omega = math.sqrt(first * second / (node1 * node2))
        damping = 1 / entry["damping_resistor"]["r_ohm"] if "damping_resistor" in entry else first
        assert omega / (2 * math.pi) == pytest.approx(1e6, rel=0.005), biquad
        assert omega * node1 / damping == pytest.approx(float(q), rel=0.005), biquad


# ------------------------------------------------------------------------------
# Rounds of the read-back
# ------------------------------------------------------------------------------
def _built_point():
    characterised = problem.characterisation()
    return characterised, characterised["design"]["variables"]


def _phase_bounds(limit):
    bounds = [bound for bound in problem.bounds() if bound.name != "cm_phase"]
    return bounds + [problem.Bound("cm_phase", "cm_pm_deg", limit, None, 45.0, "common-mode loop")]


def test_resume_keeps_a_built_point_that_meets_every_bound(processes):
    characterised, built = _built_point()
    outcome = problem.resume(processes, False, problem.bounds(), characterised, built)
    assert outcome.x == {name: float(value) for name, value in built.items()}


def test_resume_moves_a_built_point_just_past_a_bound(processes):
    characterised, built = _built_point()
    x = {name: np.array([value]) for name, value in built.items()}
    by_corner, _, _, _ = problem.evaluate(x, processes, False, characterised)
    least = min(float(figures["cm_pm_deg"][0]) for figures in by_corner.values())
    outcome = problem.resume(processes, False, _phase_bounds(least + 0.3), characterised, built)
    assert outcome.x != {name: float(value) for name, value in built.items()}
    assert min(float(figures["cm_pm_deg"][0]) for figures in outcome.by_corner.values()) >= least + 0.3


def test_resume_fails_where_no_step_reaches_the_bounds(processes):
    characterised, built = _built_point()
    with pytest.raises(problem.SizingError, match="no single or paired grid steps .* size it afresh"):
        problem.resume(processes, False, _phase_bounds(89.0), characterised, built, rounds=2)


def test_encode_refuses_a_point_off_its_grid_or_short_of_a_variable():
    _, built = _built_point()
    assert problem.encode(built).shape == (len(problem.variables()),)
    with pytest.raises(problem.SizingError, match="off its grid"):
        problem.encode({**built, "gm_cell.it_ua": built["gm_cell.it_ua"] + 0.1})
    with pytest.raises(problem.SizingError, match="no variable load2.steer"):
        problem.encode({name: value for name, value in built.items() if name != "load2.steer"})


def test_committed_design_is_the_built_point():
    # the design file was sized from the cells built at its own variables
    characterised, built = _built_point()
    table = json.loads(Path("design/lpf.json").read_text())
    assert table["filter"]["variables"] == built
    assert table["characterisation"]["sha256"] == characterised["stamp"]["sha256"]


# ------------------------------------------------------------------------------
# Operating point, worst corners and the front's ends, for the proof
# ------------------------------------------------------------------------------
def test_operating_point_vce_against_hand_calculation(sized):
    # the input cell's base sits at the interface's 1.45 V and its collector
    # at the node's 1.45 V, so its VCE at rest is its VBE at It per side
    _, _, _, _, _, states = sized
    for corner, state in states.items():
        role = state.role["gm_cell"]
        vbe = cell.hbt_point(state.process, role["n"], role["it"], 0.7)[2][0]
        point = problem.operating_point(state)
        assert point["vce_v"]["XINA"] == pytest.approx(problem.VCM_OUT - (1.45 - vbe), abs=1e-12)
        assert 0.5 < point["vce_v"]["XINA"] < 0.8
        assert set(point["vce_v"]) == {"XINA", "XFBA", "XINTA", "XINB", "XFBB", "XINTB"}


def test_operating_point_headroom_is_the_source_drain_voltage_less_the_overdrive(sized):
    _, _, _, _, _, states = sized
    state = states["tt"]
    point = problem.operating_point(state)
    load = state.loads[0]
    vsd = state.process.corner.vdd - load["drop"][0] - problem.VCM_OUT
    assert point["load_vsd_v"]["A1"] == pytest.approx(vsd)
    assert point["load_headroom_v"]["A1"] == pytest.approx(vsd - load["overdrive"][0])
    assert point["node_cm_v"] == {node: problem.VCM_OUT for node in gmc.NODES}


@pytest.mark.parametrize("values, low, high, expected", [
    ({"tt": 0.62, "ss": 0.55, "ff": 0.72}, None, 1.2, "ff"),
    ({"ff": 0.72, "ss": 0.55, "tt": 0.62}, None, 1.2, "ff"),
    ({"tt": 0.62, "ss": 0.55, "ff": 0.72}, 0.25, None, "ss"),
    ({"ff": 0.72, "ss": 0.55, "tt": 0.62}, 0.25, None, "ss"),
])
def test_operating_figures_pick_the_extremes_in_both_orders(values, low, high, expected):
    predicted = {corner: {"op_vce_max_v": value, "op_vce_min_v": value} for corner, value in values.items()}
    key = "op_vce_max_v" if high is not None else "op_vce_min_v"
    assert problem.worst({corner: figures[key] for corner, figures in predicted.items()}, low, high).corner \
        == expected


def test_operating_figures_of_one_corner():
    point = {"vce_v": {"XINA": 0.60, "XINTA": 0.70}, "load_headroom_v": {"A1": 0.30, "A2": 0.20},
             "node_cm_v": {"A1": 1.44, "A2": 1.47}}
    figures = problem.operating_figures(point)
    assert figures == {"op_vce_max_v": 0.70, "op_vce_min_v": 0.60, "op_load_headroom_v": 0.20,
                       "op_node_cm_v": 1.47}


def test_design_file_names_a_worst_corner_of_every_bound():
    table = json.loads(Path("design/lpf.json").read_text())
    named = table["filter"]["worst"]
    bounded = [key for key, _, bound in sizing.REPORT_FIGURES if bound] + list(problem.OP_BOUNDS)
    assert sorted(named) == sorted(bounded)
    assert named["f3db_code0_khz"] == "ss" and named["f3db_code31_khz"] == "ff" and named["noise_uv"] == "ss"


def test_worst_corners_follow_the_predictions():
    bound_list = problem.bounds()
    predicted = json.loads(Path("design/lpf.json").read_text())["filter"]["predicted"]
    swapped = {corner: dict(figures) for corner, figures in predicted.items()}
    swapped["tt"]["noise_uv"], swapped["ss"]["noise_uv"] = predicted["ss"]["noise_uv"], predicted["tt"]["noise_uv"]
    assert sizing.worst_corners(predicted, bound_list)["noise_uv"] == "ss"
    assert sizing.worst_corners(swapped, bound_list)["noise_uv"] == "tt"


def test_points_file_holds_both_ends_of_each_damping_choice():
    points = json.loads(Path("design/lpf_points.json").read_text())["points"]
    assert sorted(points) == ["cell_least_area", "cell_least_current", "rppd_least_area", "rppd_least_current"]
    for name, entry in points.items():
        assert entry["design"]["filter"]["damping"] == entry["damping"] == name.split("_")[0]
        assert set(entry["design"]["filter"]["predicted"]) == {"tt", "ss", "ff"}
    rppd = [points["rppd_least_area"], points["rppd_least_current"]]
    assert rppd[0]["area_um2"] <= rppd[1]["area_um2"] and rppd[1]["idd_ma"] <= rppd[0]["idd_ma"]
