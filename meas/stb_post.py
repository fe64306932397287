#!/usr/bin/env python3
"""Phase margin and unity-gain frequency of loop-gain files.

Usage:  python3 meas/stb_post.py [--ugf-each] FILE:PREFIX [FILE:PREFIX ...]

Each FILE is an ngspice wrdata file of an AC run (set wr_singlescale, set wr_vecnames)
with the scale "frequency" and the loop gain T = -returned/injected as two columns
(lg_re lg_im, real(lg) imag(lg), or the complex vector itself).  A relative FILE is
read from $SIGNOFF_DIR (the run folder), or from the current folder if it is unset.

Prints, for every pair,  PREFIX_deg = <phase margin in degrees>
and, for the first pair, ugf_mhz = <unity-gain frequency in MHz>;
with --ugf-each also PREFIX_ugf_mhz = <MHz> for every pair.

    python3 meas/stb_post.py lg_coil.dat:pm lg_open.dat:pm_open lg_short.dat:pm_short

prints pm_deg, ugf_mhz, pm_open_deg, pm_short_deg.  A file that is missing or garbled,
a loop gain whose |T| never falls through 1, or a swapped sign (phase of T at the lowest
frequency outside -150..+45 deg) prints nothing for that pair, a message on stderr, and
the script exits 1 after the other pairs.  A second downward pass of |T| through 1 is
reported on stderr (the first is measured).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vsine_meas.stb import loop_margin_file  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402


def parse(args):
    each = False
    pairs = []
    for a in args:
        if a == "--ugf-each":
            each = True
            continue
        if a.startswith("-"):
            raise MeasError(f"unknown option {a}")
        file, sep, prefix = a.rpartition(":")
        if not sep or not file or not prefix:
            raise MeasError(f"argument {a!r} is not FILE:PREFIX")
        pairs.append((file, prefix))
    if not pairs:
        raise MeasError("no FILE:PREFIX given")
    prefixes = [p for _, p in pairs]
    if len(set(prefixes)) != len(prefixes):
        raise MeasError("a PREFIX is given twice")
    return each, pairs


def main(argv):
    try:
        each, pairs = parse(argv[1:])
    except MeasError as e:
        print(f"stb_post: {e}\n{__doc__}", file=sys.stderr)
        return 2
    base = os.environ.get("SIGNOFF_DIR") or "."
    status = 0
    for k, (file, prefix) in enumerate(pairs):
        path = file if os.path.isabs(file) else os.path.join(base, file)
        try:
            ugf, pm, n = loop_margin_file(path)
        except MeasError as e:
            print(f"stb_post: {e}", file=sys.stderr)
            status = 1
            continue
        if n > 1:
            print(f"stb_post: {path}: |T| falls through 1 {n} times; the first is measured",
                  file=sys.stderr)
        print(f"{prefix}_deg = {pm:.6g}")
        if k == 0:
            print(f"ugf_mhz = {ugf / 1e6:.6g}")
        if each:
            print(f"{prefix}_ugf_mhz = {ugf / 1e6:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
