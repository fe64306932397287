#!/usr/bin/env python3
"""Figures of the sequence bench from its seq.dat, one set for each event.

Usage:  python3 meas/sequence_post.py [PATH]

PATH is seq.dat or the run folder holding it; without PATH the file is $SIGNOFF_DIR/seq.dat.
The bench writes the columns of the osc bench (i3, vcoil, iavdd, idvdd, vib4) with `mark` in
place of ven (each event's number from its edge on) and `busy` (high while a bench switch acts;
vsine_meas.sequence).  For each event it prints the osc figures (meas/osc_post.py) of the
segment from the event to the next disturbance, each
name prefixed by the event's: power_t90_us, short_osc_ok, step_up_amp_ratio, ...  A segment
that is not steady prints its osc_ok of 0 and its drift figures only.  A missing or garbled
file, or a mark that does not step through known events, exits 1.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vsine_meas.sequence import measure_sequence_file  # noqa: E402
from vsine_meas.post import locate, temperature  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402


def main(argv):
    try:
        results = measure_sequence_file(locate(argv, "seq.dat"), temperature())
    except MeasError as e:
        print(f"sequence_post: {e}", file=sys.stderr)
        return 1
    for name, r in results:
        if not r.oscillating:
            print(f"sequence_post: {name}: no oscillation: {r.reason}", file=sys.stderr)
        elif r.t90_us is None:
            print(f"sequence_post: {name}: no t90_us: {r.t90_reason}", file=sys.stderr)
        for fig, value in r.figures():
            if isinstance(value, int):
                print(f"{name}_{fig} = {value}")
            else:
                print(f"{name}_{fig} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
