"""Tests of the amplitude-loop margin by tone injection (meas/vsine_meas/agc.py)."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "meas"))

from vsine_meas.agc import agc_margin, check_tone_set, tone_coefficients  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402

TONES = [25e3, 75e3, 125e3, 175e3, 225e3, 275e3, 325e3]
PHASES_DEG = [0, 90, 275, 350, 310, 115, 55]
T0, T1 = 70e-6, 110e-6


def loop_T(f, fc=30e3, pm=55.0, poles=()):
    """Two integrators, a zero and real poles, scaled to cross 1 at fc with margin pm."""
    lag = sum(np.degrees(np.arctan(fc / p)) for p in poles)
    fz = fc / np.tan(np.radians(pm + lag))

    def shape(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        g = (1 + s / (2 * np.pi * fz)) / s**2
        for p in poles:
            g = g / (1 + s / (2 * np.pi * p))
        return g

    return shape(f) / abs(shape(fc))


def exact_margin(T_of_f, f_lo=5e3, f_hi=2e6):
    """Crossover and margin of T on a dense grid, the phase unwrapped from f_lo."""
    f = np.geomspace(f_lo, f_hi, 200000)
    g = T_of_f(f)
    k = np.nonzero(np.abs(g) < 1)[0][0]
    phase = np.unwrap(np.angle(g))
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi
    return f[k], 180 + np.degrees(phase[k])


def record(T_of_f, tones=TONES, phases=PHASES_DEG, amp=1e-3, dc=1.2, drift=0.0, n=40000,
           tend=110e-6, injected=None, lines=(), onset=30e-6):
    """vint and vg as the bench writes them: vg - vint is the injection, vint = -T vg.

    lines are (frequency, amplitude) of components made inside the loop, which appear
    alike on both sides of the injection source. The injection ramps in over 10 us from
    onset, as in the bench, and the loop is taken as settled throughout.
    """
    t = np.linspace(0, tend, n)
    vg = np.full_like(t, dc) + drift * t
    for f, a in lines:
        vg += a * np.sin(2 * np.pi * f * t + 1.0)
    vint = vg.copy()
    if injected is None:
        injected = tones
    for f, p in zip(injected, phases):
        g = complex(T_of_f(f))
        envelope = np.clip((t - onset) / 10e-6, 0.0, 1.0)
        inj = amp * envelope * np.exp(1j * (2 * np.pi * f * t + np.radians(p)))
        vg += np.imag(inj / (1 + g))
        vint += np.imag(-g * inj / (1 + g))
    return t, vint, vg


def measure(T_of_f, **kw):
    print(f"agc record: {sorted(kw)}")
    return agc_margin(*record(T_of_f, **kw), TONES, T0, T1)


@pytest.mark.parametrize("fc", [32e3, 45e3, 60e3, 90e3, 140e3])
@pytest.mark.parametrize("poles", [(), (4.0,), (2.5, 5.0)])
def test_known_margin_with_poles_above_the_crossover(fc, poles):
    def T_of_f(f):
        return loop_T(f, fc=fc, pm=45.0, poles=[fc * p for p in poles])

    f_exact, pm_exact = exact_margin(T_of_f)
    measured_fc, pm, _ = measure(T_of_f)
    print(f"fc {fc / 1e3:.0f} kHz, poles {poles}: pm {pm:.2f} deg (exact {pm_exact:.2f})")
    assert pm_exact == pytest.approx(45.0, abs=0.05)
    assert pm == pytest.approx(pm_exact, abs=2.0)
    assert measured_fc == pytest.approx(f_exact, rel=0.03)


def test_five_degrees_off_is_caught():
    # the same crossover and poles, margins 45 and 40: each read within 2 degrees
    def T_of_f(pm):
        return lambda f: loop_T(f, fc=45e3, pm=pm, poles=[135e3, 225e3])

    _, pm45, _ = measure(T_of_f(45.0))
    _, pm40, _ = measure(T_of_f(40.0))
    assert pm45 == pytest.approx(45.0, abs=2.0)
    assert pm40 == pytest.approx(40.0, abs=2.0)
    assert pm45 - pm40 == pytest.approx(5.0, abs=1.5)


def test_margin_tracks_the_zero():
    _, pm_lo, _ = measure(lambda f: loop_T(f, pm=30.0))
    _, pm_hi, _ = measure(lambda f: loop_T(f, pm=70.0))
    assert pm_lo == pytest.approx(30.0, abs=2.0)
    assert pm_hi == pytest.approx(70.0, abs=2.0)


def test_factor_two_in_gain_moves_the_crossover():
    fc1, _, _ = measure(lambda f: loop_T(f, fc=60e3, pm=45.0))
    fc2, _, _ = measure(lambda f: 2 * loop_T(f, fc=60e3, pm=45.0))
    assert fc1 == pytest.approx(60e3, rel=0.03)
    assert fc2 / fc1 > 1.3


def test_drift_is_removed():
    fc, pm, _ = measure(lambda f: loop_T(f, fc=60e3, pm=45.0, poles=[240e3]), drift=200.0)
    assert fc == pytest.approx(60e3, rel=0.03)
    assert pm == pytest.approx(45.0, abs=2.0)


def test_ripple_and_products_are_ignored():
    # f0 and 2 f0 of the oscillator at code 0, and second-order products of the tones at even
    # multiples of 25 kHz, as the bench's record holds them
    lines = [(0.987e6, 4e-3), (1.974e6, 1.5e-3), (50e3, 0.2e-3), (100e3, 0.2e-3),
             (150e3, 0.3e-3), (200e3, 0.5e-3), (250e3, 0.2e-3)]

    def T_of_f(f):
        return loop_T(f, fc=45e3, pm=45.0, poles=[180e3])

    f_exact, pm_exact = exact_margin(T_of_f)
    fc, pm, T = measure(T_of_f, lines=lines, drift=50.0)
    error = np.abs(T / T_of_f(np.array(TONES)) - 1)
    print(f"largest error of T at a tone: {error.max():.2e}")
    assert error.max() < 0.005
    assert pm == pytest.approx(pm_exact, abs=2.0)
    assert fc == pytest.approx(f_exact, rel=0.03)


def test_lag_past_180_at_the_lowest_tone():
    # a pole at 5 kHz and a zero at 30 kHz put the lowest tone near -183 deg, which np.angle
    # reads as +177
    def lagging(f):
        f = np.asarray(f)
        return 6 * loop_T(f, fc=60e3, pm=60.0) * (1 + 1j * f / 30e3) / (1 + 1j * f / 5e3)

    fc, pm, T = measure(lagging)
    assert np.degrees(np.angle(T[0])) > 90
    f_exact, pm_exact = exact_margin(lagging)
    assert fc == pytest.approx(f_exact, rel=0.05)
    assert pm == pytest.approx(pm_exact, abs=2.0)


def test_swapped_sign_refused():
    with pytest.raises(MeasError, match="sign"):
        measure(lambda f: -loop_T(f, fc=60e3, pm=45.0))


def test_no_crossing_refused():
    with pytest.raises(MeasError, match="above 1"):
        measure(lambda f: loop_T(f, fc=500e3, pm=45.0))
    with pytest.raises(MeasError, match="under 1"):
        measure(lambda f: loop_T(f, fc=20e3, pm=45.0))


def test_tone_must_fit_window():
    t, vint, vg = record(loop_T)
    with pytest.raises(MeasError, match="whole number"):
        tone_coefficients(t, vg, [13e3], T0, T1)


def test_tones_on_second_order_products_refused():
    with pytest.raises(MeasError, match="twice"):
        check_tone_set([25e3, 50e3, 100e3, 200e3, 400e3])
    with pytest.raises(MeasError, match="sum or difference"):
        check_tone_set([25e3, 75e3, 100e3, 125e3])
    check_tone_set(TONES)


def test_tone_not_injected_refused():
    # the list holds 275 kHz, the injection does not
    injected = [f for f in TONES if f != 275e3]
    phases = [p for f, p in zip(TONES, PHASES_DEG) if f != 275e3]
    t, vint, vg = record(lambda f: loop_T(f, fc=60e3), injected=injected, phases=phases)
    with pytest.raises(MeasError, match="275000 Hz is not in the injection"):
        agc_margin(t, vint, vg, TONES, T0, T1)


def test_injected_tone_not_listed_refused():
    t, vint, vg = record(lambda f: loop_T(f, fc=60e3))
    with pytest.raises(MeasError, match="unexplained"):
        agc_margin(t, vint, vg, [f for f in TONES if f != 175e3], T0, T1)


def test_window_over_the_onset_refused():
    with pytest.raises(MeasError, match="not steady"):
        measure(lambda f: loop_T(f, fc=60e3), onset=65e-6)


def test_window_outside_record():
    t, vint, vg = record(loop_T, tend=100e-6)
    with pytest.raises(MeasError, match="not inside"):
        agc_margin(t, vint, vg, TONES, T0, T1)


def test_too_few_tones_refused():
    tones = TONES[:3]
    t, vint, vg = record(lambda f: loop_T(f, fc=60e3), tones=tones)
    with pytest.raises(MeasError, match="needs 4"):
        agc_margin(t, vint, vg, tones, T0, T1)


def run_post(args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", "agc_post.py")] + args,
                          capture_output=True, text=True, env=env)


def write_dat(path, t, vint, vg):
    with open(path, "w") as fh:
        fh.write(" time              vint              vg\n")
        for row in zip(t, vint, vg):
            fh.write(" " + "  ".join(f"{v:.10e}" for v in row) + " \n")


TONES_ARG = ",".join(f"{f:g}" for f in TONES)


def test_post_prints_figures(tmp_path):
    def T_of_f(f):
        return loop_T(f, fc=45e3, pm=45.0, poles=[180e3])

    f_exact, pm_exact = exact_margin(T_of_f)
    t, vint, vg = record(T_of_f, n=12000)
    write_dat(tmp_path / "agc.dat", t, vint, vg)
    r = run_post(["--tones", TONES_ARG, "--window", f"{T0},{T1}", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    vals = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    assert float(vals["pm_deg"]) == pytest.approx(pm_exact, abs=2.0)
    assert float(vals["fc_khz"]) == pytest.approx(f_exact / 1e3, rel=0.03)


def test_post_old_tone_set_refused(tmp_path):
    t, vint, vg = record(loop_T, n=12000)
    write_dat(tmp_path / "agc.dat", t, vint, vg)
    r = run_post(["--tones", "25e3,50e3,100e3,200e3,400e3", "--window", f"{T0},{T1}",
                  str(tmp_path)])
    assert r.returncode == 1 and r.stdout == "" and "twice" in r.stderr


def test_post_missing_file(tmp_path):
    r = run_post(["--tones", TONES_ARG, "--window", f"{T0},{T1}", str(tmp_path / "nothing.dat")])
    assert r.returncode == 1 and r.stdout == ""


def test_post_garbled_file(tmp_path):
    p = tmp_path / "agc.dat"
    p.write_text(" time vint vg\n 0.0 1.0\n")
    r = run_post(["--tones", TONES_ARG, "--window", f"{T0},{T1}", str(p)])
    assert r.returncode == 1 and r.stdout == ""


def test_post_nan_in_record(tmp_path):
    t, vint, vg = record(loop_T, n=12000)
    vint[9000] = np.nan
    write_dat(tmp_path / "agc.dat", t, vint, vg)
    r = run_post(["--tones", TONES_ARG, "--window", f"{T0},{T1}", str(tmp_path)])
    assert r.returncode == 1 and r.stdout == ""


def test_post_needs_tones(tmp_path):
    r = run_post([str(tmp_path)])
    assert r.returncode == 1 and "required" in r.stderr
