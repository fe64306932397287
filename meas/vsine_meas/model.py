"""The behavioural model's parameters from block simulations, and frequency from a record.

Definitions:
    X law        a CCCII's X current against V(y) - V(x) from a DC sweep, its value at 0
                 taken off. RX is the inverse slope at 0 (a straight line through the points
                 within +-SLOPE_V); rxr = RX / (U_T / (2 IB)). The shape a fits
                 Ix = (2 IB / a) sinh(a v / (rxr U_T)) at v = 2 rxr U_T (the mean of both signs):
                 a = 1 is the weak-inversion law, a -> 0 a straight line.
    inner pole   tin, the time constant of a first-order lag on a section's X current (zp and
                 zn alike), such that the model's two sections and its zp3 give the phase that
                 the loop deck measures for sections 2, 3 and zp3 at the loop's 360-degree
                 frequency.
    gain pole    tg, the lag on the gain stage's X current, such that the model's h1 = v1/v4
                 (the gain stage into section 1 with its loss) has the measured phase there.
    steering     nst, the scale of the logistic law IB4 = i4t (kfl + kst / (1 + e^(v / nst)))
                 through its floor, its top and its preset: the steered share at v = -vpre is
                 (IB4_pre - IB4_floor) / (IB4_top - IB4_floor). The pair's source resistors
                 flatten the law, so a chord through the preset stands in for n U_T.
    frequency    of a record: rising crossings of x about its mean over the part after t0,
                 (number of cycles) / (span between the first and the last crossing); the
                 record must be steady there, so that no frequency is given for a start-up
                 still under way or for bursts: a straight line fitted to the periods against
                 time moves by at most DRIFT_PCT of the mean period over the span (no trend),
                 and no period is more than JUMP_PCT off the mean (no missing or extra cycle).
                 A steady modulation of the period (a ringing amplitude loop) is averaged.
"""

import math

import numpy as np

from .osc import rising_crossings
from .wave import MeasError

SLOPE_V = 4e-3
K_OVER_Q = 8.617333e-5


def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


def fit_xlaw(v, ix, ib, ut):
    """(rx, rxr, a) of an X law; v ascending through 0, ix of either sign convention."""
    v = np.asarray(v, dtype=float)
    ix = np.asarray(ix, dtype=float)
    if v.shape != ix.shape or v.size < 5 or not np.all(np.diff(v) > 0):
        raise MeasError("X law: v must ascend and match ix")
    if not (v[0] < 0 < v[-1]) or not np.all(np.isfinite(ix)):
        raise MeasError("X law: v must span 0 and ix be finite")
    if not (ib > 0 and ut > 0):
        raise MeasError("X law: IB and U_T must be positive")
    i0 = float(np.interp(0.0, v, ix))
    x = ix - i0
    near = np.abs(v) <= SLOPE_V + 1e-12
    if np.count_nonzero(near) < 3:
        raise MeasError("X law: too few points near 0 for the slope")
    g = float(np.polyfit(v[near], x[near], 1)[0])
    if g == 0:
        raise MeasError("X law: no slope at 0")
    sign = 1.0 if g > 0 else -1.0
    x, g = sign * x, abs(g)
    rx = 1.0 / g
    rxr = rx * 2 * ib / ut
    vf = 2 * rxr * ut
    if vf > min(-v[0], v[-1]):
        raise MeasError(f"X law: the sweep ends inside +-{vf * 1e3:.3g} mV, the shape's point")
    im = 0.5 * (np.interp(vf, v, x) - np.interp(-vf, v, x))
    target = im / (2 * ib)          # sinh(2 a) / a
    lo, hi = 1e-4, 3.0
    if not (2.0 < target < math.sinh(2 * hi) / hi):
        raise MeasError(f"X law: Ix at the shape's point is {target:.4g} x 2 IB, outside "
                        "the family's range")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if math.sinh(2 * mid) / mid < target:
            lo = mid
        else:
            hi = mid
    return rx, rxr, 0.5 * (lo + hi)


def steering_scale(i_pre, i_floor, i_top, v_pre):
    """nst of the logistic steering law through the preset (v_pre under the pair's balance)."""
    vals = (i_pre, i_floor, i_top, v_pre)
    if not all(math.isfinite(x) for x in vals):
        raise MeasError("steering: a current or the preset is not a number")
    if not (i_top > i_floor and v_pre > 0):
        raise MeasError("steering: the top must lie over the floor and the preset under the "
                        "pair's balance")
    share = (i_pre - i_floor) / (i_top - i_floor)
    if not 0.5 < share < 1.0:
        raise MeasError(f"steering: the preset's steered share {share:.4g} lies outside 0.5..1")
    return v_pre / math.log(share / (1.0 - share))


def _phase_deg(z):
    return math.degrees(math.atan2(z.imag, z.real))


def section_phase_deg(w, c, rx, gzp, gzn, tin):
    """Phase of two model sections and zp3 (v2/v1 twice, and i3/v3) at w."""
    lag = 1 / (1 + 1j * w * tin)
    hv = gzp * lag / (1j * w * c * rx + gzn * lag)
    return 2 * _phase_deg(hv) + _phase_deg(lag)


def gain_phase_deg(w, c, rx, gzn, tin, tg):
    """Unwrapped phase of the model's h1 = v1/v4 (inverting) at w, about -180 - 60 - ..."""
    lag = 1 / (1 + 1j * w * tin)
    y1 = 1j * w * c + gzn * lag / rx
    return -180.0 - math.degrees(math.atan(w * tg)) - _phase_deg(y1)


def _solve_lag(fn, want, w, what):
    """Time constant tau in [0, 20/w] with fn(tau) = want; fn falls with tau."""
    lo, hi = 0.0, 20.0 / w
    if fn(lo) < want:
        raise MeasError(f"{what}: the measured phase {want:.4g} deg lies above the model's "
                        f"with no lag ({fn(lo):.4g} deg)")
    if fn(hi) > want:
        raise MeasError(f"{what}: the measured phase {want:.4g} deg needs more than 20/w")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if fn(mid) > want:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def fit_inner_pole(f360, c, rx, gzp, gzn, psec_deg):
    """tin that gives the measured phase of sections 2, 3 and zp3 (psec2 + psec3 + pz3)."""
    w = 2 * math.pi * f360
    return _solve_lag(lambda t: section_phase_deg(w, c, rx, gzp, gzn, t), psec_deg, w,
                      "inner pole")


def fit_gain_pole(f360, c, rx, gzn, tin, pgain_deg):
    """tg that gives the measured phase of h1 (in -360..0 degrees)."""
    w = 2 * math.pi * f360
    return _solve_lag(lambda t: gain_phase_deg(w, c, rx, gzn, tin, t), pgain_deg, w,
                      "gain pole")


DRIFT_PCT = 0.5
JUMP_PCT = 10.0


def frequency(t, x, t0, min_cycles=5, drift_pct=DRIFT_PCT, jump_pct=JUMP_PCT):
    """Frequency of x over t >= t0 from its rising crossings about its mean there; a trend of
    the period over drift_pct, or a period jump_pct off the mean, is a MeasError."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 10:
        raise MeasError("frequency: columns of unequal length or too short")
    if not np.all(np.isfinite(x)):
        raise MeasError("frequency: the record holds a value that is not a number")
    sel = t >= t0
    if np.count_nonzero(sel) < 10:
        raise MeasError("frequency: too few samples after t0")
    ts, xs = t[sel], x[sel]
    level = float(np.mean(xs))
    c = rising_crossings(ts, xs, level)
    if c.size - 1 < min_cycles:
        raise MeasError(f"frequency: {max(c.size - 1, 0)} cycles after t0, "
                        f"{min_cycles} needed")
    per = np.diff(c)
    mid = 0.5 * (c[1:] + c[:-1])
    jump = 100.0 * float(np.max(np.abs(per - per.mean())) / per.mean())
    if jump > jump_pct:
        raise MeasError(f"frequency: a period {jump:.3g}% off the mean after t0 "
                        f"({jump_pct:g}% allowed): not a steady oscillation")
    slope = float(np.polyfit(mid, per, 1)[0])
    drift = 100.0 * abs(slope) * (c[-1] - c[0]) / per.mean()
    if drift > drift_pct:
        raise MeasError(f"frequency: the period drifts {drift:.3g}% over the span after t0 "
                        f"({drift_pct:g}% allowed): not a steady oscillation")
    return (c.size - 1) / (c[-1] - c[0])
