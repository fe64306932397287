"""Loop gain of the amplitude loop by series injection in a transient run.

The agc_stb bench opens the route from the integrator output vint to the steering gate vg
and closes it with a voltage source of a few tones, so vg - vint is the injection itself;
the oscillator runs throughout. At every tone f_k the loop gain is

    T(f_k) = -Vint(f_k) / Vg(f_k)

with V(f) the coefficient of the tone in a joint least-squares fit, over a window of whole
periods of every tone, of an offset, a ramp and every multiple of the window's fundamental up
to twice the highest tone. The ramp takes the loop's slow settling, which would otherwise
leak into the lowest tone. The loop is not linear enough to leave the multiples between the
tones empty (second-order products of 0.5 mV on vint from tones of 2 mV at tt code 15), and,
left out of the fit, they leak into the tones through the ramp, since a sine over whole
periods is not orthogonal to a ramp. Before the fit, vint and vg each pass three moving
averages of 1 us, which take out the detector's ripple at f0 and 2 f0 (0.79 MHz and up; 3.6
mV at tt code 0) that would leak into the window; vint and vg are smoothed alike, so the
smoothing's gain and delay fall out of T. The window needs 3 us of record before it.

The tones must be free of second-order products: no tone may lie at twice another, or at the
sum or difference of two others (odd multiples of a base frequency are). Every tone must
be found in the injection vg - vint at no less than a fifth of the strongest, and the listed
tones must explain the injection over the window to within 2% rms; otherwise the tones of
the post command are not those of the deck, or the injection was still ramping in.

Crossover and margin: log|T| and the phase (unwrapped from the lowest tone, which starts at
or under +90 degrees) are each interpolated in log f by the cubic through four neighbouring
tones: the two that bracket the first downward pass of |T| through 1, and one on each side
(the four lowest or highest at the ends of the set). The crossover is the root of the
log|T| cubic between the bracketing tones, and the margin is 180 degrees plus the phase
cubic there. On loops of two integrators, a zero and one or two poles above the crossover
(margins 35 to 55 degrees, tones at the odd multiples of 25 kHz), this reads within 1.5
degrees of the exact margin for a crossover between 25 and 75 kHz and within 0.2 degrees
above, where linear interpolation read up to 5.4 degrees low. The price is noise: a random
phase error at each tone reaches the margin up to 2.4 times (rms) for a crossover between 25
and 75 kHz and up to 1.2 times above. Four tones at least are needed.

Sign: the loop holds two integrators (the envelope and the PI) and a zero, so the phase of
T at the lowest tone lies between -215 and -30 degrees; outside that the sign is swapped (or
the loop is not closed) and the record is refused, as is a loop gain that does not fall
through 1 between the tones.
"""

import numpy as np

from .wave import MeasError, read_wave

SIGN_PHASE_DEG = (-215.0, -30.0)
INJECTION_RESIDUAL = 0.02
WEAKEST_TONE = 0.2
STENCIL = 4
SMOOTH = 1e-6
SMOOTH_PASSES = 3


def check_tone_set(tones):
    """Refuse a tone at twice another, or at the sum or difference of two others."""
    tones = np.asarray(tones, dtype=float)
    scale = tones.max()
    for i, a in enumerate(tones):
        for b in tones[i:]:
            for product in (a + b, abs(a - b)):
                hit = np.abs(tones - product) <= 1e-6 * scale
                if np.any(hit):
                    kind = "twice" if a == b and product == a + b else "a sum or difference of"
                    raise MeasError(f"tone {tones[hit][0]:.6g} Hz is {kind} "
                                    f"{a:.6g} and {b:.6g} Hz: second-order products would "
                                    "land on it (use odd multiples of a base frequency)")


def tone_fit(t, x, tones, t0, t1, every_multiple=False, smooth=0.0):
    """(complex coefficient at each tone, rms of the fit's residual) of x(t) over [t0, t1].

    The coefficient is the cos part - j the sin part. every_multiple fits every multiple of
    1/(t1 - t0) up to twice the highest tone besides the tones; smooth > 0 passes x through
    three moving averages of that length first (a delay of 1.5 smooth and a gain that fall
    out of a ratio of two signals treated alike).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise MeasError("time and signal must be 1-D, equal length, 4 points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(x)):
        raise MeasError("time or signal holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time must rise strictly")
    history = SMOOTH_PASSES * smooth
    if not (t[0] <= t0 - history and t0 < t1 <= t[-1] * (1 + 1e-9)):
        raise MeasError(f"window {t0:.4g}..{t1:.4g} s is not inside the record "
                        f"{t[0]:.4g}..{t[-1]:.4g} s" +
                        (f" (the smoothing needs {history:.3g} s before it)" if history else ""))
    tones = np.asarray(tones, dtype=float)
    span = t1 - t0
    for f in tones:
        n = f * span
        if f <= 0 or abs(n - round(n)) > 1e-6 * max(1.0, n):
            raise MeasError(f"tone {f:.6g} Hz does not fit a whole number of periods "
                            f"in the {span:.6g} s window")

    # resample uniformly and smooth: the moving averages end at each sample, so the window
    # needs their length of record before it
    if smooth > 0:
        step = smooth / 50
        box = 50
    else:
        step = span / max(2048, int(64 * tones.max() * span))
        box = 0
    count = int(round((t1 - t0 + history) / step))
    tu = t1 - step * np.arange(count, -1, -1)
    xu = np.interp(tu, t, x)
    for _ in range(SMOOTH_PASSES if box else 0):
        c = np.cumsum(np.concatenate([[0.0], xu]))
        xu = (c[box:] - c[:-box]) / box
        tu = tu[box - 1:]
    keep = tu >= t0 - 1e-3 * step
    tu = tu[keep][:-1]
    xu = xu[keep][:-1]

    # fit offset, ramp and every tone jointly: a ramp removed on its own would take part of
    # the lowest tone with it (a sine over whole periods is not orthogonal to a ramp)
    if every_multiple:
        harmonics = np.arange(1, int(round(2 * tones.max() * span)) + 1)
    else:
        harmonics = np.round(tones * span)
    tt = tu - t0
    cols = [np.ones_like(tt), tt / span]
    for k in harmonics:
        cols += [np.cos(2 * np.pi * k * tt / span), np.sin(2 * np.pi * k * tt / span)]
    basis = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(basis, xu, rcond=None)
    residual = float(np.sqrt(np.mean((xu - basis @ coef) ** 2)))
    c = coef[2::2] - 1j * coef[3::2]
    at = np.searchsorted(harmonics, np.round(tones * span))
    return c[at], residual


def tone_coefficients(t, x, tones, t0, t1, every_multiple=False, smooth=0.0):
    """Complex coefficient (cos part - j sin part) of x(t) at each tone over [t0, t1]."""
    return tone_fit(t, x, tones, t0, t1, every_multiple, smooth)[0]


def check_injection(t, vint, vg, tones, t0, t1):
    """Refuse an injection vg - vint that the listed tones do not make up."""
    vinj = np.asarray(vg, dtype=float) - np.asarray(vint, dtype=float)
    c, residual = tone_fit(t, vinj, tones, t0, t1)
    amp = np.abs(c)
    total = float(np.sqrt(np.sum(amp**2) / 2))
    if total == 0:
        raise MeasError("no injection between vint and vg in the window")
    weak = np.nonzero(amp < WEAKEST_TONE * amp.max())[0]
    if weak.size:
        raise MeasError(f"tone {tones[weak[0]]:.6g} Hz is not in the injection "
                        f"({amp[weak[0]] * 1e3:.3g} mV against {amp.max() * 1e3:.3g} mV)")
    if residual > INJECTION_RESIDUAL * total:
        raise MeasError(f"the listed tones leave {residual / total:.1%} rms of the injection "
                        "unexplained: a tone of the deck is missing from the list, or the "
                        "injection was not steady over the window")
    return c


def agc_loop_gain(t, vint, vg, tones, t0, t1):
    """T at each tone: -Vint/Vg."""
    cv = tone_coefficients(t, vint, tones, t0, t1, every_multiple=True, smooth=SMOOTH)
    cg = tone_coefficients(t, vg, tones, t0, t1, every_multiple=True, smooth=SMOOTH)
    if np.any(np.abs(cg) == 0):
        raise MeasError("no injected tone at the steering gate")
    return -cv / cg


def cubic_crossing(f, T):
    """(crossover in Hz, phase margin in degrees) of T at a few rising frequencies."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.size < STENCIL:
        raise MeasError(f"{f.size} tones: the interpolation needs {STENCIL} at least")
    lf = np.log(f)
    lm = np.log(np.abs(T))
    phase = np.unwrap(np.angle(T))

    # start the unwrapped phase at or under +90 degrees: a loop with two integrators can lag
    # past -180 at its lowest tone, which np.angle returns as a lead near +180
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi

    down = np.nonzero((lm[:-1] >= 0) & (lm[1:] < 0))[0]
    if down.size == 0:
        if lm[0] < 0:
            raise MeasError(f"|T| = {np.exp(lm[0]):.3g} at the lowest tone {f[0]:.4g} Hz: "
                            "already under 1, no crossing between the tones")
        raise MeasError(f"|T| stays above 1 up to {f[-1]:.4g} Hz: no crossing between the tones")
    i = int(down[0])

    # fit cubics in log f through the bracketing tones and one neighbour on each side
    lo = min(max(i - 1, 0), f.size - STENCIL)
    near = slice(lo, lo + STENCIL)
    x = lf[near] - lf[i]
    cm = np.polyfit(x, lm[near], STENCIL - 1)
    cp = np.polyfit(x, phase[near], STENCIL - 1)

    # take the root of the log|T| cubic in the bracketing interval by bisection
    a, b = 0.0, lf[i + 1] - lf[i]
    for _ in range(60):
        mid = 0.5 * (a + b)
        if np.polyval(cm, mid) >= 0:
            a = mid
        else:
            b = mid
    xc = 0.5 * (a + b)
    fc = float(np.exp(lf[i] + xc))
    pm = float(180.0 + np.degrees(np.polyval(cp, xc)))
    return fc, pm


def measure_agc(t, vint, vg, tones, t0, t1):
    """(crossover in Hz, phase margin in degrees, T and the injection at the tones)."""
    tones = np.sort(np.asarray(tones, dtype=float))
    if np.any(np.diff(tones) <= 0):
        raise MeasError("a tone is listed twice")
    check_tone_set(tones)
    injection = check_injection(t, vint, vg, tones, t0, t1)
    T = agc_loop_gain(t, vint, vg, tones, t0, t1)
    p0 = np.degrees(np.angle(T[0]))
    if p0 > 90:
        p0 -= 360
    if not (SIGN_PHASE_DEG[0] < p0 < SIGN_PHASE_DEG[1]):
        raise MeasError(f"phase of T at the lowest tone is {p0:.1f} deg (expected "
                        f"{SIGN_PHASE_DEG[0]:.0f} to {SIGN_PHASE_DEG[1]:.0f}): is the sign "
                        "swapped, or the loop open?")
    fc, pm = cubic_crossing(tones, T)
    return fc, pm, T, injection


def agc_margin(t, vint, vg, tones, t0, t1):
    """(crossover in Hz, phase margin in degrees, T at the tones)."""
    return measure_agc(t, vint, vg, tones, t0, t1)[:3]


def agc_margin_file(path, tones, t0, t1):
    """measure_agc() of an agc_stb record (columns vint and vg)."""
    w = read_wave(path, required=("vint", "vg"), min_points=16, scale="time")
    try:
        return measure_agc(w.scale, w["vint"], w["vg"], tones, t0, t1)
    except MeasError as e:
        raise MeasError(f"{path}: {e}") from None
