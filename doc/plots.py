#!/usr/bin/env python3
"""The datasheet's curves, from the sign-off runs' folders (generator of doc/*.png).

Usage:  python3 doc/plots.py [RUNS]     (make plots)

RUNS is the spec folder of signoff/vsine.toml's output (default build/signoff/vsine/spec, left by
`signoff run signoff/vsine.toml` or `make check`). It reads, from each run folder there:

    model/CORNER/model.csv        the model bench: f against code, transistors and model
    osc/tt_code_C/osc.dat         the osc bench at tt (extracted core): the start-up envelope
                                  and the i3 spectrum over the last 32 cycles
    agc_stb/tt_code_C/agc.dat     the amplitude loop's gain at its seven tones
    buf_stb/tt/lg_*.dat           the coil buffer's loop gain (coil, open, shorted)

    sequence/tt_run_1/seq.dat     the supply current with BIAS_EN low (its operating point)

and writes doc/f_code.png, doc/startup.png, doc/spectrum.png and doc/loops.png, and prints for
the datasheet the code table (f against code, transistors and model, each corner) and the
supply current in each mode at tt as markdown. A missing or garbled input stops it with exit 1.
The layout picture is made by layout/render.py.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))

from vsine_meas import osc  # noqa: E402
from vsine_meas.agc import agc_loop_gain  # noqa: E402
from vsine_meas.stb import read_loop_gain  # noqa: E402
from vsine_meas.wave import MeasError, read_wave  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TONES = (25e3, 75e3, 125e3, 175e3, 225e3, 275e3, 325e3)   # as signoff/vsine.toml's agc_stb post
WINDOW = (70e-6, 110e-6)
DOC = os.path.join(ROOT, "doc")


def need(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file (run `signoff run signoff/vsine.toml` first)")
    return path


def fig(w=5.2, h=3.4):
    f, ax = plt.subplots(figsize=(w, h), dpi=110)
    ax.grid(True, lw=0.4, alpha=0.5)
    return f, ax


def save(f, name):
    f.tight_layout()
    f.savefig(os.path.join(DOC, name))
    plt.close(f)


def mhz(text):
    """A frequency cell of model.csv in MHz; an empty cell (a record that was not steady) is
    NaN, so that the plot leaves a gap."""
    return float(text) / 1e6 if text.strip() else float("nan")


def cell(text):
    """A frequency cell of model.csv for the code table, in MHz; empty: not steady."""
    return f"{float(text) / 1e6:.3f}" if text.strip() else "not steady"


def f_code(runs):
    f, ax = fig()
    for corner, col in zip(CORNERS, ("k", "b", "r")):
        with open(need(os.path.join(runs, "model", corner, "model.csv"))) as fh:
            rows = list(csv.DictReader(fh))
        if len(rows) != 16:
            raise MeasError(f"model.csv at {corner}: {len(rows)} codes, 16 expected")
        code = np.array([int(r["code"]) for r in rows])
        for key, style, what in (("f_tran", "o", "transistors (extracted core)"),
                                 ("f_model", "-", "model")):
            f_mhz = np.array([mhz(r[key]) for r in rows])
            ax.plot(code, f_mhz, style, color=col, ms=3.5, lw=1, label=f"{corner}, {what}")
    ax.axhline(1.4, color="g", lw=0.8, ls="--")
    ax.axhline(2.8, color="g", lw=0.8, ls="--")
    ax.set_xlabel("CODE")
    ax.set_ylabel("f (MHz)")
    ax.set_title("Frequency against code (model bench)", fontsize=9)
    ax.legend(fontsize=6)
    save(f, "f_code.png")


def osc_record(runs, code):
    return read_wave(need(os.path.join(runs, "osc", f"tt_code_{code}", "osc.dat")),
                     required=("i3", "vcoil", "ven"), min_points=100, scale="time")


def startup(runs):
    f, ax = fig()
    for code, col in ((0, "b"), (15, "r")):
        w = osc_record(runs, code)
        t = np.asarray(w.scale)
        t_en = osc.enable_edge(t, w["ven"])
        mid, amp, _ = osc.envelope(t, w["vcoil"])
        ax.plot((mid - t_en) * 1e6, amp * 1e3, "-", color=col, lw=1, label=f"code {code}")
    ax.axhline(180, color="g", lw=0.6, ls="--")
    ax.axhline(220, color="g", lw=0.6, ls="--")
    ax.set_xlim(0, 80)
    ax.set_xlabel("time from OSC_EN (us)")
    ax.set_ylabel("coil amplitude (mV)")
    ax.set_title("Start-up envelope, tt (osc bench, extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    save(f, "startup.png")


def spectrum(runs):
    f, ax = fig()
    for code, col, dx in ((0, "b", -0.12), (15, "r", 0.12)):
        w = osc_record(runs, code)
        t = np.asarray(w.scale)
        i3 = np.asarray(w["i3"])
        level = osc.time_mean(t, i3, t[0] + 0.5 * (t[-1] - t[0]), t[-1])
        edges = osc.rising_crossings(t, i3, level)
        t0, t1 = osc.last_cycles(edges, osc.WINDOW_CYCLES)
        h = osc.harmonics(t, i3, t0, t1, osc.WINDOW_CYCLES)
        k = np.arange(1, h.size + 1)
        db = 20 * np.log10(np.maximum(h / h[0], 1e-9))
        ax.bar(k + dx, db + 100, bottom=-100, width=0.24, color=col, label=f"code {code}")
    ax.set_ylim(-100, 5)
    ax.set_xlabel("harmonic")
    ax.set_ylabel("i3, dB below the fundamental")
    ax.set_title("i3 spectrum over 32 cycles, tt (osc bench, extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    save(f, "spectrum.png")


def loops(runs):
    f, (a1, a2) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=110)
    for code, col in ((0, "b"), (15, "r")):
        w = read_wave(need(os.path.join(runs, "agc_stb", f"tt_code_{code}", "agc.dat")),
                      required=("vint", "vg"), min_points=100, scale="time")
        T = agc_loop_gain(w.scale, w["vint"], w["vg"], TONES, *WINDOW)
        a1.semilogx(np.asarray(TONES) / 1e3, 20 * np.log10(np.abs(T)), "o-", color=col,
                    ms=3, lw=1, label=f"|T| code {code}")
        a1b = a1.twinx() if code == 0 else a1b
        a1b.semilogx(np.asarray(TONES) / 1e3, np.degrees(np.unwrap(np.angle(T))), "s--",
                     color=col, ms=3, lw=0.8)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_xlabel("f (kHz)")
    a1.set_ylabel("|T| (dB), solid")
    a1b.set_ylabel("phase (deg), dashed")
    a1.set_title("Amplitude loop, tt (agc_stb, extracted core)", fontsize=8)
    a1.legend(fontsize=6, loc="lower left")
    for name, col in (("coil", "k"), ("open", "b"), ("short", "r")):
        fr, T = read_loop_gain(need(os.path.join(runs, "buf_stb", "tt", f"lg_{name}.dat")))
        a2.semilogx(fr, 20 * np.log10(np.abs(T)), "-", color=col, lw=1, label=f"coil {name}"
                    if name != "coil" else "with the coil")
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylim(-40, 110)
    a2.set_xlabel("f (Hz)")
    a2.set_ylabel("|T| (dB)")
    a2.set_title("Coil buffer loop gain, tt (buf_stb, schematic buffer)", fontsize=8)
    a2.legend(fontsize=6)
    save(f, "loops.png")


def tables(runs):
    """The datasheet's code table and mode currents, as markdown on stdout."""
    rows = {}
    for corner in CORNERS:
        with open(need(os.path.join(runs, "model", corner, "model.csv"))) as fh:
            rows[corner] = list(csv.DictReader(fh))
    print("| CODE | " + " | ".join(f"{c} transistors | {c} model" for c in CORNERS) + " |")
    print("|---|" + "---|" * (2 * len(CORNERS)))
    for k in range(16):
        cells = []
        for c in CORNERS:
            r = rows[c][k]
            cells += [cell(r["f_tran"]), cell(r["f_model"])]
        print(f"| {k} | " + " | ".join(cells) + " |")
    w = read_wave(need(os.path.join(runs, "sequence", "tt_run_1", "seq.dat")),
                  required=("iavdd", "idvdd"), min_points=10, scale="time")
    off = float(w["iavdd"][0] + w["idvdd"][0])
    print()
    print("| Mode | tt, code 0 | tt, code 15 |")
    print("|---|---|---|")
    print(f"| off (BIAS_EN low), operating point | {off * 1e6:.3g} uA | |")
    stb, run = [], []
    for code in (0, 15):
        w = read_wave(need(os.path.join(runs, "osc", f"tt_code_{code}", "osc.dat")),
                      required=("iavdd", "idvdd", "ven"), min_points=100, scale="time")
        t = np.asarray(w.scale)
        t_en = osc.enable_edge(t, w["ven"])
        i = np.asarray(w["iavdd"]) + np.asarray(w["idvdd"])
        stb.append(osc.time_mean(t, i, 0.2 * t_en, 0.9 * t_en))
        run.append(osc.time_mean(t, i, t[-1] - 20e-6, t[-1]))
    print(f"| standby (BIAS_EN high, OSC_EN low) | {stb[0] * 1e3:.3g} mA | {stb[1] * 1e3:.3g} mA |")
    print(f"| running, last 20 us | {run[0] * 1e3:.3g} mA | {run[1] * 1e3:.3g} mA |")


def main(argv):
    runs = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "vsine", "spec")
    try:
        f_code(runs)
        startup(runs)
        spectrum(runs)
        loops(runs)
        tables(runs)
    except MeasError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
