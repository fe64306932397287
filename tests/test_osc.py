"""Tests of meas/vsine_meas/osc.py and meas/osc_post.py with signals of known answer.

The signals are made here on non-uniform time grids (fixed seeds), like ngspice's.
"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import postrun  # noqa: E402
from vsine_meas import osc  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402

F0 = 2e6
T0 = 1 / F0
LN10 = np.log(10.0)


def grid(t_end, ppc=60, f=F0, jitter=0.6, seed=1):
    """Time points 0..t_end, about ppc a cycle, each step random within +-jitter."""
    rng = np.random.default_rng(seed)
    dt = 1 / (f * ppc)
    n = int(t_end / dt * 1.5) + 10
    t = np.concatenate(([0.0], np.cumsum(dt * (1 + jitter * (2 * rng.random(n) - 1)))))
    t = t[t < t_end]
    return np.append(t, t_end)


def sine(t, f=F0, amp=1.0, phase=0.0, harm=(), dc=0.0):
    """amp*(sin(w t + phase) + sum a_k sin(k (w t + phase) + p_k)) + dc."""
    x = np.sin(2 * np.pi * f * t + phase)
    for k, a, p in harm:
        x = x + a * np.sin(k * (2 * np.pi * f * t + phase) + p)
    return amp * x + dc


def osc_columns(t, env=lambda t: 0.2, f=F0, t_en=1e-6, i3_amp=140e-9, i3_harm=(),
                phase_fn=None, ven=None, iavdd=None, idvdd=None):
    """Columns of an osc.dat: oscillation switched on at t_en with coil envelope env(t)."""
    on = t >= t_en
    ph = 2 * np.pi * f * (t - t_en) if phase_fn is None else phase_fn(t)
    e = np.where(on, env(t), 0.0)
    vcoil = e * np.sin(ph + 0.7)
    x = np.sin(ph)
    for k, a, p in i3_harm:
        x = x + a * np.sin(k * ph + p)
    i3 = i3_amp * (e / 0.2) * x + 2e-9
    if ven is None:
        ven = 1.2 * np.clip((t - t_en) / 2e-9 + 0.5, 0, 1)
    if iavdd is None:
        iavdd = 0.8e-3 + 0.1e-3 * np.sin(4 * np.pi * f * t)
    if idvdd is None:
        idvdd = np.full_like(t, 5e-6)
    return dict(time=t, i3=i3, vcoil=vcoil, iavdd=iavdd, idvdd=idvdd, ven=ven)


def measure(cols):
    return osc.measure_osc(cols["time"], cols["i3"], cols["vcoil"], cols["iavdd"],
                           cols["idvdd"], cols["ven"])


def write_dat(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in data:
            fh.write("".join(f"{v: .8e} " for v in row) + "\n")


def run_post(*args, env_dir=None):
    return postrun.run_post("osc_post.py", *args, env_dir=env_dir, timeout=120)


def exp_env(t, t_en=1e-6, tau=2e-6, a=0.2):
    return a * (1 - np.exp(-np.maximum(t - t_en, 0) / tau))


# ---------------------------------------------------------------- crossings, frequency

def test_rising_crossings_times_and_edge():
    t = grid(20 * T0, ppc=40)
    x = sine(t, phase=0.9)
    c = osc.rising_crossings(t, x)
    k = np.arange(1, 21)              # the first needs the signal low before it
    want = (k - 0.9 / (2 * np.pi)) * T0
    np.testing.assert_allclose(c, want, atol=2e-4 * T0)
    # the falling crossings (a swapped sign) are half a period away
    cf = osc.rising_crossings(t, -x)
    assert abs((cf[0] - c[0]) % T0 - T0 / 2) < 1e-4 * T0


def test_hysteresis_ignores_noise_near_zero():
    t = grid(40 * T0, ppc=60)
    rng = np.random.default_rng(3)
    x = sine(t) + 0.02 * rng.standard_normal(t.size)
    c = osc.rising_crossings(t, x)
    assert c.size == 39                             # one a cycle, none from the noise
    assert np.all(np.abs(np.diff(c) / T0 - 1) < 0.02)


def test_frequency_of_2mhz_sine():
    t = grid(60 * T0, ppc=50)
    c = osc.rising_crossings(t, sine(t, phase=0.3, harm=[(3, 0.01, 1.0)]))
    t0, t1 = osc.last_cycles(c, 32)
    assert 32 / (t1 - t0) / 1e6 == pytest.approx(2.000, abs=2e-5)


def test_i3_offset_larger_than_its_swing_still_measures():
    t = grid(40e-6, ppc=60)
    cols = osc_columns(t, i3_harm=[(3, 0.01, 0.4)])
    cols["i3"] = cols["i3"] - 300e-9
    r = measure(cols)
    assert r.osc_ok == 1
    assert r.f_mhz == pytest.approx(2.000, abs=2e-4)
    assert r.thd_pct == pytest.approx(1.0, abs=0.02)


def test_window_is_the_last_32_full_cycles():
    # 1.9 MHz for 70 cycles then 2.0 MHz: the window sees only 2.0 MHz; a trailing
    # part cycle is left out.
    f1, n1 = 1.9e6, 70
    ts = n1 / f1
    t = grid(ts + 50.3 * T0, ppc=60)
    ph = np.where(t < ts, 2 * np.pi * f1 * t, 2 * np.pi * (n1 + F0 * (t - ts)))
    c = osc.rising_crossings(t, np.sin(ph))
    t0, t1 = osc.last_cycles(c, 32)
    assert t1 == pytest.approx(ts + 50 * T0, abs=1e-4 * T0)
    assert t0 == pytest.approx(ts + 18 * T0, abs=1e-4 * T0)
    with pytest.raises(MeasError, match="needed for the window"):
        osc.last_cycles(c[:32], 32)


# ---------------------------------------------------------------- THD

def thd_of(x_fn, ppc=60, ncyc=40, method="cubic", seed=1):
    t = grid(ncyc * T0, ppc=ppc, seed=seed)
    x = x_fn(t)
    c = osc.rising_crossings(t, x)
    t0, t1 = osc.last_cycles(c, 32)
    return osc.thd_pct(t, x, t0, t1, 32, method=method)


def test_thd_pure_sine_near_zero():
    # bound: cubic resampling of 60 non-uniform points a cycle adds under 1e-4 %
    assert thd_of(lambda t: sine(t, amp=140e-9, phase=0.4, dc=3e-9)) < 1e-4


def test_thd_third_harmonic_1pct():
    assert thd_of(lambda t: sine(t, harm=[(3, 0.01, 0.0)])) == pytest.approx(1.00, abs=0.002)


@pytest.mark.parametrize("p", [0.0, np.pi / 2, np.pi, 3 * np.pi / 2, 1.0])
def test_thd_second_harmonic_1pct_any_phase(p):
    assert thd_of(lambda t: sine(t, harm=[(2, 0.01, p)])) == pytest.approx(1.00, abs=0.002)


def test_thd_sums_harmonics_2_to_10_only():
    h = [(2, 0.01, 0.3), (3, 0.02, 1.1), (10, 0.005, 0.0), (11, 0.05, 0.0)]
    want = 100 * np.sqrt(0.01**2 + 0.02**2 + 0.005**2)       # the 11th is not counted
    assert thd_of(lambda t: sine(t, harm=h), ppc=120) == pytest.approx(want, abs=0.003)


def test_thd_scales_with_the_harmonic_not_the_fundamental():
    a = thd_of(lambda t: sine(t, amp=1.0, harm=[(3, 0.02, 0.0)]))
    b = thd_of(lambda t: sine(t, amp=3.0, harm=[(3, 0.02, 0.0)]))
    assert a == pytest.approx(2.00, abs=0.003) and b == pytest.approx(a, abs=1e-6)


def test_resampling_error_linear_against_cubic():
    # The documented error of the resampling, pure sine, non-uniform steps +-60%:
    # linear: about 1e-2 % at 50 points a cycle; cubic: about 1e-4 %.
    lin = thd_of(lambda t: sine(t), ppc=50, method="linear")
    cub = thd_of(lambda t: sine(t), ppc=50, method="cubic")
    assert 2e-3 < lin < 5e-2
    assert cub < 2e-4
    # 1% third harmonic at 30 points a cycle: cubic within 0.005 %-points
    assert thd_of(lambda t: sine(t, harm=[(3, 0.01, 0.0)]), ppc=30) == pytest.approx(
        1.0, abs=0.005)


def test_cubic_resampling_is_exact_for_a_cubic():
    t = grid(1e-6, ppc=30)
    x = 3 * (t * 1e6) ** 3 - 2 * (t * 1e6) + 0.5
    tq, y = osc.resample(t, x, 0.1e-6, 0.9e-6, 100)
    np.testing.assert_allclose(y, 3 * (tq * 1e6) ** 3 - 2 * (tq * 1e6) + 0.5, atol=1e-9)
    assert tq[0] == pytest.approx(0.1e-6) and tq[-1] < 0.9e-6


def test_resample_outside_data_fails():
    t = grid(1e-6)
    with pytest.raises(MeasError, match="not inside the data"):
        osc.resample(t, np.sin(t), 0.5e-6, 1.5e-6, 64)


# ---------------------------------------------------------------- amplitude, envelope

@pytest.mark.parametrize("dc", [0.05, -0.05])
def test_cycle_amplitude_half_peak_to_peak(dc):
    t = grid(20 * T0, ppc=40)
    x = sine(t, amp=0.2, phase=0.2, dc=dc)
    mid, amp, _ = osc.envelope(t, x - dc)
    assert amp.size == 19
    amp = osc.cycle_amplitudes(t, x, osc.rising_crossings(t, x - dc))
    np.testing.assert_allclose(amp, 0.2, rtol=2e-4)          # DC offset does not count


def test_envelope_follows_exponential_rise():
    t = grid(40 * T0, ppc=80)
    env = exp_env(t, t_en=0.0, tau=5 * T0)
    mid, amp, _ = osc.envelope(t, env * sine(t))
    late = mid > 5 * T0
    np.testing.assert_allclose(amp[late], exp_env(mid[late], t_en=0.0, tau=5 * T0),
                               rtol=5e-3)


def test_time_mean_non_uniform():
    t = grid(10e-6, ppc=40)
    assert osc.time_mean(t, 3 * t, 2e-6, 7e-6) == pytest.approx(3 * 4.5e-6, rel=1e-9)
    x = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * F0 * t)
    assert osc.time_mean(t, x, 2e-6, 2e-6 + 10 * T0) == pytest.approx(1e-3, rel=2e-4)


# ---------------------------------------------------------------- enable edge, t90

def test_enable_edge_is_the_rising_50pct_crossing():
    t = grid(5e-6, ppc=400)
    # high at the start, falls at 0.3 us, rises at 1.0 us: the rising edge counts
    ven = 1.2 * (np.clip((0.3e-6 - t) / 2e-9 + 0.5, 0, 1) + np.clip((t - 1e-6) / 2e-9 + 0.5, 0, 1))
    assert osc.enable_edge(t, ven) == pytest.approx(1e-6, abs=0.5e-9)   # 1 ns sampling


def test_enable_edge_missing_fails():
    t = grid(5e-6)
    with pytest.raises(MeasError, match="no enable edge"):
        osc.enable_edge(t, np.full_like(t, 1.2))
    with pytest.raises(MeasError, match="never rises"):
        osc.enable_edge(t, 1.2 * np.clip((2e-6 - t) / 2e-9, 0, 1))


def test_settle_time_exponential_envelope():
    tau, t_en = 2e-6, 1e-6
    mid = t_en + (np.arange(200) + 0.5) * T0
    amp = exp_env(mid, t_en, tau)
    got = osc.settle_time(mid, amp, t_en, 0.2)
    assert got == pytest.approx(tau * LN10, abs=0.05 * T0)


def underdamped(t, t_en=1e-6, a=0.2, zeta=0.3, period=8e-6):
    x = np.maximum(t - t_en, 0)
    wd = 2 * np.pi / period
    s = zeta / np.sqrt(1 - zeta**2)
    wn = wd / np.sqrt(1 - zeta**2)
    return a * (1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + s * np.sin(wd * x)))


def entry_for_good(fn, t_en, final, t_end):
    """Last time |fn/final - 1| reaches 0.1, found on a dense grid then refined."""
    tt = np.linspace(t_en, t_end, 2_000_001)
    out = np.abs(fn(tt) / final - 1) >= 0.1
    k = np.nonzero(out)[0][-1]
    lo, hi = tt[k], tt[k + 1]
    for _ in range(60):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if abs(fn(m) / final - 1) >= 0.1 else (lo, m)
    return lo - t_en


# zeta 0.3: 37 % overshoot, then an undershoot to 86 %: the entry for good is from below.
# zeta 0.5: 16 % overshoot, undershoot to 97 %: the entry for good is from above.
@pytest.mark.parametrize("zeta, side", [(0.3, "below"), (0.5, "above")])
def test_settle_time_overshoot_is_entry_for_good(zeta, side):
    t_en = 1e-6
    fn = lambda t: underdamped(t, zeta=zeta)
    mid = t_en + (np.arange(150) + 0.5) * T0
    amp = fn(mid)
    got = osc.settle_time(mid, amp, t_en, 0.2)
    want = entry_for_good(fn, t_en, 0.2, 60e-6)
    first = np.nonzero(amp >= 0.18)[0][0] * T0                     # first entry, not it
    assert want - first > 1e-6
    slope = fn(t_en + want + 1e-9) - fn(t_en + want)
    assert (slope > 0) == (side == "below")
    assert got == pytest.approx(want, abs=0.1 * T0)


def test_settle_time_never_settles_fails():
    mid = (np.arange(100) + 0.5) * T0
    amp = 0.2 * (1 + 0.2 * np.sin(2 * np.pi * mid / (30 * T0)))
    amp[-1] = 0.25
    with pytest.raises(MeasError, match="never settles"):
        osc.settle_time(mid, amp, 0.0, 0.2)
    amp[-1] = 0.15
    with pytest.raises(MeasError, match="never settles"):
        osc.settle_time(mid, amp, 0.0, 0.2)


def test_settle_time_counts_no_cycle_before_the_edge():
    mid = (np.arange(100) + 0.5) * T0
    amp = np.full(100, 0.2)
    amp[:10] = 0.02                # out of band before the edge at 10.2 T0; in band after
    assert osc.settle_time(mid, amp, 10.2 * T0, 0.2) == pytest.approx(0.3 * T0, rel=1e-9)


def test_settle_time_ignores_cycles_before_the_edge():
    mid = (np.arange(100) + 0.5) * T0
    amp = np.full(100, 0.2)
    amp[:10] = 0.05                               # before the edge at 10 T0: not counted
    amp[10:20] = np.linspace(0.1, 0.2, 10)
    got = osc.settle_time(mid, amp, 10 * T0, 0.2)
    # 0.18 is reached between cycles 17 (0.1778) and 18 (0.1889)
    assert got == pytest.approx((17.5 + (0.18 - 0.1 - 7 / 9 * 0.1) / (0.1 / 9) - 10) * T0,
                                rel=1e-9)


def test_reach_time_exponential_envelope():
    tau, t_en = 2e-6, 1e-6
    mid = t_en + (np.arange(200) + 0.5) * T0
    amp = exp_env(mid, t_en, tau)
    got = osc.reach_time(mid, amp, t_en, 0.2)
    assert got == pytest.approx(tau * LN10, abs=0.05 * T0)


def test_reach_time_is_the_first_reach_not_the_entry_for_good():
    t_en = 1e-6
    fn = lambda t: underdamped(t, zeta=0.3)
    mid = t_en + (np.arange(150) + 0.5) * T0
    amp = fn(mid)
    got = osc.reach_time(mid, amp, t_en, 0.2)
    tt = np.linspace(t_en, t_en + 8e-6, 800_001)
    want = tt[np.nonzero(fn(tt) >= 0.18)[0][0]] - t_en
    assert got == pytest.approx(want, abs=0.1 * T0)
    assert osc.settle_time(mid, amp, t_en, 0.2) - got > 1e-6


def test_reach_time_known_interpolation_and_edge():
    mid = (np.arange(100) + 0.5) * T0
    amp = np.full(100, 0.2)
    amp[:20] = np.linspace(0.0, 0.19, 20)          # 0.18 between cycles 18 (0.18) and 19
    amp[10] = 0.3                                  # before the edge at 10.6 T0: not counted
    assert osc.reach_time(mid, amp, 10.6 * T0, 0.2) == pytest.approx(
        (18.5 - 10.6) * T0, rel=1e-9)
    assert osc.reach_time(mid, amp, 10.4 * T0, 0.2) == pytest.approx(0.1 * T0, rel=1e-9)


def test_reach_time_never_reached_fails():
    mid = (np.arange(100) + 0.5) * T0
    with pytest.raises(MeasError, match="never reaches"):
        osc.reach_time(mid, np.full(100, 0.17), 0.0, 0.2)
    with pytest.raises(MeasError, match="no coil cycle"):
        osc.reach_time(mid, np.full(100, 0.2), 1.0, 0.2)


# ---------------------------------------------------------------- whole measurement

def test_measure_osc_known_figures():
    t = grid(150 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t, env=exp_env, i3_harm=[(3, 0.01, 0.4)]))
    assert r.oscillating and r.osc_ok == 1
    assert r.f_mhz == pytest.approx(2.000, abs=1e-4)
    assert r.thd_pct == pytest.approx(1.00, abs=0.005)
    assert r.coil_mv == pytest.approx(200.0, abs=0.05)
    assert r.t90_us == pytest.approx(2.0 * LN10, abs=0.05 * T0 * 1e6)
    assert r.reach90_us == pytest.approx(2.0 * LN10, abs=0.05 * T0 * 1e6)
    assert r.idd_ma == pytest.approx(0.805, abs=1e-4)
    assert abs(r.amp_drift_pct) < 0.01
    assert r.n_cycles in (148, 149)      # 150 from t_en; the first needs a low before it


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_measure_osc_overshoot_t90(zeta):
    t = grid(150 * T0 + 1e-6, ppc=60)
    fn = lambda t: underdamped(t, zeta=zeta)
    r = measure(osc_columns(t, env=fn))
    want = entry_for_good(fn, 1e-6, 0.2, 76e-6)
    assert r.t90_us == pytest.approx(want * 1e6, abs=0.1 * T0 * 1e6)


def expected_drift(r, env, t_en=1e-6):
    """Drift from the analytic envelope at the middles of the coil cycles in the window."""
    t0, t1 = r.window
    k = np.arange(400)
    start = t_en + (k - 0.7 / (2 * np.pi)) * T0            # coil phase is +0.7 rad
    inside = (start >= t0) & (start + T0 <= t1)
    a = env(start[inside] + T0 / 2)
    return 100 * (a[-8:].mean() - a[:8].mean()) / a.mean()


@pytest.mark.parametrize("slope", [+1, -1])
def test_drifting_amplitude_not_ok(slope):
    t = grid(150 * T0 + 1e-6, ppc=60)
    rate = slope * 0.03 * 0.2 / (32 * T0)      # 3 % over a window's span
    env = lambda t: 0.2 + rate * (t - 60e-6)
    r = measure(osc_columns(t, env=env))
    assert r.oscillating and r.osc_ok == 0
    assert r.amp_drift_pct == pytest.approx(expected_drift(r, env), rel=0.01)
    assert slope * r.amp_drift_pct > 2.0


@pytest.mark.parametrize("slope", [+1, -1])
def test_small_drift_still_ok(slope):
    t = grid(150 * T0 + 1e-6, ppc=60)
    rate = slope * 0.01 * 0.2 / (32 * T0)      # 0.75 % between the ends' means
    env = lambda t: 0.2 + rate * (t - 60e-6)
    r = measure(osc_columns(t, env=env))
    assert r.osc_ok == 1
    assert r.amp_drift_pct == pytest.approx(expected_drift(r, env), rel=0.01)
    assert 0.6 < slope * r.amp_drift_pct < 0.8


@pytest.mark.parametrize("stretch", [+0.03, -0.03])
def test_one_unsteady_period_not_ok(stretch):
    # one cycle in the window 3 % longer (or shorter) than the others
    t_en, tg = 1e-6, 60e-6
    def phase(t):
        x = F0 * (t - t_en)
        slip = -stretch / (1 + stretch) * np.clip((t - tg) / ((1 + stretch) * T0), 0, 1)
        return 2 * np.pi * (x + slip)
    t = grid(150 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t, phase_fn=phase))
    assert r.oscillating and r.osc_ok == 0
    assert r.period_dev_pct == pytest.approx(3.0, abs=0.3)


def test_50mv_oscillation_is_measured_but_not_ok():
    t = grid(150 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t, env=lambda t: 0.05 + 0 * t))
    assert r.oscillating and r.osc_ok == 0
    assert r.coil_mv == pytest.approx(50.0, abs=0.02)


def test_5mv_is_no_oscillation():
    t = grid(150 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t, env=lambda t: 0.005 + 0 * t))
    assert not r.oscillating and "under 10 mV" in r.reason
    assert r.figures() == [("osc_ok", 0)]


def test_too_few_cycles_is_no_oscillation():
    t = grid(35 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t))
    assert not r.oscillating and "40 needed" in r.reason
    assert r.figures() == [("osc_ok", 0)]


def test_supply_current_mean_and_sign():
    t = grid(150 * T0 + 1e-6, ppc=60)
    ia = 1.2e-3 + 0.3e-3 * np.sin(2 * np.pi * F0 * t + 0.5)
    r = measure(osc_columns(t, iavdd=ia, idvdd=np.full_like(t, 20e-6)))
    assert r.idd_ma == pytest.approx(1.22, abs=1e-4)
    with pytest.raises(MeasError, match="not positive"):
        measure(osc_columns(t, iavdd=-ia, idvdd=np.full_like(t, -20e-6)))


def test_figures_order_and_no_t90_when_unsettled():
    t = grid(150 * T0 + 1e-6, ppc=60)
    env = lambda t: 0.2 * (1 + 0.2 * np.sin(2 * np.pi * t / (40 * T0)))
    r = measure(osc_columns(t, env=env))
    assert r.t90_us is None and "never settles" in r.t90_reason
    assert [n for n, _ in r.figures()] == ["amp_drift_pct", "period_dev_pct", "amp_ratio",
                                           "n_cycles", "osc_ok"]


# ---------------------------------------------------------------- osc_post.py

@pytest.fixture(scope="module")
def good_dat(tmp_path_factory):
    d = tmp_path_factory.mktemp("osc")
    t = grid(150 * T0 + 1e-6, ppc=60)
    write_dat(d / "osc.dat", osc_columns(t, env=exp_env, i3_harm=[(3, 0.01, 0.4)]))
    return d


def assert_known_answer(figs):
    """The figures of the synthetic record (2 MHz, 1% THD, 200 mV, t90 2 ln 10 us, 0.805 mA)."""
    assert figs["f_mhz"] == pytest.approx(2.0, abs=1e-4)
    assert figs["thd_pct"] == pytest.approx(1.0, abs=0.005)
    assert figs["coil_mv"] == pytest.approx(200.0, abs=0.05)
    assert figs["t90_us"] == pytest.approx(2 * LN10, abs=0.03)
    assert figs["reach90_us"] == pytest.approx(2 * LN10, abs=0.03)
    assert figs["idd_ma"] == pytest.approx(0.805, abs=1e-4)
    assert figs["osc_ok"] == 1


def test_post_from_signoff_dir(good_dat):
    rc, figs, err = run_post(env_dir=good_dat)
    assert rc == 0, err
    assert list(figs) == ["f_mhz", "thd_pct", "coil_mv", "t90_us", "reach90_us", "idd_ma",
                          "i3_kick_ratio", "amp_drift_pct", "period_dev_pct", "amp_ratio", "n_cycles", "osc_ok"]
    assert_known_answer(figs)


def test_post_from_argument_file_or_folder(good_dat):
    rc1, f1, _ = run_post(good_dat / "osc.dat")
    rc2, f2, _ = run_post(good_dat)
    assert rc1 == rc2 == 0 and f1 == f2 and f1["osc_ok"] == 1


def test_post_no_oscillation_prints_osc_ok_alone(tmp_path):
    t = grid(150 * T0 + 1e-6, ppc=60)
    write_dat(tmp_path / "osc.dat", osc_columns(t, env=lambda t: 0.004 + 0 * t))
    rc, figs, err = run_post(env_dir=tmp_path)
    assert rc == 0 and figs == {"osc_ok": 0.0}
    assert "no oscillation" in err


def test_post_unsettled_prints_no_t90(tmp_path):
    t = grid(150 * T0 + 1e-6, ppc=60)
    env = lambda t: 0.2 * (1 + 0.2 * np.sin(2 * np.pi * t / (40 * T0)))
    write_dat(tmp_path / "osc.dat", osc_columns(t, env=env))
    rc, figs, err = run_post(tmp_path)
    assert rc == 0 and figs["osc_ok"] == 0
    for name in ("f_mhz", "thd_pct", "coil_mv", "t90_us", "idd_ma"):
        assert name not in figs
    assert "no t90_us" in err and "never settles" in err


def test_post_missing_file_fails(tmp_path):
    rc, figs, err = run_post(env_dir=tmp_path)
    assert rc != 0 and figs == {} and "no such file" in err
    rc, figs, err = run_post()
    assert rc != 0 and figs == {} and "SIGNOFF_DIR" in err


@pytest.mark.parametrize("name", ["tran_nonnumeric.dat", "tran_nonmonotonic.dat",
                                  "tran_truncated.dat", "tran_empty.dat"])
def test_post_garbled_file_fails(name):
    rc, figs, err = run_post(os.path.join(CASES, name))
    assert rc != 0 and figs == {} and err.strip()


def test_post_missing_column_fails(tmp_path):
    t = grid(150 * T0 + 1e-6, ppc=60)
    cols = osc_columns(t)
    del cols["ven"]
    write_dat(tmp_path / "osc.dat", cols)
    rc, figs, err = run_post(tmp_path)
    assert rc != 0 and figs == {} and "ven" in err


def test_post_on_ngspice_output(tmp_path):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is needed for the end-to-end check"
    r = subprocess.run([exe, "-b", os.path.join(CASES, "osc_synth.sp")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    rc, figs, err = run_post(env_dir=tmp_path)
    assert rc == 0, err
    assert_known_answer(figs)


# ---------------------------------------------------------------- bursts, kick, ripple

def burst_env(t, period=4e-6, on=2.5e-6, a=0.6):
    """Bursts: the envelope builds for `on`, then collapses, every `period`."""
    ph = np.mod(t, period)
    return np.where(ph < on, a * np.sin(np.pi * ph / on) + 1e-3, 1e-3)


def test_bursts_print_no_steady_figure():
    t = grid(150 * T0 + 1e-6, ppc=60)
    r = measure(osc_columns(t, env=burst_env))
    names = [n for n, _ in r.figures()]
    assert r.osc_ok == 0
    for name in ("f_mhz", "thd_pct", "coil_mv", "t90_us", "idd_ma", "i3_kick_ratio"):
        assert name not in names
    assert r.amp_ratio < 0.5


def test_amp_ratio_known_answer_and_steady():
    t = grid(150 * T0 + 1e-6, ppc=60)
    env = lambda t: 0.2 * (1 + 0.2 * np.sin(2 * np.pi * t / (16 * T0)))
    r = measure(osc_columns(t, env=env))
    assert r.amp_ratio == pytest.approx(0.8 / 1.2, abs=0.02)
    steady = measure(osc_columns(t))
    assert steady.amp_ratio == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_amp_ratio_same_for_rise_and_fall(slope):
    t = grid(150 * T0 + 1e-6, ppc=60)
    mid = 0.5 * t[-1]
    r = measure(osc_columns(t, env=lambda t: 0.2 * (1 + slope * (t - mid) / mid)))
    w0, w1 = r.window
    lo = 1 - abs(slope) * (mid - w0) / mid
    hi = 1 + abs(slope) * (w1 - mid) / mid
    assert r.amp_ratio == pytest.approx(lo / hi, abs=0.01)


def test_kick_ratio_slow_start_and_kick():
    t = grid(150 * T0 + 1e-6, ppc=60)
    calm = measure(osc_columns(t, env=exp_env))
    # the envelope reaches 1 - exp(-1.75/4) at the last peak of the first two periods
    assert calm.kick_ratio == pytest.approx(1 - np.exp(-1.75 / 4), abs=0.04)
    cols = osc_columns(t, env=exp_env)
    pulse = 3 * 140e-9 * np.exp(-np.maximum(t - 1e-6, 0) / (0.2 * T0)) * (t >= 1e-6)
    cols["i3"] = cols["i3"] + pulse
    kicked = measure(cols)
    assert kicked.kick_ratio == pytest.approx(3.0, abs=0.1)


def test_ripple_at_2f_known_answer():
    t = grid(150 * T0 + 1e-6, ppc=60)
    w = 2 * np.pi * F0 * (t - 1e-6)
    vib4 = 0.6 + 1e-3 * np.sin(2 * w + 0.3) + 3e-3 * np.sin(w) + 2e-3 * np.sin(3 * w)
    c = osc_columns(t)
    r = osc.measure_osc(c["time"], c["i3"], c["vcoil"], c["iavdd"], c["idvdd"], c["ven"], vib4)
    assert r.ripple_mv == pytest.approx(1.0, abs=0.01)
    assert r.ripple_pct == pytest.approx(100 * 1e-3 / (1.35 * 0.0258649), rel=0.01)
    hot = osc.measure_osc(c["time"], c["i3"], c["vcoil"], c["iavdd"], c["idvdd"], c["ven"],
                          vib4, temp_c=125.0)
    assert hot.ripple_pct == pytest.approx(r.ripple_pct * 300.15 / 398.15, rel=1e-6)


def test_post_ripple_column_and_bad_temperature(tmp_path):
    t = grid(150 * T0 + 1e-6, ppc=60)
    cols = osc_columns(t)
    cols["vib4"] = 0.6 + 1e-3 * np.sin(4 * np.pi * F0 * (t - 1e-6))
    write_dat(tmp_path / "osc.dat", cols)
    rc, figs, err = run_post(tmp_path)
    assert rc == 0, err
    assert figs["ib4_ripple_mv"] == pytest.approx(1.0, abs=0.01)
    env = dict(os.environ, SIGNOFF_TEMP="hot")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "osc_post.py"),
                        str(tmp_path)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 1 and r.stdout == "" and "SIGNOFF_TEMP" in r.stderr
