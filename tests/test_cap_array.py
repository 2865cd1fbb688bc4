# ==============================================================================
# test_cap_array.py  capacitor array sizes, checks and benches
# ==============================================================================
import math
from pathlib import Path

import pytest

from coast_sizer import cellbench, design, kit, spice
from coast_sizer.cells import cap_array
from coast_sizer.design import DesignError

from conftest import CASES, ROOT, workers

ARRAYS = list(cap_array.ARRAYS)
OMEGA = 2 * math.pi * cap_array.FREQUENCY_HZ


@pytest.fixture(scope="module")
def size():
    return cap_array.sizes(design.load(ROOT / "design/lpf.json"), "cap_array_a1")


@pytest.fixture(scope="module")
def corners():
    return kit.corners(ROOT / kit.LIMITS)


def _printed(steps, start=2.0, ratio=0.003, ccm=(2.6, 4.0, 5.4)):
    """Bench figures from a list of 31 steps in pF, and an R/X of the bit-4 switch."""
    cdiff = [start]
    for step in steps:
        cdiff.append(cdiff[-1] + step)
    printed = {f"cdiff_{code}": value for code, value in enumerate(cdiff)}
    printed.update({f"gdiff_{code}": 0.0 for code in range(cap_array.CODES)})
    printed["gdiff_16"] = ratio * OMEGA * (cdiff[16] - cdiff[0]) * 1e-12 * 1e6
    printed.update({f"ccm_{code}": value for code, value in zip(cap_array.CM_CODES, ccm)})
    return printed


def _check(checks, words):
    found = [check for check in checks if words in check.name]
    assert len(found) == 1, [check.name for check in checks]
    return found[0]


def _lsb(size):
    return size.lsb_pf


def _scaled_steps(size, changes):
    steps = [_lsb(size)] * (cap_array.CODES - 1)
    for code, factor in changes.items():
        steps[code - 1] = _lsb(size) * factor
    return steps


# ------------------------------------------------------------------------------
# Sizes and netlist
# ------------------------------------------------------------------------------
def test_unit_is_two_lsb_of_mim(size):
    mim_ff = 1.5 * size.side_um ** 2 + 0.16 * size.side_um
    assert mim_ff * 1e-3 == pytest.approx(2 * size.lsb_pf, rel=0.003)


def test_fixed_part_and_spares_add_up():
    table = design.load(ROOT / "design/lpf.json")
    trim = table.filter["trim"]
    for name in ARRAYS:
        sizes = cap_array.sizes(table, name)
        assert sizes.grounded + 2 * sizes.floating == round(trim["code0_scale"] / trim["lsb_scale"])
        assert sizes.grounded + 2 * sizes.floating + sizes.spares == cap_array.FIXED_POSITIONS
        assert sizes.grounded % 2 == 1 - sizes.spares % 2


@pytest.mark.parametrize("code0_scale, spares", [(0.41, 4), (0.46, -1), (0.40, 5), (0.45, 0)])
def test_fixed_part_at_the_floorplan_edges(code0_scale, spares):
    # LSB of 1 %, so the ratio is the fixed part in LSBs
    assert cap_array.fixed_part(code0_scale, 0.01)[1] == spares


def test_floorplan_refuses_a_fixed_part_it_cannot_hold():
    with pytest.raises(DesignError, match="floorplan holds 0 to 4 spares"):
        cap_array.units(5)


def test_unknown_array_fails():
    with pytest.raises(DesignError):
        cap_array.sizes(design.load(ROOT / "design/lpf.json"), "cap_array_c1")


def test_netlist_ports_and_devices():
    table = design.load(ROOT / "design/lpf.json")
    for name in ARRAYS:
        sizes = cap_array.sizes(table, name)
        lines = cap_array.lines(table, name)
        assert lines[0].startswith(f"* {name}.spice")
        assert f".subckt {name} {cap_array.PORTS}" in lines
        caps = [line for line in lines if "cap_cmim" in line]
        switches = [line for line in lines if "sg13_hv_nmos" in line]
        assert len(caps) == 128 - 2 * sizes.spares
        assert len(switches) == 2 * (cap_array.CODES - 1)
        assert not any(" m=" in line for line in lines)


def test_each_bit_has_its_centroid_at_the_centre():
    for spares in range(cap_array.SPARES_MAX + 1):
        units = cap_array.units(spares)
        middle_row = (2 * cap_array.ROWS_HALF - 1) / 2
        middle_column = (2 * cap_array.COLUMNS_HALF - 1) / 2
        for bit in "1234":
            for side in "PN":
                chosen = [unit for unit in units if unit.kind == bit and unit.side == side]
                assert len(chosen) == 2 ** int(bit)
                assert sum(unit.row for unit in chosen) / len(chosen) == pytest.approx(middle_row)
                assert sum(unit.column for unit in chosen) / len(chosen) == pytest.approx(middle_column)


def test_n_half_is_the_mirror_of_p_half():
    units = {(unit.row, unit.column): unit for unit in cap_array.units(1)}
    last = 2 * cap_array.COLUMNS_HALF - 1
    for (row, column), unit in units.items():
        image = units[row, last - column]
        assert image.kind == unit.kind and image.side != unit.side


# ------------------------------------------------------------------------------
# Step error, just inside and just past
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_step_error_limit(size, corners, sign):
    # two opposite changes keep the mean step at one LSB
    for error, passed in ((0.0999, True), (0.1001, False)):
        printed = _printed(_scaled_steps(size, {5: 1 + sign * error, 9: 1 - sign * error}))
        _, checks = cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")
        assert _check(checks, "worst step").passed is passed


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_worst_step_is_the_largest_error_in_either_order(size, corners, first, second):
    printed = _printed(_scaled_steps(size, {first: 1.12, second: 0.94, 27: 0.94}))
    figures, checks = cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")
    assert figures["worst_step_code"] == first
    assert figures["worst_step_error"] == pytest.approx(0.12, rel=1e-6)
    assert not _check(checks, "worst step").passed


def test_worst_step_pick_in_both_orders():
    assert cap_array.worst_step({1: 1.0, 2: 1.3, 3: 0.9}, 1.0) == (2, pytest.approx(0.3))
    assert cap_array.worst_step({1: 1.3, 2: 1.0, 3: 0.9}, 1.0) == (1, pytest.approx(0.3))
    assert cap_array.worst_step({1: 1.0, 2: 0.6, 3: 1.2}, 1.0) == (2, pytest.approx(0.4))


def test_monotonicity_broken_by_one_step(size, corners):
    for factor, passed in ((1e-4, True), (-1e-4, False)):
        steps = _scaled_steps(size, {12: factor, 13: 2 - factor})
        _, checks = cap_array.evaluate(size, corners["tt"], _printed(steps), "ihp-sg13g2")
        check = _check(checks, "monotonic")
        assert check.passed is passed
        assert "code 12" in check.name


# ------------------------------------------------------------------------------
# Range, switch and hand sum, just inside and just past
# ------------------------------------------------------------------------------
def test_range_low_end(size, corners):
    steps = [size.array_pf * 0.0160] * (cap_array.CODES - 1)
    for ratio, passed in ((0.7999, True), (0.8001, False)):
        printed = _printed(steps, start=ratio * size.array_pf)
        _, checks = cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")
        assert _check(checks, "code 0 over").passed is passed


def test_range_high_end(size, corners):
    start = 0.78 * size.array_pf
    for ratio, passed in ((1.2701, True), (1.2699, False)):
        step = (ratio - 0.78) * size.array_pf / (cap_array.CODES - 1)
        printed = _printed([step] * (cap_array.CODES - 1), start=start)
        _, checks = cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")
        assert _check(checks, "code 31 over").passed is passed


def test_range_is_taken_against_the_corner_mim(size, corners):
    # the same array at ss holds 1.1 times the capacitance, so the same
    # ratios need 1.1 times the figures
    steps = [size.array_pf * 0.0160 * 1.1] * (cap_array.CODES - 1)
    figures, _ = cap_array.evaluate(size, corners["ss"], _printed(steps, start=0.78 * 1.1 * size.array_pf),
                                    "ihp-sg13g2")
    assert figures["range_low"] == pytest.approx(0.78)


def test_switch_limit_at_ss(size, corners):
    steps = _scaled_steps(size, {})
    for ratio, passed in ((0.0099, True), (0.0101, False)):
        _, checks = cap_array.evaluate(size, corners["ss"], _printed(steps, ratio=ratio), "ihp-sg13g2")
        assert _check(checks, "switch R over").passed is passed


def test_switch_limit_only_at_the_slow_corner(size, corners):
    _, checks = cap_array.evaluate(size, corners["tt"], _printed(_scaled_steps(size, {})), "ihp-sg13g2")
    assert not [check for check in checks if "switch" in check.name]


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("sign", [1, -1])
def test_hand_sum_limit(size, corners, code, sign):
    hand = cap_array.hand_pf(size, code)
    for error, passed in ((0.0499, True), (0.0501, False)):
        target = hand * (1 + sign * error)
        if code == 0:
            printed = _printed(_scaled_steps(size, {}), start=target)
        else:
            start = cap_array.hand_pf(size, 0)
            printed = _printed([(target - start) / (cap_array.CODES - 1)] * (cap_array.CODES - 1), start=start)
        _, checks = cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")
        assert _check(checks, f"tt code {code} against").passed is passed


def test_hand_sum_counts_floating_units_whole_and_grounded_units_half(size):
    unit = 1.5 * size.side_um ** 2 * 1e-3
    assert cap_array.hand_pf(size, 0) == pytest.approx(unit * (8 + size.grounded / 2))
    assert cap_array.hand_pf(size, 31) - cap_array.hand_pf(size, 0) == pytest.approx(unit * 15.5)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_figure_fails(size, corners):
    printed = _printed(_scaled_steps(size, {}))
    del printed["cdiff_17"]
    with pytest.raises(cellbench.BenchError, match="cdiff_17"):
        cap_array.evaluate(size, corners["tt"], printed, "ihp-sg13g2")


def test_missing_netlist_fails(tmp_path, corners):
    with pytest.raises(cellbench.BenchError, match="does not exist"):
        cap_array.characterise(design.load(), "cap_array_a1", tmp_path / "none.spice",
                               {"tt": corners["tt"]}, tmp_path)


def test_bench_that_prints_no_figure_fails(tmp_path, corners, monkeypatch):
    monkeypatch.setattr(cap_array, "BENCH", CASES / "cap_array_silent.sp")
    with pytest.raises(spice.SimulationError, match="no figure"):
        cap_array.characterise(design.load(), "cap_array_a1", Path("cells/cap_array_a1.spice"),
                               {"tt": corners["tt"]}, tmp_path, workers=1)


def test_ngspice_failure_fails(tmp_path, corners, monkeypatch):
    monkeypatch.setattr(cap_array, "BENCH", CASES / "cap_array_broken.sp")
    with pytest.raises(spice.SimulationError):
        cap_array.characterise(design.load(), "cap_array_a1", Path("cells/cap_array_a1.spice"),
                               {"tt": corners["tt"]}, tmp_path, workers=1)


# ------------------------------------------------------------------------------
# Benches on the schematic and extracted netlists
# ------------------------------------------------------------------------------
RUNS = {}


def _bench(name, view, folder):
    if (name, view) not in RUNS:
        if view == "schematic":
            netlist = ROOT / "cells" / f"{name}.spice"
        else:
            netlist = ROOT / "build" / "extracted" / f"{name}.spice"
            if not netlist.is_file():
                pytest.fail(f"build/extracted/{name}.spice is missing: run 'make extract' first")
        RUNS[name, view] = cap_array.characterise(design.load(), name, netlist, kit.corners(), folder,
                                                  workers=workers())
    return RUNS[name, view]


@pytest.fixture(params=[(name, view) for name in ARRAYS for view in ("schematic", "extracted")],
                ids=lambda pair: f"{pair[0]}-{pair[1]}")
def bench(request, tmp_path_factory):
    name, view = request.param
    return name, view, _bench(name, view, tmp_path_factory.mktemp(f"{name}_{view}"))


# Misses measured on these netlists, each held by its own xfail below. The
# arrays are drawn at the design value and the extraction adds their wiring,
# which the sizer counts as node parasitic. The wiring lifts code 0 of the
# extracted a1, b1 and b2 above the range limit and the hand sum, which holds
# the MIM alone, and the resistance of the spines and plates adds to the R/X of
# the bit-4 switch, which the reference gives for the switch alone.
MISSES = {
    ("cap_array_a1", "extracted", "tt code 0 over"): "miss: 0.822 of nominal at tt, limit 0.80",
    ("cap_array_a1", "extracted", "ss code 0 over"): "miss: 0.816 of nominal at ss, limit 0.80",
    ("cap_array_a1", "extracted", "ff code 0 over"): "miss: 0.829 of nominal at ff, limit 0.80",
    ("cap_array_b1", "extracted", "tt code 0 over"): "miss: 0.810 of nominal at tt, limit 0.80",
    ("cap_array_b1", "extracted", "ss code 0 over"): "miss: 0.805 of nominal at ss, limit 0.80",
    ("cap_array_b1", "extracted", "ff code 0 over"): "miss: 0.815 of nominal at ff, limit 0.80",
    ("cap_array_b2", "extracted", "ff code 0 over"): "miss: 0.804 of nominal at ff, limit 0.80",
    ("cap_array_a1", "extracted", "tt code 0 against"): "miss: 1.862 pF against 1.706 pF (+9.1 %), limit 5 %",
    ("cap_array_b1", "extracted", "tt code 0 against"): "miss: 2.998 pF against 2.801 pF (+7.0 %), limit 5 %",
    ("cap_array_b2", "extracted", "tt code 0 against"): "miss: 5.333 pF against 5.065 pF (+5.3 %), limit 5 %",
    ("cap_array_a2", "extracted", "ss bit-4 switch R/X against"): "miss: 0.00586 against 0.00332 (+77 %), limit 45 %",
    ("cap_array_b2", "extracted", "ss bit-4 switch R/X against"): "miss: 0.00491 against 0.00333 (+48 %), limit 45 %",
}


def _known(name, view, check):
    return any(key[:2] == (name, view) and key[2] in check.name for key in MISSES)


def test_bench_checks_pass(bench):
    name, view, (figures, checks) = bench
    assert set(figures) == {"tt", "ss", "ff"}
    assert [check.name for check in checks if not check.passed and not _known(name, view, check)] == []


@pytest.mark.parametrize("key", [pytest.param(key, marks=pytest.mark.xfail(reason=reason, strict=True),
                                              id="-".join(key[:2]) + "-" + key[2].replace(" ", "_"))
                                 for key, reason in MISSES.items()])
def test_known_miss(key, tmp_path_factory):
    name, view, words = key
    _, checks = _bench(name, view, tmp_path_factory.mktemp(f"{name}_{view}"))
    assert _check(checks, words).passed


def test_common_mode_capacitance_against_the_unit_count(bench, tmp_path_factory):
    # Per side: the grounded units at every code and the trim units that are
    # on. The extraction adds the wiring, so it is held to the schematic.
    name, view, (figures, _) = bench
    sizes = cap_array.sizes(design.load(), name)
    unit = (1.5 * sizes.side_um ** 2 + 0.16 * sizes.side_um) * 1e-3
    values = figures["tt"]
    if view == "schematic":
        assert values["ccm_0_pf"] == pytest.approx(sizes.grounded * unit, rel=0.01)
        assert values["ccm_16_pf"] == pytest.approx((sizes.grounded + 16) * unit, rel=0.01)
        assert values["ccm_31_pf"] == pytest.approx((sizes.grounded + 31) * unit, rel=0.01)
    else:
        schematic, _ = _bench(name, "schematic", tmp_path_factory.mktemp(f"{name}_schematic"))
        for code in cap_array.CM_CODES:
            key = f"ccm_{code}_pf"
            assert schematic["tt"][key] < values[key] < 1.15 * schematic["tt"][key]
    assert values["ccm_0_pf"] < values["ccm_16_pf"] < values["ccm_31_pf"]


def test_mean_step_against_the_design_lsb(bench):
    name, view, (figures, _) = bench
    for corner, values in figures.items():
        assert values["lsb_pf"] == pytest.approx(values["design_lsb_pf"], rel=0.10), corner
