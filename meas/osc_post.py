#!/usr/bin/env python3
"""Figures of the osc bench from its osc.dat.

Usage:  python3 meas/osc_post.py [PATH]

PATH is osc.dat or the run folder holding it; without PATH the file is
$SIGNOFF_DIR/osc.dat (the sign-off tool's run folder).  The bench writes it with

    set wr_singlescale
    set wr_vecnames
    wrdata osc.dat i3 vcoil iavdd idvdd ven

(i3 in A, vcoil in V across the coil, iavdd and idvdd in A drawn from the supplies,
positive, ven the OSC_EN pin in V).  A time step of a 50th of a period or finer keeps
the THD's resampling error under 2e-4 % (see vsine_meas.osc).  Prints `name = number`:

    f_mhz          frequency, 32 cycles of i3 over the window's span (MHz)
    thd_pct        THD of i3 over the window, harmonics 2..10 (%)
    coil_mv        mean per-cycle amplitude (half peak-to-peak) of vcoil in the window (mV)
    t90_us         OSC_EN edge to the coil envelope's entry, for good, into 90..110% (us);
                   left out, with the reason on stderr, if it never stays in the band
    reach90_us     OSC_EN edge to the coil envelope's first reach of 90% (us)
    idd_ma         mean of iavdd + idvdd over the window (mA)
    i3_kick_ratio  largest |i3 - mean| over two periods from the OSC_EN edge, over the
                   running amplitude of i3
    ib4_ripple_mv  component of vib4 (optional column: the ib4 diode's gate) at 2 f
    ib4_ripple_pct the same as a current ripple, through n U_T (n = 1.35, SIGNOFF_TEMP)
    amp_drift_pct  coil amplitude, last 8 cycles' mean against the first 8's (%)
    period_dev_pct largest i3 period's deviation from the window's mean period (%)
    amp_ratio      smallest over largest coil cycle amplitude in the window (bursts: small)
    n_cycles       full cycles of i3 in the record
    osc_ok         1 if the coil amplitude is above 100 mV and settled (drift and every
                   period within 1%), else 0

f_mhz, thd_pct, coil_mv, t90_us, idd_ma, i3_kick_ratio and the ripple are printed only
when osc_ok is 1.  With no oscillation (fewer than 40 cycles of i3, or under 10 mV at the
coil) it prints osc_ok = 0 alone, the reason on stderr, and exits 0.  A missing or garbled
file, or a garbled SIGNOFF_TEMP, exits 1.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vsine_meas.osc import measure_osc_file  # noqa: E402
from vsine_meas.post import locate, temperature  # noqa: E402
from vsine_meas.wave import MeasError  # noqa: E402


def main(argv):
    try:
        r = measure_osc_file(locate(argv, "osc.dat"), temperature())
    except MeasError as e:
        print(f"osc_post: {e}", file=sys.stderr)
        return 1
    if not r.oscillating:
        print(f"osc_post: no oscillation: {r.reason}", file=sys.stderr)
    else:
        if r.t90_us is None:
            print(f"osc_post: no t90_us: {r.t90_reason}", file=sys.stderr)
        if not r.osc_ok:
            print(f"osc_post: osc_ok = 0: coil {r.coil_mv:.4g} mV (over 100 needed), "
                  f"drift {r.amp_drift_pct:.3g}% and period spread {r.period_dev_pct:.3g}% "
                  "(1% allowed each)", file=sys.stderr)
    for name, value in r.figures():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
