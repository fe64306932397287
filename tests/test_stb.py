"""Tests of meas/vsine_meas/stb.py and meas/stb_post.py with loop gains of known margin."""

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
from vsine_meas.stb import loop_margin, loop_margin_file, read_loop_gain  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402


def two_pole(f, a, p1, p2):
    return a / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_exact(a, p1, p2):
    """UGF and PM of a/((1+jf/p1)(1+jf/p2)): |T| = 1 solved as a quadratic in f^2."""
    # (1 + u/p1^2)(1 + u/p2^2) = a^2, u = f^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a**2
    u = (-qb + np.sqrt(qb**2 - 4 * qa * qc)) / (2 * qa)
    fu = np.sqrt(u)
    return fu, 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))


def sweep(f0, f1, per_decade):
    n = int(round(np.log10(f1 / f0) * per_decade)) + 1
    return np.logspace(np.log10(f0), np.log10(f1), n)


def write_lg(path, f, T, names=("lg_re", "lg_im")):
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in ("frequency",) + tuple(names)) + "\n")
        for fi, ti in zip(f, T):
            fh.write(f"{fi: .8e}  {ti.real: .8e}  {ti.imag: .8e} \n")


def run_post(*args, env_dir=None):
    return postrun.run_post("stb_post.py", *args, env_dir=env_dir, timeout=60)


# ---------------------------------------------------------------- dense sweeps

@pytest.mark.parametrize("a, fp", [(10.0, 1.5915e6), (1000.0, 2e3), (3.0, 1e5)])
def test_first_order(a, fp):
    f = sweep(1e2, 1e10, 20)
    ugf, pm, n = loop_margin(f, a / (1 + 1j * f / fp))
    want = fp * np.sqrt(a**2 - 1)
    assert n == 1
    assert ugf == pytest.approx(want, rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(want / fp)), abs=0.05)


@pytest.mark.parametrize("a, p1, p2", [(1000, 1e3, 1e6), (100, 1e4, 3e5), (30, 1e5, 2e7)])
def test_two_pole_dense(a, p1, p2):
    f = sweep(1e1, 1e10, 100)
    ugf, pm, _ = loop_margin(f, two_pole(f, a, p1, p2))
    fu, pmu = two_pole_exact(a, p1, p2)
    assert ugf == pytest.approx(fu, rel=1e-3)
    assert pm == pytest.approx(pmu, abs=0.05)


def test_two_pole_20_points_a_decade():
    f = sweep(1e1, 1e10, 20)
    ugf, pm, _ = loop_margin(f, two_pole(f, 1000, 1e3, 1e6))
    fu, pmu = two_pole_exact(1000, 1e3, 1e6)
    assert fu == pytest.approx(786.2e3, rel=1e-3) and pmu == pytest.approx(51.90, abs=0.01)
    assert ugf == pytest.approx(fu, rel=1e-2)
    assert pm == pytest.approx(pmu, abs=0.3)


def test_phase_past_minus_180_unwrapped():
    # three poles: the phase passes -180 before |T| = 1, PM negative (unstable loop)
    f = sweep(1e2, 1e9, 100)
    T = 1000 / (1 + 1j * f / 1e4) ** 3
    ugf, pm, _ = loop_margin(f, T)
    fu = 1e4 * np.sqrt(1000 ** (2 / 3) - 1)
    assert ugf == pytest.approx(fu, rel=1e-3)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(fu / 1e4)), abs=0.05)
    assert pm < -60


# ---------------------------------------------------------------- few points

def test_few_points_integrator_exact():
    # T = fu/(jf): log|T| is a line in log f, so the bracketing points give it exactly
    fu = 12.5e3
    f = np.array([1e3, 3e3, 8e3, 20e3, 50e3])
    ugf, pm, _ = loop_margin(f, fu / (1j * f))
    assert ugf == pytest.approx(fu, rel=1e-12)
    assert pm == pytest.approx(90.0, abs=1e-9)


def test_few_points_interpolates_between_the_bracketing_pair():
    f = np.array([1e3, 2e3, 5e3, 10e3, 20e3, 40e3])
    T = np.array([20, 9, 3, 1.5, 0.5, 0.1]) * np.exp(1j * np.radians([-90, -95, -110,
                                                                        -120, -140, -160]))
    ugf, pm, _ = loop_margin(f, T)
    u = np.log(1.5) / (np.log(1.5) - np.log(0.5))       # between 10 kHz and 20 kHz
    assert ugf == pytest.approx(np.exp(np.log(10e3) + u * np.log(2)), rel=1e-12)
    assert pm == pytest.approx(180 - 120 - 20 * u, abs=1e-9)


def test_few_points_two_pole_agc_like():
    # an AGC-like loop: integrator at 2 kHz and a pole at 20 kHz, measured at 6 points
    f = np.array([0.5e3, 1e3, 2e3, 4e3, 8e3, 16e3])
    T = 2e3 / (1j * f) / (1 + 1j * f / 20e3)
    ugf, pm, _ = loop_margin(f, T)
    fu = np.sqrt((-1 + np.sqrt(1 + 4 * (2e3 / 20e3) ** 2)) / 2) * 20e3
    assert ugf == pytest.approx(fu, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(fu / 20e3)), abs=1.0)


# ---------------------------------------------------------------- sign, failures

def test_swapped_sign_is_refused():
    f = sweep(1e2, 1e9, 20)
    T = two_pole(f, 1000, 1e3, 1e6)
    with pytest.raises(MeasError, match="sign"):
        loop_margin(f, -T)
    with pytest.raises(MeasError, match="sign"):
        loop_margin(f, np.conj(-T))                    # -180 side as well as +180
    ugf, pm, _ = loop_margin(f, T)
    _, pm_swapped, _ = loop_margin(f, -T, sign_check=False)
    assert abs(abs(pm_swapped - pm) - 180) < 1e-6      # off by 180: wrong and visible
    assert not 0 < pm_swapped < 180


def test_swapped_sign_integrator_is_refused():
    f = np.array([1e3, 3e3, 8e3, 20e3, 50e3])
    with pytest.raises(MeasError, match="sign"):
        loop_margin(f, -12.5e3 / (1j * f))


def test_no_crossing_fails():
    f = sweep(1e2, 1e6, 20)
    with pytest.raises(MeasError, match="stays above 1"):
        loop_margin(f, 1e4 / (1 + 1j * f / 1e3) + 0 * f)
    with pytest.raises(MeasError, match="already under 1"):
        loop_margin(f, 0.5 / (1 + 1j * f / 1e3))


@pytest.mark.parametrize("order", ["first_low", "first_high"])
def test_first_crossing_is_measured(order):
    # |T| falls through 1 twice (a resonance lifts it back above 1 between); the first
    # crossing is measured whichever of the two has the larger margin.
    f = sweep(1e3, 1e8, 200)
    base = 1e2 / (1 + 1j * f / 1e4)                       # crosses near 1 MHz
    q = 20.0 if order == "first_low" else 5.0
    res = 1 / (1 - (f / 3e6) ** 2 + 1j * f / (q * 3e6))   # peaking at 3 MHz
    T = base * res
    ugf, pm, n = loop_margin(f, T)
    assert n >= 2
    mag = np.abs(T)
    i = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    assert f[i] <= ugf <= f[i + 1]
    assert ugf < 2e6


def test_bad_arrays_fail():
    with pytest.raises(MeasError):
        loop_margin([1e3, 2e3, 1.5e3], [10, 5, 0.5])
    with pytest.raises(MeasError):
        loop_margin([1e3], [10])
    with pytest.raises(MeasError):
        loop_margin([1e3, 2e3], [10, 5, 1])


# ---------------------------------------------------------------- files

@pytest.mark.parametrize("names", [("lg_re", "lg_im"), ("real(lg)", "imag(lg)"), ("lg", "lg")])
def test_file_forms(tmp_path, names):
    # 4 points of T = 10/(1+jf/fp), fp = 1 MHz: the crossing lies between 1 and 10 MHz
    f = np.array([1e3, 1e6, 1e7, 1e8])
    T = 10 / (1 + 1j * f / 1e6)
    write_lg(tmp_path / "lg.dat", f, T, names)
    f2, T2 = read_loop_gain(tmp_path / "lg.dat")
    np.testing.assert_array_equal(f2, f)
    np.testing.assert_allclose(T2, T, rtol=1e-8)
    ugf, pm, _ = loop_margin_file(tmp_path / "lg.dat")
    u = np.log(np.abs(T[1])) / (np.log(np.abs(T[1])) - np.log(np.abs(T[2])))
    assert ugf == pytest.approx(10 ** (6 + u), rel=1e-6)
    assert ugf == pytest.approx(np.sqrt(99) * 1e6, rel=0.05)       # the exact one, roughly
    ph = np.angle(T[1]) + u * (np.angle(T[2]) - np.angle(T[1]))
    assert pm == pytest.approx(180 + np.degrees(ph), abs=1e-5)


@pytest.mark.parametrize("name, message", [
    ("ac_mismatched.dat", "not a real/imaginary pair"),
    ("ac_three_columns.dat", "expected two columns"),
    ("tran_ok.dat", "expected 'frequency'"),
    ("tran_nonnumeric.dat", "expected 'frequency'"),
    ("missing.dat", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(MeasError, match=message):
        read_loop_gain(os.path.join(CASES, name))


def test_ngspice_loop_gain(tmp_path):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is needed for the check against ngspice itself"
    r = subprocess.run([exe, "-b", os.path.join(CASES, "rc_ac.sp")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    fp = 1 / (2 * np.pi * 1e3 * 100e-12)
    for name in ("lg_split.dat", "lg_complex.dat"):
        ugf, pm, _ = loop_margin_file(tmp_path / name)
        assert ugf == pytest.approx(fp * np.sqrt(99), rel=1e-3)
        assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.05)


# ---------------------------------------------------------------- stb_post.py

@pytest.fixture()
def three_files(tmp_path):
    f = sweep(1e2, 1e10, 50)
    write_lg(tmp_path / "lg_coil.dat", f, two_pole(f, 1000, 1e3, 1e6))
    write_lg(tmp_path / "lg_open.dat", f, two_pole(f, 100, 1e4, 3e5))
    write_lg(tmp_path / "lg_short.dat", f, 10 / (1 + 1j * f / 1e6), names=("lg", "lg"))
    return tmp_path


def test_post_pairs(three_files):
    rc, figs, err = run_post("lg_coil.dat:pm", "lg_open.dat:pm_open", "lg_short.dat:pm_short",
                             env_dir=three_files)
    assert rc == 0, err
    assert list(figs) == ["pm_deg", "ugf_mhz", "pm_open_deg", "pm_short_deg"]
    fu, pmu = two_pole_exact(1000, 1e3, 1e6)
    assert figs["pm_deg"] == pytest.approx(pmu, abs=0.1)
    assert figs["ugf_mhz"] == pytest.approx(fu / 1e6, rel=2e-3)
    assert figs["pm_open_deg"] == pytest.approx(two_pole_exact(100, 1e4, 3e5)[1], abs=0.1)
    assert figs["pm_short_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))),
                                                 abs=0.1)


def test_post_ugf_each(three_files):
    rc, figs, _ = run_post("--ugf-each", "lg_open.dat:pm_open", "lg_short.dat:pm_short",
                           env_dir=three_files)
    assert rc == 0
    assert figs["ugf_mhz"] == figs["pm_open_ugf_mhz"]
    assert figs["pm_short_ugf_mhz"] == pytest.approx(np.sqrt(99), rel=2e-3)


def test_post_without_signoff_dir_reads_paths_as_given(three_files):
    rc, figs, _ = run_post(f"{three_files / 'lg_coil.dat'}:pm")
    assert rc == 0 and set(figs) == {"pm_deg", "ugf_mhz"}


def test_post_failing_pair_prints_nothing_for_it_and_exits_1(three_files):
    f = sweep(1e2, 1e6, 20)
    write_lg(three_files / "lg_flat.dat", f, 1e4 / (1 + 1j * f / 1e3) + 0 * f)
    rc, figs, err = run_post("lg_coil.dat:pm", "lg_flat.dat:pm_flat", "nofile.dat:pm_no",
                             env_dir=three_files)
    assert rc == 1
    assert set(figs) == {"pm_deg", "ugf_mhz"}
    assert "stays above 1" in err and "no such file" in err


@pytest.mark.parametrize("args", [[], ["lg_coil.dat"], ["lg_coil.dat:"], ["--x", "a:b"],
                                  ["lg_coil.dat:pm", "lg_open.dat:pm"]])
def test_post_bad_arguments(three_files, args):
    rc, figs, err = run_post(*args, env_dir=three_files)
    assert rc == 2 and figs == {} and "Usage" in err
