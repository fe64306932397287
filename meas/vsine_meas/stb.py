"""Unity-gain frequency and phase margin of a loop gain.

Convention: T = -returned/injected, so a negatively fed-back loop has T large, positive
and real at low frequency (or lagging up to 90 degrees for an integrating loop).

    UGF  the first frequency where |T| falls through 1: between the two points that
         bracket it, log|T| is interpolated linearly in log f
    PM   180 + phase(T) at the UGF; the phase is unwrapped from the lowest frequency
         and interpolated linearly in log f between the same two points (not wrapped:
         a phase past -360 at the UGF gives a PM under -180)

The same function serves a dense AC sweep and a few points (a loop gain measured by
transient injection at 4 to 8 modulation frequencies): only the two points around the
crossing are used.  With few points the unwrapping assumes the phase moves less than
180 degrees between neighbouring points.

A lowest-frequency phase outside (-150, +45] degrees means the sign of T is swapped
(or the loop feeds back positively) and is refused, as is an |T| that never falls
through 1 in the data.

Input files: ngspice `wrdata` (wr_singlescale, wr_vecnames) of an AC run, the scale
"frequency" and two columns: NAME_re NAME_im, real(NAME) imag(NAME), or a complex
vector written as such (two columns of one name, read as NAME_re NAME_im).
"""

import re

import numpy as np

from .wave import MeasError, read_wave

SIGN_PHASE_DEG = (-150.0, 45.0)


def read_loop_gain(path):
    """(frequency in Hz, complex T) from a wrdata file of an AC run."""
    w = read_wave(path, min_points=2, scale="frequency")
    cols = w.names[1:]
    if len(cols) != 2:
        raise MeasError(f"{path}: expected two columns (real, imaginary) after frequency, "
                        f"found: {' '.join(cols)}")
    a, b = cols
    ok = False
    m = re.fullmatch(r"(.+)_re", a)
    if m and b == m.group(1) + "_im":
        ok = True
    m = re.fullmatch(r"real\((.+)\)", a)
    if m and b == f"imag({m.group(1)})":
        ok = True
    if not ok:
        raise MeasError(f"{path}: columns '{a}' '{b}' are not a real/imaginary pair "
                        "(NAME_re NAME_im or real(NAME) imag(NAME))")
    f = w.scale
    if f[0] <= 0:
        raise MeasError(f"{path}: frequencies must be positive")
    return f, w[a] + 1j * w[b]


def loop_margin(f, T, sign_check=True):
    """(ugf_hz, pm_deg, n_crossings) of the loop gain T(f).

    n_crossings counts every downward pass of |T| through 1; the first is measured.
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or f.size < 2:
        raise MeasError("frequency and loop gain must be 1-D, equal length, 2 points or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("frequencies must be positive and rising")
    mag = np.abs(T)
    if np.any(mag == 0):
        raise MeasError("|T| is zero at some frequency")
    if sign_check:
        p0 = np.degrees(np.angle(T[0]))
        if not (SIGN_PHASE_DEG[0] < p0 <= SIGN_PHASE_DEG[1]):
            raise MeasError(
                f"phase of T at the lowest frequency is {p0:.1f} deg: T = -returned/injected "
                "must be near 0 (or lag up to 90) there; is the sign swapped?")
    lm = np.log(mag)
    down = np.nonzero((lm[:-1] >= 0) & (lm[1:] < 0))[0]
    if down.size == 0:
        if mag[0] < 1:
            raise MeasError(f"|T| = {mag[0]:.3g} at the lowest frequency {f[0]:.4g} Hz: "
                            "already under 1, no crossing in the data")
        raise MeasError(f"|T| stays above 1 up to {f[-1]:.4g} Hz: no crossing in the data")
    i = down[0]
    lf = np.log(f)
    u = (0.0 - lm[i]) / (lm[i + 1] - lm[i])
    ugf = float(np.exp(lf[i] + u * (lf[i + 1] - lf[i])))
    ph = np.unwrap(np.angle(T))
    # start the unwrapped phase at or under +90 degrees: a loop with two integrators can lag
    # past -180 at its lowest frequency, which np.angle returns as a lead near +180
    if ph[0] > np.pi / 2:
        ph -= 2 * np.pi
    phase = ph[i] + u * (ph[i + 1] - ph[i])
    pm = float(180.0 + np.degrees(phase))
    return ugf, pm, int(down.size)


def loop_margin_file(path, sign_check=True):
    """loop_margin() of a loop-gain file."""
    f, T = read_loop_gain(path)
    try:
        return loop_margin(f, T, sign_check)
    except MeasError as e:
        raise MeasError(f"{path}: {e}") from None
