#!/usr/bin/env python3
"""Phase margin of the amplitude loop from the agc_stb bench's agc.dat.

Usage:  python3 meas/agc_post.py --tones F1,F2,... --window T0,T1 [PATH]

PATH is agc.dat or the run folder holding it; without PATH the file is $SIGNOFF_DIR/agc.dat.
The bench writes (set wr_singlescale, set wr_vecnames)

    wrdata agc.dat vint vg

with vint the integrator output and vg the steering gate, the injection source between
them. --tones are the injected frequencies in Hz (no tone at twice another or at the sum or
difference of two others), --window the Fourier window in seconds (whole periods of every
tone). Prints

    pm_deg   phase margin at the crossover (deg)
    fc_khz   crossover frequency (kHz)

and on stderr the injected amplitude, |T| and its phase at every tone. A missing or garbled
file, a tone that does not fit the window, a tone set with second-order products on a tone,
tones that do not make up the injection vg - vint, a swapped sign or a loop gain that never
crosses 1 between the tones prints nothing on stdout and exits 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vsine_meas.agc import agc_margin_file  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402


def numbers(text, what):
    try:
        vals = [float(v) for v in text.split(",") if v.strip()]
    except ValueError:
        raise MeasError(f"{what}: {text!r} is not a comma-separated list of numbers") from None
    if not vals:
        raise MeasError(f"{what}: empty")
    return vals


def parse(argv):
    tones = window = path = None
    args = list(argv)
    while args:
        a = args.pop(0)
        if a in ("--tones", "--window"):
            if not args:
                raise MeasError(f"{a} needs a value")
            v = args.pop(0)
            if a == "--tones":
                tones = numbers(v, "--tones")
            else:
                window = numbers(v, "--window")
        elif a.startswith("-"):
            raise MeasError(f"unknown option {a}")
        elif path is None:
            path = a
        else:
            raise MeasError("more than one PATH")
    if tones is None or window is None:
        raise MeasError("--tones and --window are required")
    if len(window) != 2:
        raise MeasError("--window takes two times, T0,T1")
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasError("no input: give PATH or set SIGNOFF_DIR")
        path = os.environ["SIGNOFF_DIR"]
    if os.path.isdir(path):
        path = os.path.join(path, "agc.dat")
    return path, tones, window


def main(argv):
    try:
        path, tones, (t0, t1) = parse(argv)
        fc, pm, T, injection = agc_margin_file(path, tones, t0, t1)
    except MeasError as e:
        print(f"agc_post: {e}", file=sys.stderr)
        return 1
    for f, g, v in zip(sorted(tones), T, injection):
        print(f"agc_post: {f / 1e3:8.3f} kHz  injected {abs(v) * 1e3:6.3f} mV  |T| {abs(g):8.4g}  "
              f"phase {np.degrees(np.angle(g)):7.1f} deg", file=sys.stderr)
    print(f"pm_deg = {pm:.6g}")
    print(f"fc_khz = {fc / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
