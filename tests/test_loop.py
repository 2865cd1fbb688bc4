# ==============================================================================
# test_loop.py  common-mode loop model of the sizer
# ==============================================================================
import math

import numpy as np
import pytest

from coast_sizer.filter import loop, problem

FREQ = np.geomspace(1e5, 1e9, 2001)


def _flat(points=5):
    freq = np.geomspace(1e5, 1e8, points)
    return {"freq_hz": list(freq), "mag": [1.0] * points, "phase_deg": [0.0] * points}


def _pole(pole_hz, freq=np.geomspace(1e5, 1e9, 81)):
    response = 1 / (1 + 1j * freq / pole_hz)
    return {"freq_hz": list(freq), "mag": list(np.abs(response)), "phase_deg": list(np.degrees(np.angle(response)))}


# ------------------------------------------------------------------------------
# Crossing against hand figures
# ------------------------------------------------------------------------------
def test_integrator_crosses_at_gm_over_two_pi_c():
    # 228 uS into 2.8 pF, the node_load1 hand figure at A1 code 0
    gain = loop.loop_gain(228e-6, loop.response(_flat(), FREQ)[None, :], 2.8e-12, 0.0, FREQ)
    ugf, margin = loop.crossing(FREQ, gain)
    assert ugf[0] == pytest.approx(228e-6 / (2 * math.pi * 2.8e-12), rel=2e-3)
    assert margin[0] == pytest.approx(90.0, abs=0.1)


def test_second_pole_takes_its_arctangent_from_the_margin():
    pole = 10.5e6
    gain = loop.loop_gain(228e-6, loop.response(_pole(pole), FREQ)[None, :], 2.8e-12, 0.0, FREQ)
    ugf, margin = loop.crossing(FREQ, gain)

    # |T| = 1 solved by hand: (w0 / w)^2 = 1 + (w / wp)^2
    ideal = 228e-6 / (2 * math.pi * 2.8e-12)
    exact = pole * math.sqrt((math.sqrt(1 + 4 * (ideal / pole) ** 2) - 1) / 2)
    assert ugf[0] == pytest.approx(exact, rel=5e-3)
    assert margin[0] == pytest.approx(90 - math.degrees(math.atan(exact / pole)), abs=0.3)


def test_port_capacitance_adds_its_share_to_the_return_ratio():
    gain = loop.loop_gain(0.0, loop.response(_flat(), FREQ)[None, :], 2.0e-12, 0.5e-12, FREQ)
    assert np.allclose(np.abs(gain), 0.25)


def test_stretched_response_moves_the_pole():
    table = _pole(10e6)
    assert np.abs(loop.response(table, [20e6 * 0.5])) == pytest.approx(1 / math.sqrt(2), rel=0.01)


# ------------------------------------------------------------------------------
# Rows without a crossing
# ------------------------------------------------------------------------------
def test_row_below_one_from_the_start_has_no_bandwidth():
    ugf, margin = loop.crossing(FREQ, np.full((1, len(FREQ)), 0.5 + 0j))
    assert ugf[0] == 0.0 and margin[0] == 0.0


def test_row_that_never_falls_below_one_gives_nan():
    ugf, margin = loop.crossing(FREQ, np.full((1, len(FREQ)), 3.0 + 0j))
    assert math.isnan(ugf[0]) and math.isnan(margin[0])


def test_gain_that_is_not_a_number_fails():
    with pytest.raises(loop.LoopError):
        loop.crossing(FREQ, np.full((1, len(FREQ)), np.nan + 0j))


# ------------------------------------------------------------------------------
# Least over the nodes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(3.0e6, 1.2e6), (1.2e6, 3.0e6)])
def test_least_ugf_is_picked_in_either_order(first, second):
    loops = {("A1", 31): (np.array([first]), np.array([50.0])),
             ("A2", 31): (np.array([second]), np.array([60.0])),
             ("A1", 0): (np.array([9e6]), np.array([47.0]))}
    assert problem.loop_least(loops, 0, 31)[0] == 1.2e6
    assert problem.loop_least(loops, 1)[0] == 47.0


def test_nan_loop_counts_as_least():
    loops = {("A1", 0): (np.array([np.nan]), np.array([np.nan])), ("A2", 0): (np.array([2e6]), np.array([60.0]))}
    assert math.isnan(problem.loop_least(loops, 0)[0])


def test_no_loop_at_the_code_fails():
    with pytest.raises(problem.SizingError):
        problem.loop_least({("A1", 0): (np.array([1e6]), np.array([50.0]))}, 0, 31)


# ------------------------------------------------------------------------------
# Bounds just past their limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, inside, outside", [("cm_phase", 50.01, 49.99), ("cm_ugf", 1.001, 0.999)])
def test_loop_bounds_just_inside_and_past(name, inside, outside):
    bound = next(bound for bound in problem.bounds() if bound.name == name)
    assert bound.violation(np.array([inside]))[0] <= 0
    assert bound.violation(np.array([outside]))[0] > 0


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    lambda table: table.pop("mag"),
    lambda table: table["phase_deg"].pop(),
    lambda table: table["mag"].__setitem__(2, float("nan")),
    lambda table: table["freq_hz"].reverse(),
    lambda table: table["mag"].__setitem__(1, 0.0),
    lambda table: table.update(freq_hz=["a"] * 5),
])
def test_garbled_response_table_fails(change):
    table = _flat()
    change(table)
    with pytest.raises(loop.LoopError):
        loop.response(table, FREQ)
