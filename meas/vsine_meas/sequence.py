"""The sequence bench's record split at its events, each segment measured as an osc run.

The bench writes a column `mark` that holds each event's number from its edge on, and a column
`busy` that is high (above 0.5) while a bench switch disturbs the circuit (a short, a forcing,
a standby); an event's edge is the end of its disturbance. A segment runs from LEAD before one
event's edge to the next rise of busy or the next event's edge, whichever comes first (or the
record's end), and is measured by measure_osc() with the event's edge as the enable edge: t90
counts from the event, and the window is the segment's last 32 cycles.
"""

import numpy as np

from .osc import measure_osc
from .wave import MeasError

EVENTS = {1: "power", 2: "short", 3: "step_up", 4: "intg", 5: "release", 6: "step_down"}
LEAD = 1e-6        # a segment starts this long before its event's edge
MIN_HOLD = 50e-9   # a mark level held shorter than this is inside a step's edge


def event_edges(t, mark):
    """[(number, edge time)] of the mark's steps, in order. The mark starts at 0 and steps up
    to known event numbers; a level held for less than MIN_HOLD (a sample inside a step's
    edge) is no event. The edge is the first sample of the new level."""
    t = np.asarray(t, dtype=float)
    mark = np.asarray(mark, dtype=float)
    if t.shape != mark.shape or t.size < 2:
        raise MeasError("mark and time of unequal length, or too short")
    if not np.all(np.isfinite(mark)):
        raise MeasError("mark holds a value that is not a number")
    level = np.rint(mark).astype(int)
    if level[0] != 0:
        raise MeasError(f"mark starts at {mark[0]:.3g}, not 0")
    starts = np.concatenate(([0], np.nonzero(np.diff(level))[0] + 1))
    ends = np.append(starts[1:], t.size)
    runs = []
    for a, b in zip(starts, ends):
        held = t[b - 1 if b == t.size else b] - t[a]
        if runs and held < MIN_HOLD and b != t.size:
            continue
        if runs and runs[-1][0] == level[a]:
            continue
        runs.append((int(level[a]), float(t[a])))
    out = []
    cur = 0
    for new, te in runs[1:]:
        if new <= cur or new not in EVENTS:
            raise MeasError(f"mark steps from {cur} to {new}: not a later known event")
        out.append((new, te))
        cur = new
    if not out:
        raise MeasError("mark never steps: no event")
    return out


def busy_rises(t, busy):
    """Times of the rises of busy through 0.5."""
    t = np.asarray(t, dtype=float)
    b = np.asarray(busy, dtype=float)
    if b.shape != t.shape or not np.all(np.isfinite(b)):
        raise MeasError("busy: unequal length, or a value that is not a number")
    i = np.nonzero((b[:-1] <= 0.5) & (b[1:] > 0.5))[0]
    return t[i + 1]


def measure_sequence(t, i3, vcoil, iavdd, idvdd, mark, busy, vib4=None, temp_c=27.0):
    """[(event name, OscResult)] for each event of the record, in order."""
    t = np.asarray(t, dtype=float)
    cols = [np.asarray(a, dtype=float) for a in (i3, vcoil, iavdd, idvdd)]
    if any(c.shape != t.shape for c in cols):
        raise MeasError("columns of unequal length")
    vib4 = None if vib4 is None else np.asarray(vib4, dtype=float)
    edges = event_edges(t, mark)
    rises = busy_rises(t, busy)
    out = []
    for k, (num, te) in enumerate(edges):
        t_end = edges[k + 1][1] if k + 1 < len(edges) else t[-1]
        later = rises[rises > te]
        if later.size and later[0] < t_end:
            t_end = later[0]
        sel = (t >= te - LEAD) & (t <= t_end)
        if np.count_nonzero(sel) < 10:
            raise MeasError(f"event {EVENTS[num]}: too few samples in its segment")
        ts = t[sel]
        ven = (ts >= te).astype(float)
        r = measure_osc(ts, *(c[sel] for c in cols), ven,
                        None if vib4 is None else vib4[sel], temp_c)
        out.append((EVENTS[num], r))
    return out


def measure_sequence_file(path, temp_c=27.0):
    """measure_sequence() on a seq.dat written by the bench."""
    from .wave import read_wave

    w = read_wave(path, required=("i3", "vcoil", "iavdd", "idvdd", "mark", "busy"),
                  min_points=10, scale="time")
    vib4 = w["vib4"] if "vib4" in w.names else None
    return measure_sequence(w.scale, w["i3"], w["vcoil"], w["iavdd"], w["idvdd"], w["mark"],
                            w["busy"], vib4, temp_c)
