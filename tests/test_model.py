"""Tests of meas/vsine_meas/model.py: the model's parameter fits and frequency, known answers."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))

from vsine_meas import model as mdl  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402

UT = mdl.thermal_voltage(27.0)
RC = 30e3 * 4.5e-12
W60 = math.sqrt(3) / RC            # each ideal section at 60 degrees


def law(v, ib, rxr, a, i0=0.0):
    return (2 * ib / a) * np.sinh(a * v / (rxr * UT)) + i0


def test_thermal_voltage():
    assert mdl.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert mdl.thermal_voltage(-40.0) == pytest.approx(0.020091, rel=1e-4)


@pytest.mark.parametrize("rxr, a", [(1.0, 1.0), (1.3, 0.6), (1.6, 0.3)])
def test_xlaw_known_answer(rxr, a):
    ib = 0.6e-6
    v = np.arange(-0.12, 0.1201, 0.002)
    rx, r, s = mdl.fit_xlaw(v, law(v, ib, rxr, a, i0=3e-9), ib, UT)
    assert r == pytest.approx(rxr, rel=0.01)
    assert rx == pytest.approx(rxr * UT / (2 * ib), rel=0.01)
    assert s == pytest.approx(a, rel=0.02)


def test_xlaw_sign_convention_and_factor_two():
    ib = 0.6e-6
    v = np.arange(-0.12, 0.1201, 0.002)
    ix = law(v, ib, 1.2, 0.7)
    _, r1, a1 = mdl.fit_xlaw(v, -ix, ib, UT)          # the other sign: the same law
    assert r1 == pytest.approx(1.2, rel=0.01) and a1 == pytest.approx(0.7, rel=0.02)
    vw = np.arange(-0.2, 0.2001, 0.002)
    _, r2, _ = mdl.fit_xlaw(vw, law(vw, ib, 1.2, 0.7), 2 * ib, UT)   # IB twice: rxr twice
    assert r2 == pytest.approx(2.4, rel=0.01)


def test_xlaw_bad_inputs_fail():
    v = np.arange(-0.12, 0.1201, 0.002)
    ix = law(v, 0.6e-6, 1.2, 0.7)
    with pytest.raises(MeasError, match="ascend"):
        mdl.fit_xlaw(v[::-1], ix, 0.6e-6, UT)
    bad = ix.copy()
    bad[5] = np.nan
    with pytest.raises(MeasError, match="finite"):
        mdl.fit_xlaw(v, bad, 0.6e-6, UT)
    vn = np.arange(-0.03, 0.0301, 0.002)
    with pytest.raises(MeasError, match="sweep ends"):
        mdl.fit_xlaw(vn, law(vn, 0.6e-6, 1.2, 0.7), 0.6e-6, UT)
    with pytest.raises(MeasError, match="positive"):
        mdl.fit_xlaw(v, ix, 0.0, UT)


def test_ideal_phases_at_60_degrees():
    # no lags, unit gains: two sections and zp3 give -120; h1 gives -180 - 60
    assert mdl.section_phase_deg(W60, 4.5e-12, 30e3, 1, 1, 0.0) == pytest.approx(-120, abs=1e-6)
    assert mdl.gain_phase_deg(W60, 4.5e-12, 30e3, 1, 0.0, 0.0) == pytest.approx(-240, abs=1e-6)


@pytest.mark.parametrize("tin", [2e-9, 8e-9, 20e-9])
def test_inner_pole_recovered(tin):
    f = W60 / (2 * math.pi)
    want = mdl.section_phase_deg(W60, 4.5e-12, 30e3, 1.01, 0.99, tin)
    got = mdl.fit_inner_pole(f, 4.5e-12, 30e3, 1.01, 0.99, want)
    assert got == pytest.approx(tin, rel=1e-3)
    # twice the lag is a different phase: a factor 2 is seen
    assert mdl.section_phase_deg(W60, 4.5e-12, 30e3, 1.01, 0.99, 2 * tin) < want - 1


@pytest.mark.parametrize("tg", [3e-9, 12e-9])
def test_gain_pole_recovered(tg):
    f = W60 / (2 * math.pi)
    want = mdl.gain_phase_deg(W60, 4.5e-12, 30e3, 0.99, 5e-9, tg)
    assert mdl.fit_gain_pole(f, 4.5e-12, 30e3, 0.99, 5e-9, want) == pytest.approx(tg, rel=1e-3)


def test_pole_fit_out_of_range_fails():
    f = W60 / (2 * math.pi)
    # a phase above the lag-free model's (less than 120 degrees of sections) cannot be met
    with pytest.raises(MeasError, match="above the model"):
        mdl.fit_inner_pole(f, 4.5e-12, 30e3, 1, 1, -100.0)


def test_frequency_known_answer_and_failures():
    t = np.linspace(0, 20e-6, 20001)
    x = 1e-7 * np.sin(2 * np.pi * 2.5e6 * t) + 3e-8
    assert mdl.frequency(t, x, 5e-6) == pytest.approx(2.5e6, rel=1e-4)
    assert mdl.frequency(t, x, 5e-6) != pytest.approx(1.25e6, rel=0.1)
    with pytest.raises(MeasError, match="cycles"):
        mdl.frequency(t, x, 19e-6)
    y = x.copy()
    y[100] = np.nan
    with pytest.raises(MeasError, match="not a number"):
        mdl.frequency(t, y, 5e-6)


def test_frequency_of_a_burst_or_chirp_fails():
    t = np.linspace(0, 20e-6, 40001)
    # a 10% step of frequency inside the window: not steady, no frequency
    f = np.where(t < 12e-6, 2.5e6, 2.75e6)
    ph = 2 * np.pi * np.cumsum(f) * (t[1] - t[0])
    with pytest.raises(MeasError, match="not a steady"):
        mdl.frequency(t, np.sin(ph), 5e-6)
    # the same record after the step is steady
    assert mdl.frequency(t, np.sin(ph), 13e-6) == pytest.approx(2.75e6, rel=1e-3)


def _fm(t, f0, dev, fmod, trend=0.0):
    """sin of a phase whose frequency is f0 (1 + dev sin(2 pi fmod t) + trend t / t[-1])."""
    f = f0 * (1 + dev * np.sin(2 * np.pi * fmod * t) + trend * t / t[-1])
    return np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))


def test_frequency_of_a_steady_modulation_is_its_mean():
    # a ringing amplitude loop: the period swings 2.4% at a tenth of the frequency, no trend
    t = np.linspace(0, 24e-6, 96001)
    x = _fm(t, 3.4e6, 0.024, 0.34e6)
    assert mdl.frequency(t, x, 4e-6) == pytest.approx(3.4e6, rel=2e-3)


@pytest.mark.parametrize("trend", [0.02, -0.02])
def test_frequency_of_a_trend_fails_either_way(trend):
    # a start-up still under way: the frequency moves 2% over the record, up or down
    t = np.linspace(0, 24e-6, 96001)
    with pytest.raises(MeasError, match="drifts"):
        mdl.frequency(t, _fm(t, 3.4e6, 0.0, 0.34e6, trend), 4e-6)
    # a 0.2% trend is steady enough
    assert mdl.frequency(t, _fm(t, 3.4e6, 0.0, 0.34e6, trend / 10), 4e-6) == \
        pytest.approx(3.4e6 * (1 + trend / 10 * 0.58), rel=1e-3)


def test_steering_scale_known_answer():
    nst, vpre, i4t = 0.035, 0.023, 3e-6
    share = 1 / (1 + math.exp(-vpre / nst))
    ifl, itop = 0.2 * i4t, 0.8 * i4t
    ipre = ifl + share * (itop - ifl)
    assert mdl.steering_scale(ipre, ifl, itop, vpre) == pytest.approx(nst, rel=1e-9)
    # twice the scale: the share at the preset lies nearer one half
    share2 = 1 / (1 + math.exp(-vpre / (2 * nst)))
    ipre2 = ifl + share2 * (itop - ifl)
    assert mdl.steering_scale(ipre2, ifl, itop, vpre) == pytest.approx(2 * nst, rel=1e-9)


def test_steering_scale_bad_inputs_fail():
    with pytest.raises(MeasError, match="outside 0.5..1"):
        mdl.steering_scale(0.4e-6, 0.2e-6, 0.8e-6, 0.023)      # preset under half: a swapped sign
    with pytest.raises(MeasError, match="top must lie over"):
        mdl.steering_scale(0.6e-6, 0.8e-6, 0.2e-6, 0.023)      # floor and top swapped
    with pytest.raises(MeasError, match="top must lie over"):
        mdl.steering_scale(0.6e-6, 0.2e-6, 0.8e-6, -0.023)
    with pytest.raises(MeasError, match="not a number"):
        mdl.steering_scale(float("nan"), 0.2e-6, 0.8e-6, 0.023)
