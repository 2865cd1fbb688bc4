# ==============================================================================
# test_models.py  nth-power and Gummel compact models
# ==============================================================================
import numpy as np
import pytest

from coast_sizer.filter.cell import thermal_voltage
from coast_sizer.models import gummel, nthpower

MOS = nthpower.NthPower(vt0=0.45, gamma=0.35, phi2=0.8, n=1.3, b=6e-5,
                        lambda0=0.08, lambda1=0.02, dl_um=0.05)
HBT = gummel.Gummel(is_a=2e-18, nf=1.01, bf=500.0, vaf=150.0, xti=3.0,
                    eg=1.12, re_ohm=12.0, t_ref_c=27.0)

W_UM, L_UM = 10.0, 0.5
VGS = np.array([0.8, 1.0, 1.4, 2.0])
VDS = np.array([0.5, 1.5, 2.0, 3.0])
VBS = np.array([0.0, -0.5, -1.0, 0.2])


# ------------------------------------------------------------------------------
# nth-power MOS
# ------------------------------------------------------------------------------
def test_derived_gm_and_ro_match_written_forms():
    arguments = (MOS, W_UM, L_UM, VGS, VDS, VBS)
    np.testing.assert_allclose(nthpower.gm(*arguments), nthpower.written_gm(*arguments), rtol=1e-12)
    np.testing.assert_allclose(nthpower.ro(*arguments), nthpower.written_ro(*arguments), rtol=1e-12)


def test_gmb_differs_by_the_lambda1_term():
    plain = nthpower.from_dict({**nthpower.to_dict(MOS), "lambda1": 0.0})
    arguments = (W_UM, L_UM, VGS, VDS, VBS)
    np.testing.assert_allclose(nthpower.gmb(plain, *arguments), nthpower.written_gmb(plain, *arguments),
                               rtol=1e-12)

    saturation = W_UM / (L_UM - MOS.dl_um) * MOS.b * nthpower.overdrive(MOS, VGS, VBS) ** MOS.n
    term = MOS.lambda1 * VDS * saturation
    np.testing.assert_allclose(nthpower.written_gmb(MOS, *arguments) - nthpower.gmb(MOS, *arguments), term,
                               rtol=1e-10)
    assert np.all(term > 0)


def test_pmos_mirrors_nmos():
    nmos = (MOS, W_UM, L_UM, 1.0, 1.5, -0.5)
    pmos = (MOS, W_UM, L_UM, -1.0, -1.5, 0.5, -1)
    current = nthpower.drain_current(*pmos)
    assert current < 0
    assert current == pytest.approx(-nthpower.drain_current(*nmos), rel=1e-12)
    for function in (nthpower.gm, nthpower.gmb, nthpower.ro):
        assert function(*pmos) > 0
        assert function(*pmos) == pytest.approx(function(*nmos), rel=1e-12)
    assert nthpower.threshold(MOS, 0.5, -1) == pytest.approx(nthpower.threshold(MOS, -0.5))
    assert nthpower.overdrive(MOS, -1.0, 0.5, -1) == pytest.approx(nthpower.overdrive(MOS, 1.0, -0.5))


def test_zero_current_below_threshold():
    vgs = np.array([0.0, 0.3, MOS.vt0, 1.0])
    arguments = (MOS, W_UM, L_UM, vgs, 1.0, 0.0)
    current = nthpower.drain_current(*arguments)
    np.testing.assert_array_equal(current[:3], 0.0)
    assert current[3] > 0
    np.testing.assert_array_equal(nthpower.gm(*arguments)[:3], 0.0)
    np.testing.assert_array_equal(nthpower.gmb(*arguments)[:3], 0.0)
    assert np.all(np.isinf(nthpower.ro(*arguments)[:3]))


def test_threshold_rises_with_reverse_body_bias():
    vth = nthpower.threshold(MOS, np.array([0.0, -0.5, -1.0, -2.0]))
    assert vth[0] == pytest.approx(MOS.vt0)
    assert np.all(np.diff(vth) > 0)


def test_mos_parameters_round_trip():
    data = nthpower.to_dict(MOS)
    assert all(type(value) is float for value in data.values())
    assert nthpower.from_dict(data) == MOS


# ------------------------------------------------------------------------------
# Gummel npn
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_small_signal_matches_finite_differences(temp_c):
    vbe, vce, step = np.array([0.70, 0.80, 0.90]), 1.2, 1e-6
    gm = (gummel.collector_current(HBT, vbe + step, vce, temp_c)
          - gummel.collector_current(HBT, vbe - step, vce, temp_c)) / (2 * step)
    go = (gummel.collector_current(HBT, vbe, vce + step, temp_c)
          - gummel.collector_current(HBT, vbe, vce - step, temp_c)) / (2 * step)
    np.testing.assert_allclose(gummel.transconductance(HBT, vbe, vce, temp_c), gm, rtol=1e-5)
    np.testing.assert_allclose(gummel.output_conductance(HBT, vbe, vce, temp_c), go, rtol=1e-5)


def test_gm_without_emitter_resistance():
    bare = gummel.Gummel(**{**gummel.to_dict(HBT), "re_ohm": 0.0})
    slope = bare.nf * thermal_voltage(27.0)
    current = gummel.collector_current(bare, 0.8, 1.0, 27.0)
    assert gummel.transconductance(bare, 0.8, 1.0, 27.0) == pytest.approx(current / slope, rel=1e-12)


def test_lambert_solution_meets_implicit_equation():
    vbe, vce, temp_c = np.linspace(0.5, 1.0, 11), 1.5, 27.0
    slope = HBT.nf * thermal_voltage(temp_c)
    factor = 1 + 1 / HBT.bf
    early = gummel.saturation_current(HBT, temp_c) * (1 + vce / HBT.vaf)
    current = gummel.collector_current(HBT, vbe, vce, temp_c)
    implicit = early * np.exp((vbe - factor * HBT.re_ohm * current) / slope)
    np.testing.assert_allclose(current, implicit, rtol=1e-10)
    assert gummel.base_current(HBT, 0.8, vce, temp_c) == pytest.approx(
        gummel.collector_current(HBT, 0.8, vce, temp_c) / gummel.beta(HBT))


def test_saturation_current_over_temperature():
    assert gummel.saturation_current(HBT, HBT.t_ref_c) == pytest.approx(HBT.is_a, rel=1e-12)
    values = gummel.saturation_current(HBT, np.array([-40.0, 0.0, 27.0, 85.0, 125.0]))
    assert np.all(np.diff(values) > 0)


def test_finite_current_when_cold():
    current = gummel.collector_current(HBT, 1.0, 1.5, -40.0)
    assert np.isfinite(current) and current > 0


def test_hbt_parameters_round_trip():
    data = gummel.to_dict(HBT)
    assert all(type(value) is float for value in data.values())
    assert gummel.from_dict(data) == HBT
