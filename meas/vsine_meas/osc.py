"""Oscillator figures from the osc bench's transient (non-uniform time step).

Definitions (the datasheet's):
    cycle        the span between two successive rising zero crossings of a signal,
                 each found with a hysteresis band (a crossing counts only after the
                 signal has been below -h since the previous one, then goes above +h)
                 and placed by linear interpolation between the two samples around 0
    amplitude    of a cycle: half of its peak-to-peak value, each extreme refined by a
                 parabola through the extreme sample and its two neighbours (insensitive
                 to a DC offset); the envelope is this amplitude at each cycle's middle
    window       the last 32 full cycles of i3, crossing its mean over the record's second half
    f            32 cycles over the window's span
    THD          of i3 over exactly the window, resampled uniformly at 128 points a cycle
                 (4-point Lagrange cubic on the non-uniform samples), mean removed, DFT
                 bins of the fundamental and harmonics 2..10: 100*sqrt(sum H_k^2)/H_1.
                 Error the resampling adds (steps random within +-60%): a pure sine reads
                 about 1e-4 % at 50 samples a cycle (linear interpolation: about 1e-2 %),
                 6e-5 % at 60; 1% of third harmonic reads within 0.005 %-points at 30
                 samples a cycle (tests/test_osc.py holds these bounds)
    coil         the mean of the coil's per-cycle amplitudes over the coil cycles that lie
                 wholly inside the window (the coil's own crossings), in mV
    t90          from the OSC_EN edge (its rising 50% crossing) to the entry, for good, of
                 the coil envelope into 90..110% of the coil figure; interpolated between
                 the last cycle outside the band and the first of those that stay inside
                 (for an exponential rise with tau = 4 periods this reads about 2.5% of a
                 period late: the envelope is curved between the two cycle middles)
    idd          time mean of iavdd + idvdd over the window (trapezoidal)
    settled      coil amplitude: the mean of the window's last 8 cycles within 1% of the
                 mean of its first 8; every i3 period of the window within 1% of the mean
    osc_ok       1 if the coil figure is above 100 mV and settled
    amp_ratio    the smallest over the largest coil cycle amplitude in the window: near 1 for
                 a steady oscillation, small for bursts
    kick ratio   the largest |i3 - its window mean| from the OSC_EN edge over the next two
                 running periods, over the running amplitude of i3 (half its peak-to-peak in
                 the window): the release's first peak against the running swing
    ripple       the component at 2 f of a control node (the ib4 diode's gate) over the window,
                 as a peak; converted to a relative current ripple through a slope of n U_T
                 with n = 1.35 (weak inversion) at the run's temperature, which overstates
                 the ripple of a diode in moderate inversion

A run that is not steady (osc_ok 0) gives no frequency, THD, amplitude, start-up or supply
figure, so that no row is met by a burst or a drifting record; the drift, the period spread
and amp_ratio are still given.
"""

from dataclasses import dataclass, field

import numpy as np

from .wave import MeasError

WINDOW_CYCLES = 32
MIN_CYCLES = 40          # fewer full i3 cycles than this: no oscillation
MIN_COIL_V = 10e-3       # a coil amplitude under this: no oscillation
OK_COIL_V = 100e-3       # osc_ok needs more than this at the coil
SETTLE_PCT = 1.0         # amplitude drift and period spread allowed for "settled"
DRIFT_CYCLES = 8         # cycles averaged at each end of the window for the drift
HYST_FRAC = 0.1          # hysteresis: this fraction of the late peak of |x|
POINTS_PER_CYCLE = 128   # uniform resampling for the DFT
HARMONICS = 10
KICK_PERIODS = 2         # the release's first peak is looked for over this many periods
SLOPE_N = 1.35           # weak-inversion slope factor for the ripple's conversion
K_OVER_Q = 8.617333e-5    # V/K


def _as_arrays(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasError("time and signal must be 1-D arrays of equal length")
    if t.size < 3:
        raise MeasError(f"{t.size} points, at least 3 needed")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time does not rise strictly")
    return t, x


def default_hysteresis(t, x, level=0.0, frac=HYST_FRAC):
    """frac times the peak of |x - level| over the last quarter of the record."""
    t, x = _as_arrays(t, x)
    late = t >= t[0] + 0.75 * (t[-1] - t[0])
    return frac * float(np.max(np.abs(x[late] - level)))


def rising_crossings(t, x, level=0.0, hyst=None):
    """Interpolated times of the rising crossings of `level`, with hysteresis.

    A crossing counts when the signal, having been below level - hyst, rises above
    level + hyst; its time is that of the last upward pass through `level` before it,
    interpolated linearly.  hyst=None uses default_hysteresis().
    """
    t, x = _as_arrays(t, x)
    if hyst is None:
        hyst = default_hysteresis(t, x, level)
    if not hyst > 0:
        return np.empty(0)
    d = x - level
    state = np.where(d > hyst, 1, np.where(d < -hyst, -1, 0))
    idx = np.where(state != 0, np.arange(d.size), 0)
    np.maximum.accumulate(idx, out=idx)
    held = state[idx]                       # last state outside the band (0 before any)
    rise = np.nonzero((held[1:] == 1) & (held[:-1] == -1))[0] + 1  # first sample above +h
    ups = np.nonzero((d[:-1] <= 0) & (d[1:] > 0))[0]                # pass i -> i+1 through 0
    if rise.size == 0:
        return np.empty(0)
    k = np.searchsorted(ups, rise, side="left") - 1                # last pass with i < rise
    i = ups[k]
    frac = -d[i] / (d[i + 1] - d[i])
    return t[i] + frac * (t[i + 1] - t[i])


def _extreme(t, x, lo, hi, sign):
    """Largest of sign*x over samples lo..hi-1, refined by a parabola (returned as x)."""
    seg = sign * x[lo:hi]
    m = lo + int(np.argmax(seg))
    v = sign * x[m]
    if 0 < m < x.size - 1:
        tt = t[m - 1:m + 2] - t[m]
        yy = sign * x[m - 1:m + 2]
        # Parabola through three points: y = a*u^2 + b*u + c, u = t - t[m].
        d1 = (yy[1] - yy[0]) / (tt[1] - tt[0])
        d2 = (yy[2] - yy[1]) / (tt[2] - tt[1])
        a = (d2 - d1) / (tt[2] - tt[0])
        b = d1 - a * (tt[0] + tt[1])
        if a < 0:
            u = -b / (2 * a)
            if tt[0] <= u <= tt[2]:
                v = a * u * u + b * u + yy[1]
    return sign * v


def cycle_amplitudes(t, x, edges):
    """Half the peak-to-peak of x in each span edges[k]..edges[k+1]."""
    t, x = _as_arrays(t, x)
    edges = np.asarray(edges, dtype=float)
    out = np.empty(max(edges.size - 1, 0))
    lo_idx = np.searchsorted(t, edges[:-1], side="left")
    hi_idx = np.searchsorted(t, edges[1:], side="right")
    for k in range(out.size):
        lo, hi = lo_idx[k], hi_idx[k]
        if hi - lo < 2:
            raise MeasError(
                f"cycle at {edges[k]:.6g} s has {hi - lo} samples; too coarse a time step"
            )
        out[k] = 0.5 * (_extreme(t, x, lo, hi, 1.0) - _extreme(t, x, lo, hi, -1.0))
    return out


def envelope(t, x, level=0.0, hyst=None):
    """Per-cycle amplitude envelope: (cycle middles, amplitudes, crossing times)."""
    edges = rising_crossings(t, x, level, hyst)
    amp = cycle_amplitudes(t, x, edges) if edges.size > 1 else np.empty(0)
    mid = 0.5 * (edges[:-1] + edges[1:]) if edges.size > 1 else np.empty(0)
    return mid, amp, edges


def last_cycles(edges, n=WINDOW_CYCLES):
    """(t0, t1) spanning the last n full cycles given the crossing times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < n + 1:
        raise MeasError(f"{max(edges.size - 1, 0)} full cycles, {n} needed for the window")
    return float(edges[-n - 1]), float(edges[-1])


def resample(t, x, t0, t1, n, method="cubic"):
    """n uniform samples of x at t0 + k*(t1-t0)/n, k = 0..n-1 (t1 itself excluded).

    method "cubic": 4-point Lagrange through the samples around each point (error of
    order (w*dt)^4); "linear": straight lines between samples (error of order (w*dt)^2).
    """
    t, x = _as_arrays(t, x)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError(f"span {t0:.6g}..{t1:.6g} s is not inside the data")
    tq = t0 + (t1 - t0) * np.arange(n) / n
    if method == "linear":
        return tq, np.interp(tq, t, x)
    if method != "cubic":
        raise ValueError(f"unknown method {method!r}")
    if t.size < 4:
        raise MeasError("cubic resampling needs at least 4 points")
    i = np.searchsorted(t, tq, side="right") - 1
    i = np.clip(i - 1, 0, t.size - 4)           # first of the four points
    pts_t = np.stack([t[i + j] for j in range(4)])
    pts_x = np.stack([x[i + j] for j in range(4)])
    y = np.zeros_like(tq)
    for j in range(4):
        w = np.ones_like(tq)
        for m in range(4):
            if m != j:
                w *= (tq - pts_t[m]) / (pts_t[j] - pts_t[m])
        y += w * pts_x[j]
    return tq, y


def harmonics(t, x, t0, t1, ncycles, nharm=HARMONICS, points_per_cycle=POINTS_PER_CYCLE,
              method="cubic"):
    """Peak amplitudes H_1..H_nharm of x over exactly ncycles cycles in t0..t1."""
    n = ncycles * points_per_cycle
    if nharm * ncycles >= n // 2:
        raise ValueError("too few points per cycle for the harmonics asked")
    _, y = resample(t, x, t0, t1, n, method)
    y = y - y.mean()
    spec = np.fft.rfft(y)
    bins = ncycles * np.arange(1, nharm + 1)
    return 2.0 * np.abs(spec[bins]) / n


def thd_pct(t, x, t0, t1, ncycles, nharm=HARMONICS, points_per_cycle=POINTS_PER_CYCLE,
            method="cubic"):
    """100*sqrt(sum_{k=2..nharm} H_k^2)/H_1 over exactly ncycles cycles in t0..t1."""
    h = harmonics(t, x, t0, t1, ncycles, nharm, points_per_cycle, method)
    if not h[0] > 0:
        raise MeasError("no fundamental in the window")
    return 100.0 * float(np.sqrt(np.sum(h[1:] ** 2)) / h[0])


def time_mean(t, x, t0, t1):
    """Time-weighted (trapezoidal) mean of x over t0..t1, ends interpolated."""
    t, x = _as_arrays(t, x)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError(f"span {t0:.6g}..{t1:.6g} s is not inside the data")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inner], [np.interp(t1, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def enable_edge(t, ven, min_swing=0.5):
    """Time of the first rising crossing of the control's 50% level (min/max midpoint)."""
    t, ven = _as_arrays(t, ven)
    lo, hi = float(ven.min()), float(ven.max())
    if hi - lo < min_swing:
        raise MeasError(f"OSC_EN swings {hi - lo:.3g} V only: no enable edge")
    mid = 0.5 * (lo + hi)
    up = np.nonzero((ven[:-1] < mid) & (ven[1:] >= mid))[0]
    if up.size == 0:
        raise MeasError("OSC_EN never rises through its 50% level")
    i = up[0]
    return float(t[i] + (mid - ven[i]) * (t[i + 1] - t[i]) / (ven[i + 1] - ven[i]))


def _cycles_after(t_mid, amp, t_edge):
    """The envelope's cycles whose middle lies after t_edge; none is a MeasError."""
    t_mid = np.asarray(t_mid, dtype=float)
    amp = np.asarray(amp, dtype=float)
    keep = t_mid >= t_edge
    t_mid, amp = t_mid[keep], amp[keep]
    if t_mid.size == 0:
        raise MeasError("no coil cycle after the enable edge")
    return t_mid, amp


def settle_time(t_mid, amp, t_edge, final, band=(0.9, 1.1)):
    """Time from t_edge to the envelope's entry, for good, into band*final.

    Only cycles whose middle lies after t_edge count.  The entry is interpolated
    linearly between the last cycle outside the band and the next one.  Raises
    MeasError if the last cycle is outside the band (never settles).
    """
    t_mid, amp = _cycles_after(t_mid, amp, t_edge)
    lo, hi = band[0] * final, band[1] * final
    inside = (amp >= lo) & (amp <= hi)
    if not inside[-1]:
        raise MeasError(
            f"coil amplitude {amp[-1] * 1e3:.4g} mV at the last cycle is outside "
            f"{band[0] * 100:.0f}..{band[1] * 100:.0f}% of {final * 1e3:.4g} mV: never settles"
        )
    out = np.nonzero(~inside)[0]
    if out.size == 0:
        return float(t_mid[0] - t_edge)
    j = out[-1]
    lev = lo if amp[j] < lo else hi
    tx = t_mid[j] + (lev - amp[j]) * (t_mid[j + 1] - t_mid[j]) / (amp[j + 1] - amp[j])
    return float(tx - t_edge)


def reach_time(t_mid, amp, t_edge, final, frac=0.9):
    """Time from t_edge to the envelope's first reach of frac*final.

    Only cycles whose middle lies after t_edge count.  The reach is interpolated
    linearly between the last cycle under the level and the first at or over it.
    Raises MeasError if no cycle reaches the level.
    """
    t_mid, amp = _cycles_after(t_mid, amp, t_edge)
    lev = frac * final
    over = np.nonzero(amp >= lev)[0]
    if over.size == 0:
        raise MeasError(f"the coil amplitude never reaches {frac * 100:.0f}% of "
                        f"{final * 1e3:.4g} mV")
    j = over[0]
    if j == 0:
        return float(t_mid[0] - t_edge)
    tx = t_mid[j - 1] + (lev - amp[j - 1]) * (t_mid[j] - t_mid[j - 1]) / (amp[j] - amp[j - 1])
    return float(tx - t_edge)


@dataclass
class OscResult:
    """Figures of one osc run.  oscillating=False leaves every figure None but osc_ok."""

    oscillating: bool
    reason: str = ""
    osc_ok: int = 0
    n_cycles: int = 0
    f_mhz: float = None
    thd_pct: float = None
    coil_mv: float = None
    amp_drift_pct: float = None
    period_dev_pct: float = None
    idd_ma: float = None
    t90_us: float = None
    t90_reason: str = ""
    reach90_us: float = None
    amp_ratio: float = None
    kick_ratio: float = None
    ripple_mv: float = None
    ripple_pct: float = None
    window: tuple = None
    edges_i3: np.ndarray = field(default=None, repr=False)
    coil_mid: np.ndarray = field(default=None, repr=False)
    coil_amp: np.ndarray = field(default=None, repr=False)

    def figures(self):
        """(name, value) pairs to print, in the datasheet's order."""
        if not self.oscillating:
            return [("osc_ok", 0)]
        out = []
        if self.osc_ok:
            out += [("f_mhz", self.f_mhz), ("thd_pct", self.thd_pct), ("coil_mv", self.coil_mv)]
            if self.t90_us is not None:
                out.append(("t90_us", self.t90_us))
            if self.reach90_us is not None:
                out.append(("reach90_us", self.reach90_us))
            out.append(("idd_ma", self.idd_ma))
            if self.kick_ratio is not None:
                out.append(("i3_kick_ratio", self.kick_ratio))
            if self.ripple_pct is not None:
                out += [("ib4_ripple_mv", self.ripple_mv), ("ib4_ripple_pct", self.ripple_pct)]
        out += [("amp_drift_pct", self.amp_drift_pct), ("period_dev_pct", self.period_dev_pct),
                ("amp_ratio", self.amp_ratio), ("n_cycles", self.n_cycles),
                ("osc_ok", self.osc_ok)]
        return out


def kick_ratio(t, i3, t_edge, t0, t1, ncycles=WINDOW_CYCLES, periods=KICK_PERIODS):
    """Largest |i3 - window mean| over `periods` running periods from t_edge, over the
    running amplitude (half the peak-to-peak of i3 in t0..t1)."""
    t, i3 = _as_arrays(t, i3)
    inwin = (t >= t0) & (t <= t1)
    mean = time_mean(t, i3, t0, t1)
    run = 0.5 * float(i3[inwin].max() - i3[inwin].min())
    if not run > 0:
        raise MeasError("no running swing of i3 in the window")
    span = (t >= t_edge) & (t <= t_edge + periods * (t1 - t0) / ncycles)
    if np.count_nonzero(span) < 2:
        raise MeasError("too few samples after the enable edge for the kick")
    return float(np.max(np.abs(i3[span] - mean))) / run


def ripple_2f(t, x, t0, t1, ncycles=WINDOW_CYCLES):
    """Peak of the component of x at twice the oscillation frequency over t0..t1."""
    h = harmonics(t, x, t0, t1, ncycles, nharm=2)
    return float(h[1])


def measure_osc(t, i3, vcoil, iavdd, idvdd, ven, vib4=None, temp_c=27.0):
    """All osc figures from the bench's columns (SI units); vib4 is optional."""
    t, i3 = _as_arrays(t, i3)
    cols = (vcoil, iavdd, idvdd, ven) + (() if vib4 is None else (vib4,))
    arrs = [np.asarray(a, dtype=float) for a in cols]
    if any(a.shape != t.shape for a in arrs):
        raise MeasError("columns of unequal length")
    vcoil, iavdd, idvdd, ven = arrs[:4]

    # Cross i3 at its mean over the record's second half, since a section's DC offset can
    # shift the whole swing off zero.
    i3_level = time_mean(t, i3, t[0] + 0.5 * (t[-1] - t[0]), t[-1])
    edges = rising_crossings(t, i3, i3_level)
    ncyc = max(edges.size - 1, 0)
    if ncyc < MIN_CYCLES:
        return OscResult(False, f"i3 has {ncyc} full cycles, {MIN_CYCLES} needed",
                         n_cycles=ncyc)
    t0, t1 = last_cycles(edges, WINDOW_CYCLES)
    inwin = (t >= t0) & (t <= t1)
    coil_pp = 0.5 * float(vcoil[inwin].max() - vcoil[inwin].min())
    if coil_pp < MIN_COIL_V:
        return OscResult(False, f"coil amplitude {coil_pp * 1e3:.3g} mV in the window, "
                         f"under {MIN_COIL_V * 1e3:.0f} mV", n_cycles=ncyc)

    cmid, camp, cedges = envelope(t, vcoil)
    per = 1e-3 * (t1 - t0) / WINDOW_CYCLES
    sel = (cedges[:-1] >= t0 - per) & (cedges[1:] <= t1 + per)
    wamp = camp[sel]
    if wamp.size < 2 * DRIFT_CYCLES:
        return OscResult(False, f"coil has {wamp.size} cycles in the window, "
                         f"{2 * DRIFT_CYCLES} needed", n_cycles=ncyc)

    r = OscResult(True, n_cycles=ncyc, window=(t0, t1), edges_i3=edges,
                  coil_mid=cmid, coil_amp=camp)
    r.f_mhz = WINDOW_CYCLES / (t1 - t0) / 1e6
    r.thd_pct = thd_pct(t, i3, t0, t1, WINDOW_CYCLES)
    final = float(wamp.mean())
    r.coil_mv = final * 1e3
    r.amp_drift_pct = 100.0 * (wamp[-DRIFT_CYCLES:].mean() - wamp[:DRIFT_CYCLES].mean()) / final
    r.amp_ratio = float(wamp.min() / wamp.max())
    periods = np.diff(edges[-WINDOW_CYCLES - 1:])
    r.period_dev_pct = 100.0 * float(np.max(np.abs(periods - periods.mean())) / periods.mean())
    idd = time_mean(t, iavdd + idvdd, t0, t1)
    if not idd > 0:
        raise MeasError(f"supply current {idd:.4g} A is not positive: iavdd and idvdd are "
                        "the currents drawn from the supplies")
    r.idd_ma = idd * 1e3
    settled = abs(r.amp_drift_pct) <= SETTLE_PCT and r.period_dev_pct <= SETTLE_PCT
    r.osc_ok = int(final > OK_COIL_V and settled)
    t_edge = enable_edge(t, ven)
    try:
        r.t90_us = settle_time(cmid, camp, t_edge, final) * 1e6
    except MeasError as e:
        r.t90_reason = str(e)
    r.reach90_us = reach_time(cmid, camp, t_edge, final) * 1e6
    r.kick_ratio = kick_ratio(t, i3, t_edge, t0, t1)
    if vib4 is not None:
        ripple = ripple_2f(t, arrs[4], t0, t1)
        r.ripple_mv = ripple * 1e3
        r.ripple_pct = 100.0 * ripple / (SLOPE_N * K_OVER_Q * (temp_c + 273.15))
    return r


def measure_osc_file(path, temp_c=27.0):
    """measure_osc() on an osc.dat written by the bench."""
    from .wave import read_wave

    w = read_wave(path, required=("i3", "vcoil", "iavdd", "idvdd", "ven"),
                  min_points=10, scale="time")
    vib4 = w["vib4"] if "vib4" in w.names else None
    return measure_osc(w.scale, w["i3"], w["vcoil"], w["iavdd"], w["idvdd"], w["ven"], vib4, temp_c)
