# ==============================================================================
# test_flicker.py  flicker-noise fit and kit noise runs
# ==============================================================================
import math

import numpy as np
import pytest

from coast_sizer import kit, spice
from coast_sizer.models import flicker

from conftest import CASES, workers

FREQUENCY = np.logspace(0, 8, 81)
K, AF, WHITE = 3e-19, 1.15, 2e-24


# ------------------------------------------------------------------------------
# Fit on synthetic spectra
# ------------------------------------------------------------------------------
def test_known_spectrum_is_recovered():
    fit = flicker.fit_spectrum(FREQUENCY, WHITE + K / FREQUENCY ** AF)
    assert fit["k"] == pytest.approx(K, rel=0.01)
    assert fit["af"] == pytest.approx(AF, rel=0.01)
    assert fit["white"] == pytest.approx(WHITE, rel=0.01)
    assert fit["fc_hz"] == pytest.approx((K / WHITE) ** (1 / AF), rel=0.01)


def test_flat_spectrum_fails():
    with pytest.raises(flicker.FlickerError, match="no flicker region"):
        flicker.fit_spectrum(FREQUENCY, np.full_like(FREQUENCY, WHITE))


def test_spectrum_with_a_bump_fails():
    # generation-recombination plateau ten times the floor up to 10 kHz
    bump = 10 * WHITE / (1 + (FREQUENCY / 1e4) ** 2)
    with pytest.raises(flicker.FlickerError, match="cannot follow"):
        flicker.fit_spectrum(FREQUENCY, WHITE + K / FREQUENCY ** AF + bump)


# ------------------------------------------------------------------------------
# Spectrum files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("flicker_spectrum_missing.txt", "does not exist"),
    ("flicker_spectrum_empty.txt",   "is empty"),
    ("flicker_spectrum_text.txt",    "not a number"),
    ("flicker_spectrum_nan.txt",     "not finite"),
])
def test_unusable_spectrum_file_fails(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        flicker.read_spectrum(CASES / name)


# ------------------------------------------------------------------------------
# Kit noise runs
# ------------------------------------------------------------------------------
def test_kit_runs_at_tt_hold_the_hand_checks(tmp_path):
    corner = kit.corners()["tt"]
    rows = flicker.run_flicker(tmp_path, workers=workers(), corners={"tt": corner})
    assert [row["device"] for row in rows] == ["sg13_hv_nmos", "sg13_hv_pmos", "rppd"]

    thermal = 4 * 1.380649e-23 * (corner.temp + 273.15)
    for row in rows:
        assert row["corner"] == "tt"
        names = [check["name"] for check in row["checks"]]
        assert names == (["white / (4kT R)"] if row["device"] == "rppd" else ["white / (4kT gm)", "k / sfl"])
        assert all(check["passed"] for check in row["checks"])
        assert row["fc_hz"] == pytest.approx((row["k"] / row["white"]) ** (1 / row["af"]), rel=1e-9)
        assert row["rms_log_error"] <= flicker.RMS_LOG_LIMIT
        area = row["size"]["w_um"] * row["size"]["l_um"]
        if row["device"] == "rppd":
            assert row["white"] == pytest.approx(thermal * row["r_ohm"], rel=0.02)
            assert row["coefficient"] == pytest.approx(row["k"] / row["bias"]["v_v"] ** 2 * area)
        else:
            assert 2 / 3 <= row["white"] / (thermal * row["gm_s"]) <= 2
            assert row["coefficient"] == pytest.approx(row["k"] / row["gm_s"] ** 2 * area)
        assert all(math.isfinite(row[name]) and row[name] > 0
                   for name in ("k", "af", "white", "fc_hz", "coefficient"))

    nmos = rows[0]["bias"]
    assert nmos["vds_v"] == pytest.approx(1.2)
    pmos = rows[1]["bias"]
    assert (pmos["vsg_v"], pmos["vsd_v"]) == pytest.approx((1.0, 1.2))
    assert len(flicker.report_lines(rows)) == 4
