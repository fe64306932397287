"""Tests of meas/vsine_meas/sequence.py and meas/sequence_post.py with known answers."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import postrun  # noqa: E402
from test_osc import grid, write_dat  # noqa: E402
from vsine_meas import sequence  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402

F0 = 2e6


def record(events, t_end, amps, taus, f=F0, busy=()):
    """Columns of a seq.dat: at each event (number, time) the coil envelope restarts from 0
    and rises to amps[k] with time constant taus[k]; the mark steps to the event's number.
    Inside each busy span (t0, t1) the oscillation stops and busy is 1."""
    t = grid(t_end, ppc=60, f=f)
    env = np.zeros_like(t)
    mark = np.zeros_like(t)
    bz = np.zeros_like(t)
    for k, (num, te) in enumerate(events):
        on = t >= te
        env = np.where(on, amps[k] * (1 - np.exp(-(t - te) / taus[k])), env)
        mark = np.where(on, float(num), mark)
    for t0, t1 in busy:
        inside = (t >= t0) & (t < t1)
        env = np.where(inside, 0.0, env)
        bz = np.where(inside, 1.0, bz)
    ph = 2 * np.pi * f * t
    return dict(time=t, i3=140e-9 * (env / 0.2) * np.sin(ph), vcoil=env * np.sin(ph + 0.7),
                iavdd=np.full_like(t, 0.8e-3), idvdd=np.full_like(t, 5e-6), mark=mark,
                busy=bz)


def measure(c):
    return sequence.measure_sequence(c["time"], c["i3"], c["vcoil"], c["iavdd"], c["idvdd"],
                                     c["mark"], c["busy"])


def t90_exp(tau):
    # entry into 90% of the final value of 1 - exp(-t/tau)
    return tau * np.log(10.0)


def test_segments_named_and_timed():
    c = record([(1, 1e-6), (2, 60e-6)], 120e-6, [0.2, 0.15], [3e-6, 6e-6])
    r = measure(c)
    assert [n for n, _ in r] == ["power", "short"]
    (_, a), (_, b) = r
    assert a.osc_ok == 1 and b.osc_ok == 1
    assert a.coil_mv == pytest.approx(200, rel=2e-3)
    assert b.coil_mv == pytest.approx(150, rel=2e-3)
    # t90 counts from each event; half a period of envelope curvature is allowed
    assert a.t90_us == pytest.approx(t90_exp(3e-6) * 1e6, abs=0.35)
    assert b.t90_us == pytest.approx(t90_exp(6e-6) * 1e6, abs=0.35)


def test_segment_ends_where_the_next_disturbance_starts():
    # a 20 us short before the second event: the first segment must stop at its start
    c = record([(1, 1e-6), (2, 80e-6)], 140e-6, [0.2, 0.2], [3e-6, 3e-6],
               busy=[(60e-6, 80e-6)])
    r = dict(measure(c))
    assert r["power"].osc_ok == 1 and r["short"].osc_ok == 1
    assert r["power"].window[1] <= 60e-6
    assert r["short"].t90_us == pytest.approx(t90_exp(3e-6) * 1e6, abs=0.35)
    # the segment's record stops at the rise of busy: no sample of the short in it
    assert r["power"].edges_i3[-1] <= 60e-6


def test_segment_that_never_settles_is_not_ok():
    # the second segment is too short for its envelope: drifting, so osc_ok 0 and no t90
    c = record([(1, 1e-6), (4, 60e-6)], 85e-6, [0.2, 0.2], [3e-6, 20e-6])
    r = dict(measure(c))
    assert r["power"].osc_ok == 1
    assert r["intg"].osc_ok == 0
    names = [n for n, _ in r["intg"].figures()]
    assert "t90_us" not in names and "f_mhz" not in names


@pytest.mark.parametrize("bad, match", [
    (lambda m: m + 1.0, "starts at"),
    (lambda m: np.where(m > 0.5, 7.0, 0.0), "known event"),
    (lambda m: np.zeros_like(m), "never steps"),
])
def test_bad_mark_fails(bad, match):
    c = record([(1, 1e-6), (2, 60e-6)], 120e-6, [0.2, 0.2], [3e-6, 3e-6])
    c["mark"] = bad(c["mark"])
    with pytest.raises(MeasError, match=match):
        measure(c)


def test_mark_stepping_back_fails():
    c = record([(2, 1e-6), (1, 60e-6)], 120e-6, [0.2, 0.2], [3e-6, 3e-6])
    with pytest.raises(MeasError, match="not a later known event"):
        measure(c)


def test_post_prints_prefixed_figures(tmp_path):
    c = record([(1, 1e-6), (3, 60e-6)], 120e-6, [0.2, 0.18], [3e-6, 3e-6])
    write_dat(tmp_path / "seq.dat", c)
    rc, figs, err = postrun.run_post("sequence_post.py", env_dir=tmp_path)
    assert rc == 0, err
    assert figs["power_osc_ok"] == 1 and figs["step_up_osc_ok"] == 1
    assert figs["step_up_coil_mv"] == pytest.approx(180, rel=2e-3)
    assert figs["power_t90_us"] == pytest.approx(t90_exp(3e-6) * 1e6, abs=0.35)
    assert not any(k.startswith("short_") for k in figs)


def test_post_missing_or_garbled_fails(tmp_path):
    rc, figs, err = postrun.run_post("sequence_post.py", env_dir=tmp_path)
    assert rc != 0 and not figs
    (tmp_path / "seq.dat").write_text(" time i3 vcoil\n 0 1 2\n 1 nan\n")
    rc, figs, err = postrun.run_post("sequence_post.py", env_dir=tmp_path)
    assert rc != 0 and not figs


@pytest.mark.parametrize("col", ["mark", "busy"])
def test_post_missing_mark_or_busy_column_fails(tmp_path, col):
    c = record([(1, 1e-6)], 40e-6, [0.2], [3e-6])
    del c[col]
    write_dat(tmp_path / "seq.dat", c)
    rc, figs, err = postrun.run_post("sequence_post.py", env_dir=tmp_path)
    assert rc != 0 and col in err


def test_mark_jump_through_a_level_is_one_event():
    # a ramp from 2 to 4 over 2 ns passes 3 for a sample: no step_up event
    c = record([(1, 1e-6), (2, 40e-6), (4, 80e-6)], 120e-6, [0.2, 0.2, 0.2], [3e-6] * 3)
    t = c["time"]
    i = np.searchsorted(t, 80e-6)
    t = np.insert(t, i, [80e-6 - 1.5e-9, 80e-6 - 0.5e-9])
    for k in c:
        if k != "time":
            c[k] = np.interp(t, c["time"], c[k])
    c["time"] = t
    c["mark"][i] = 3.0
    c["mark"][i + 1] = 3.4
    names = [n for n, _ in measure(c)]
    assert names == ["power", "short", "intg"]
