# ==============================================================================
# test_fit.py  compact-model fits and the fit error report
# ==============================================================================
import json
from dataclasses import replace

import numpy as np
import pytest

from coast_sizer import cli, kit, spice
from coast_sizer.models import fit, gummel, nthpower, report

from conftest import CASES, workers

NMOS = next(device for device in fit.MOS_DEVICES if device.name == "sg13_hv_nmos")
PMOS = next(device for device in fit.MOS_DEVICES if device.name == "sg13_hv_pmos")
KNOWN_MOS = nthpower.NthPower(vt0=0.52, gamma=0.6, phi2=0.9, n=2.3, b=4.2e-5, lambda0=0.03,
                              lambda1=0.02, dl_um=0.0)
KNOWN_HBT = gummel.Gummel(is_a=1.5e-17, nf=1.02, bf=650.0, vaf=120.0, xti=3.8, eg=0.96, re_ohm=25.0,
                          t_ref_c=27.0)


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------
def _curve(x, y, columns):
    return np.column_stack([*columns, y, np.gradient(y, x)])


def synthetic_mos(params, device, length):
    current = lambda vgs, vds, vbs: nthpower.drain_current(params, device.w_um, length, vgs, vds, vbs)
    vgs = fit._grid(0.0, device.vgs_max, fit.STEP_V)
    vbs_grid = fit._grid(-1.0, 0.0, fit.STEP_V)
    ones = np.ones_like(vgs)
    transfer = [_curve(vgs, current(vgs, vds, vbs), (vgs, vds * ones, vbs * ones))
                for vbs in fit.VBS_VALUES for vds in device.vds_transfer]
    output = [_curve(vgs, current(gate, vgs, 0.0), (gate * ones, vgs, 0 * ones))
              for gate in fit.output_gates(device)]
    body = [_curve(vbs_grid, current(gate, device.vds_body, vbs_grid),
                   (gate + 0 * vbs_grid, device.vds_body + 0 * vbs_grid, vbs_grid))
            for gate in fit.output_gates(device)]
    return fit.MosSweep(np.vstack(transfer), np.vstack(output), np.vstack(body))


def synthetic_hbt(params, temp_c):
    vbe = fit._grid(*fit.HBT_VBE_SWEEP)
    rows = []
    for vce in fit.HBT_VCE_GUMMEL:
        ic = gummel.collector_current(params, vbe, vce, temp_c)
        gm = ic * np.gradient(np.log(ic), vbe)
        rows.append(np.column_stack([vbe, vce + 0 * vbe, ic, ic / params.bf, gm]))
    vce = fit._grid(0.0, fit.HBT_VCE_MAX, fit.STEP_V)
    output = []
    for base in fit._grid(*fit.HBT_VBE_OUTPUT):
        ic = gummel.collector_current(params, base, vce, temp_c)
        output.append(np.column_stack([base + 0 * vce, vce, ic, ic / params.bf, np.gradient(ic, vce)]))
    return fit.HbtSweep(np.vstack(rows), np.vstack(output), temp_c)


def test_mos_fit_recovers_known_parameters():
    sweep = synthetic_mos(KNOWN_MOS, NMOS, 1.0)
    found = fit.fit_mos(sweep, NMOS.w_um, 1.0, NMOS.start)
    for name in fit.FIELDS:
        assert getattr(found, name) == pytest.approx(getattr(KNOWN_MOS, name), rel=0.01), name
    errors = fit.mos_errors(found, sweep, NMOS.w_um, 1.0)
    assert errors["id"]["rms"] < 0.1


def test_hbt_fit_recovers_known_parameters():
    sweeps = [synthetic_hbt(KNOWN_HBT, temp) for temp in fit.HBT_TEMPS_C]
    found = fit.fit_hbt(sweeps[1])
    found = fit.fit_temperature(found, sweeps)
    for name in ("is_a", "nf", "bf", "vaf", "re_ohm", "xti", "eg"):
        assert getattr(found, name) == pytest.approx(getattr(KNOWN_HBT, name), rel=0.01), name


# ------------------------------------------------------------------------------
# Limits and the worst corner
# ------------------------------------------------------------------------------
LIMITED = [(kind, figure, which, limit) for kind, figures in fit.LIMITS.items()
           for figure, limits in figures.items()
           for which, limit in zip(("rms", "max"), limits) if limit is not None]


@pytest.mark.parametrize("kind, figure, which, limit", LIMITED)
def test_error_just_past_a_limit_is_a_miss(kind, figure, which, limit):
    error = {"rms": 0.0, "max": 0.0, "points": 100}
    error[which] = limit * 1.001
    assert fit.verdict(kind, figure, error) == "MISS"
    error[which] = limit * 0.999
    assert fit.verdict(kind, figure, error) == "pass"


def test_every_limit_of_the_report_is_tested():
    assert {(kind, figure) for kind, figure, _, _ in LIMITED} == {
        ("mos", "id"), ("mos", "gm"), ("mos", "ro"), ("hbt", "ic"), ("hbt", "gm"), ("hbt", "beta"), ("hbt", "go")}


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_corner_is_picked_in_both_orders(order):
    values = {"tt": 1.2, "ss": 3.4, "ff": 2.1}
    errors = {corner: {"rms": values[corner], "max": 0.0, "points": 1} for corner in order}
    assert fit.worst_corner(errors) == "ss"


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_of_two_corners_in_both_orders(first, second):
    errors = {"tt": {"rms": first, "max": 0, "points": 1}, "ff": {"rms": second, "max": 0, "points": 1}}
    assert fit.worst_corner(errors) == ("tt" if first > second else "ff")


def test_no_corner_fails():
    with pytest.raises(fit.FitError):
        fit.worst_corner({})


def test_error_figure_of_a_known_case():
    error = fit.error_figure([1.03, 0.96, 1.0], [1.0, 1.0, 1.0])
    assert error["rms"] == pytest.approx(100 * np.sqrt((0.03**2 + 0.04**2) / 3))
    assert error["max"] == pytest.approx(4.0)


@pytest.mark.parametrize("measured", [[], [1.0, 0.0], [1.0, np.nan]])
def test_unusable_error_figure_fails(measured):
    with pytest.raises(fit.FitError):
        fit.error_figure(np.ones(len(measured)), measured)


# ------------------------------------------------------------------------------
# Missing and garbled sweeps
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("fit_sweep_text.txt", "not a number"),
    ("fit_sweep_nan.txt", "not finite"),
    ("fit_sweep_empty.txt", "empty"),
    ("fit_sweep_short_row.txt", "garbled row"),
    ("fit_sweep_other_vector.txt", "where"),
])
def test_garbled_sweep_fails(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(CASES / name, ["id"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="does not exist"):
        fit.load_mos(tmp_path, NMOS)


def test_sweep_off_its_grid_fails():
    table = np.column_stack([np.linspace(0, 1, 10), np.ones(10)])
    with pytest.raises(fit.FitError):
        fit._curves(table, np.linspace(0, 1, 5), np.zeros(2))


def test_failed_ngspice_run_fails(tmp_path):
    corner = kit.corners()["tt"]
    device = replace(NMOS, name="sg13_hv_nmos_unknown")
    job = spice.Run(tmp_path / "run", fit.mos_deck(device, 1.0), fit._header(corner))
    with pytest.raises(spice.SimulationError):
        spice.run(job)


def test_fit_of_an_unknown_kit_fails(tmp_path):
    code = cli.main(["fit", "--corners-file", str(CASES / "nokit_limits.toml"), "--runs", str(tmp_path),
                     "--out", str(tmp_path)])
    assert code == 2


# ------------------------------------------------------------------------------
# Second simulation and hand calculation
# ------------------------------------------------------------------------------
def test_comparison_catches_a_factor_of_two():
    assert fit.compare("x", 1.0, 1.04, 10)["passed"]
    assert not fit.compare("x", 2.0, 1.0, 10)["passed"]
    assert not fit.compare("x", 0.5, 1.0, 10)["passed"]


@pytest.mark.parametrize("percent", [*fit.OP_PERCENT.values(), fit.SWEEP_PERCENT, fit.HAND_PERCENT])
def test_comparison_just_past_its_limit_fails(percent):
    assert not fit.compare("x", 1 + percent * 1.001 / 100, 1.0, percent)["passed"]
    assert not fit.compare("x", 1 - percent * 1.001 / 100, 1.0, percent)["passed"]
    assert fit.compare("x", 1 + percent * 0.999 / 100, 1.0, percent)["passed"]


def test_sweep_value_off_the_grid_fails():
    data = np.array([[0.8, 1.2, 0.0, 1e-5, 2e-4], [0.9, 1.2, 0.0, 2e-5, 3e-4]])
    assert fit.sweep_value(data, 4, x=0.9, y=1.2, z=0.0) == 3e-4
    with pytest.raises(fit.FitError, match="0 points"):
        fit.sweep_value(data, 4, x=0.85, y=1.2, z=0.0)
    with pytest.raises(fit.FitError, match="2 points"):
        fit.sweep_value(data, 4, y=1.2)


def test_hand_gm_check_sees_emitter_resistance():
    assert fit.hand_gm_check(replace(KNOWN_HBT, re_ohm=0.0), 27.0)["passed"]
    assert not fit.hand_gm_check(replace(KNOWN_HBT, re_ohm=200.0), 27.0)["passed"]


def test_one_device_against_its_operating_point(tmp_path):
    corner = kit.corners()["tt"]
    length = NMOS.check_length
    spice.run(spice.Run(tmp_path / "sweep", fit.mos_deck(NMOS, length), fit._header(corner)))
    sweep = fit.load_mos(tmp_path / "sweep", NMOS)
    params = fit.fit_mos(sweep, NMOS.w_um, length, NMOS.start)

    vgs = float(nthpower.threshold(params, 0.0)) + 0.3
    deck = fit.mos_op_deck(NMOS, length, vgs, NMOS.vds_body)
    figures = spice.run(spice.Run(tmp_path / "op", deck, fit._header(corner), ("id_op", "gm_op")))
    model_gm = float(nthpower.gm(params, NMOS.w_um, length, vgs, NMOS.vds_body, 0.0))
    model_gds = 1 / float(nthpower.ro(params, NMOS.w_um, length, vgs, NMOS.vds_body, 0.0))
    assert fit.compare("gm", model_gm, figures["gm_op"], fit.OP_PERCENT["mos"])["passed"]
    assert not fit.compare("gds taken for gm", model_gds, figures["gm_op"], fit.OP_PERCENT["mos"])["passed"]


def test_pmos_sweep_is_mirrored(tmp_path):
    corner = kit.corners()["tt"]
    spice.run(spice.Run(tmp_path / "sweep", fit.mos_deck(PMOS, 5.0), fit._header(corner)))
    sweep = fit.load_mos(tmp_path / "sweep", PMOS)
    for data, body_limit in ((sweep.transfer, 0.0), (sweep.output, 0.0), (sweep.body, fit.BODY_TO)):
        assert data[:, 0].min() >= 0 and data[:, 1].min() >= 0 and data[:, 2].max() <= body_limit
        assert data[-1, 3] > 0
    assert np.all(sweep.transfer[sweep.transfer[:, 0] > 1.2, 4] > 0)


# ------------------------------------------------------------------------------
# Committed results
# ------------------------------------------------------------------------------
def _committed():
    return json.loads(open("models/fits.json").read())


def test_every_device_length_and_corner_has_its_figures():
    data = _committed()
    corners = set(kit.corners())
    for device in fit.MOS_DEVICES:
        entry = data["mos"][device.name]
        assert set(entry["corners"]) == corners
        for lengths in entry["corners"].values():
            assert set(lengths) == {f"{length:g}" for length in device.lengths}
            for item in lengths.values():
                assert set(item["errors"]) == set(fit.LIMITS["mos"])
    hbt = data["hbt"][fit.HBT]["corners"]
    assert set(hbt) == corners
    for item in hbt.values():
        assert set(item["errors"]) == set(fit.LIMITS["hbt"])


def test_hbt_range_stops_below_avalanche():
    data = _committed()
    assert data["ranges"]["hbt_vce_v"] == [0.25, 1.2]
    for item in data["hbt"][fit.HBT]["corners"].values():
        assert item["beta_above_range"]
        assert all(row["beta_1v45"] > row["beta_0v8"] for row in item["beta_above_range"])
    text = open("doc/fits.md").read()
    assert "above 1.2 V are therefore not modelled" in text
    assert "β at 1.45 V" in text


def test_report_names_each_miss_of_the_results():
    data = _committed()
    text = open("doc/fits.md").read()
    for device, length, corner, figure in report.misses(data):
        rows = [line for line in text.splitlines() if line.startswith(f"| {device} | {length} | {corner} |")
                or line.startswith(f"| {corner} |")]
        assert any(f"{report.LABELS[figure]} " in row and "MISS" in row for row in rows)


def test_every_check_of_the_results_passed():
    failed = [check["name"] for check in report.all_checks(_committed()) if not check["passed"]]
    assert not failed
