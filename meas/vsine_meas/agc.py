"""Loop gain of the amplitude loop by series injection in a transient run.

The agc_stb bench opens the route from the integrator output vint to the steering gate vg
and closes it with a voltage source of a few tones (integer multiples of a base frequency);
the oscillator runs throughout. At every tone f_k the loop gain is

    T(f_k) = -Vint(f_k) / Vg(f_k)

with V(f) the coefficient of the tone in a joint least-squares fit, over a window of whole
base periods, of an offset, a ramp and all the tones (the ramp takes the loop's slow
settling, which would otherwise leak into the lowest tone). Crossover and phase margin then come from loop_margin() (stb.py) on these
few points.

Sign: the loop holds two integrators (the envelope and the PI) and a zero, so the phase of
T at the lowest tone lies between -215 and -30 degrees; outside that the sign is swapped (or
the loop is not closed) and the record is refused.
"""

import numpy as np

from .stb import loop_margin
from .wave import MeasError, read_wave

SIGN_PHASE_DEG = (-215.0, -30.0)


def tone_coefficients(t, x, tones, t0, t1, points=None):
    """Complex coefficient (cos part - j sin part) of x(t) at each tone over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise MeasError("time and signal must be 1-D, equal length, 4 points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time must rise strictly")
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-9)):
        raise MeasError(f"window {t0:.4g}..{t1:.4g} s is not inside the record "
                        f"{t[0]:.4g}..{t[-1]:.4g} s")
    tones = np.asarray(tones, dtype=float)
    span = t1 - t0
    for f in tones:
        n = f * span
        if f <= 0 or abs(n - round(n)) > 1e-6 * max(1.0, n):
            raise MeasError(f"tone {f:.6g} Hz does not fit a whole number of periods "
                            f"in the {span:.6g} s window")
    if points is None:
        points = max(2048, int(64 * tones.max() * span))
    tu = np.linspace(t0, t1, points, endpoint=False)
    xu = np.interp(tu, t, x)
    # joint least squares of an offset, a ramp and every tone: a ramp removed on its own
    # would take part of the lowest tone with it (a sine over whole periods is not
    # orthogonal to a ramp)
    tt = tu - t0
    cols = [np.ones_like(tt), tt / span]
    for f in tones:
        cols += [np.cos(2 * np.pi * f * tt), np.sin(2 * np.pi * f * tt)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), xu, rcond=None)
    c = coef[2::2] - 1j * coef[3::2]
    return c


def agc_loop_gain(t, vint, vg, tones, t0, t1):
    """T at each tone: -Vint/Vg."""
    cv = tone_coefficients(t, vint, tones, t0, t1)
    cg = tone_coefficients(t, vg, tones, t0, t1)
    if np.any(np.abs(cg) == 0):
        raise MeasError("no injected tone at the steering gate")
    return -cv / cg


def agc_margin(t, vint, vg, tones, t0, t1):
    """(crossover in Hz, phase margin in degrees, T at the tones)."""
    tones = np.sort(np.asarray(tones, dtype=float))
    T = agc_loop_gain(t, vint, vg, tones, t0, t1)
    p0 = np.degrees(np.angle(T[0]))
    if p0 > 90:
        p0 -= 360
    if not (SIGN_PHASE_DEG[0] < p0 < SIGN_PHASE_DEG[1]):
        raise MeasError(f"phase of T at the lowest tone is {p0:.1f} deg (expected "
                        f"{SIGN_PHASE_DEG[0]:.0f} to {SIGN_PHASE_DEG[1]:.0f}): is the sign "
                        "swapped, or the loop open?")
    ugf, pm, _ = loop_margin(tones, T, sign_check=False)
    return ugf, pm, T


def agc_margin_file(path, tones, t0, t1):
    """agc_margin() of an agc_stb record (columns vint and vg)."""
    w = read_wave(path, required=("vint", "vg"), min_points=16, scale="time")
    try:
        return agc_margin(w.scale, w["vint"], w["vg"], tones, t0, t1)
    except MeasError as e:
        raise MeasError(f"{path}: {e}") from None
