"""Tests of the amplitude-loop margin by tone injection (meas/vsine_meas/agc.py)."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "meas"))

from vsine_meas.agc import agc_margin, tone_coefficients  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402

TONES = [12.5e3, 25e3, 50e3, 100e3]
T0, T1 = 80e-6, 160e-6


def model_T(f, fc=30e3, pm=55.0):
    """A double integrator with a zero, scaled to cross 1 at fc with margin pm."""
    fz = fc / np.tan(np.radians(pm))
    s = 2j * np.pi * np.asarray(f)
    T = (1 + s / (2 * np.pi * fz)) / s**2
    k = 1 / abs((1 + 2j * np.pi * fc / (2 * np.pi * fz)) / (2j * np.pi * fc) ** 2)
    return k * T


def record(T_of_f, tones=TONES, amp=3e-3, dc=1.2, drift=0.0, n=40000, tend=170e-6):
    t = np.linspace(0, tend, n)
    vg = np.full_like(t, dc) + drift * t
    vint = np.full_like(t, dc) + drift * t
    for f in tones:
        g = T_of_f(f)
        ph = 2 * np.pi * f * t
        vg += amp * np.sin(ph)
        # vint = -T vg at each tone
        vint += -amp * abs(g) * np.sin(ph + np.angle(g))
    return t, vint, vg


def test_known_margin():
    t, vint, vg = record(model_T)
    fc, pm, T = agc_margin(t, vint, vg, TONES, T0, T1)
    # linear interpolation between tones a factor 2 apart: a few kHz and degrees
    assert fc == pytest.approx(30e3, rel=0.08)
    assert pm == pytest.approx(55.0, abs=4.0)


def test_margin_tracks_the_zero():
    _, pm_lo, _ = agc_margin(*record(lambda f: model_T(f, pm=30.0)), TONES, T0, T1)
    _, pm_hi, _ = agc_margin(*record(lambda f: model_T(f, pm=70.0)), TONES, T0, T1)
    assert pm_lo == pytest.approx(30.0, abs=4.0)
    assert pm_hi == pytest.approx(70.0, abs=4.0)
    assert pm_hi > pm_lo + 30


def test_factor_two_in_gain_moves_the_crossover():
    fc1, _, _ = agc_margin(*record(model_T), TONES, T0, T1)
    fc2, _, _ = agc_margin(*record(lambda f: 2 * model_T(f)), TONES, T0, T1)
    assert fc2 / fc1 > 1.3


def test_drift_is_removed():
    fc, pm, _ = agc_margin(*record(model_T, drift=200.0), TONES, T0, T1)
    assert fc == pytest.approx(30e3, rel=0.08)
    assert pm == pytest.approx(55.0, abs=4.0)


def test_lag_past_180_at_the_lowest_tone():
    # a pole at 10 kHz and a zero at 40 kHz put the lowest tone near -191 deg, which np.angle
    # reads as +169
    def lagging(f):
        f = np.asarray(f)
        return 4 * model_T(f, fc=30e3, pm=45.0) * (1 + 1j * f / 40e3) / (1 + 1j * f / 10e3)

    tones = TONES + [200e3]
    fc, pm, T = agc_margin(*record(lagging, tones=tones), tones, T0, T1)
    assert np.degrees(np.angle(T[0])) > 90
    # the exact crossover and margin on a dense grid, phase unwrapped from 1 kHz
    f = np.logspace(3, np.log10(200e3), 4000)
    g = lagging(f)
    k = np.nonzero(np.abs(g) < 1)[0][0]
    exact = 180 + np.degrees(np.unwrap(np.angle(g)) - 2 * np.pi)[k]
    assert fc == pytest.approx(f[k], rel=0.1)
    assert pm == pytest.approx(exact, abs=5.0)


def test_swapped_sign_refused():
    with pytest.raises(MeasError, match="sign"):
        agc_margin(*record(lambda f: -model_T(f)), TONES, T0, T1)


def test_no_crossing_refused():
    with pytest.raises(MeasError, match="crossing|above 1|under 1"):
        agc_margin(*record(lambda f: 100 * model_T(f)), TONES, T0, T1)


def test_tone_must_fit_window():
    t, vint, vg = record(model_T)
    with pytest.raises(MeasError, match="whole number"):
        tone_coefficients(t, vg, [13e3], T0, T1)


def test_window_outside_record():
    t, vint, vg = record(model_T, tend=120e-6)
    with pytest.raises(MeasError, match="not inside"):
        agc_margin(t, vint, vg, TONES, T0, T1)


def run_post(args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", "agc_post.py")] + args,
                          capture_output=True, text=True, env=env)


def write_dat(path, t, vint, vg):
    with open(path, "w") as fh:
        fh.write(" time              vint              vg\n")
        for row in zip(t, vint, vg):
            fh.write(" " + "  ".join(f"{v:.10e}" for v in row) + " \n")


def test_post_prints_figures(tmp_path):
    t, vint, vg = record(model_T, n=12000)
    write_dat(tmp_path / "agc.dat", t, vint, vg)
    r = run_post(["--tones", ",".join(str(f) for f in TONES), "--window", f"{T0},{T1}",
                  str(tmp_path)])
    assert r.returncode == 0, r.stderr
    vals = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    assert float(vals["pm_deg"]) == pytest.approx(55.0, abs=4.0)
    assert float(vals["fc_khz"]) == pytest.approx(30.0, rel=0.08)


def test_post_missing_file(tmp_path):
    r = run_post(["--tones", "12500", "--window", f"{T0},{T1}", str(tmp_path / "nothing.dat")])
    assert r.returncode == 1 and r.stdout == ""


def test_post_garbled_file(tmp_path):
    p = tmp_path / "agc.dat"
    p.write_text(" time vint vg\n 0.0 1.0\n")
    r = run_post(["--tones", "12500", "--window", f"{T0},{T1}", str(p)])
    assert r.returncode == 1 and r.stdout == ""


def test_post_needs_tones(tmp_path):
    r = run_post([str(tmp_path)])
    assert r.returncode == 1 and "required" in r.stderr
