#!/usr/bin/env python3
"""The behavioural model's benches: parameters from block simulations, the model against the
transistors, and the model's own figures, at one corner.

Usage:  python3 meas/model_bench.py            the agreement (bench `model`)
        python3 meas/model_bench.py --range    the model's own figures (bench `model_range`)

Run by the sign-off tool as command benches (signoff/vsine.toml) in the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST (the core extracted, the other cells schematic), SIGNOFF_DIR
and SIGNOFF_TEMP set. Every deck it runs is a text of benches/model/ with the corner's header
and the cells put before it:

    dac.sp    IB(code) and I4TAIL(code), the bias cell (schematic)
    loop.sp   each code: the core's opened loop (the extracted core), the section and gain-stage
              replicas' X laws, C1 and R1 at the corner
    agc.sp    each code: the AGC's operating points and its passives at the corner
    osc.sp    each code: the whole oscillator, shortened (20 us) for its frequency
    run.sp    the model, its parameters from the decks above (models/vsine.va, compiled here)

The runs go side by side, MODEL_JOBS at a time (default: the machine's cores), one ngspice
thread each.

The agreement runs all 16 codes, writes model.csv (code, the parameters, f_model, f_tran) in
SIGNOFF_DIR, an empty cell where a record is not steady, and prints `name = number`:

    freq_err_pct     largest |f_model / f_transistors - 1| over the 16 codes (%)
    f_code0_mhz, f_code15_mhz, ft_code0_mhz, ft_code15_mhz   model and transistors
    err_code0_pct, err_code15_pct       the signed errors there
    worst_code       the code of the largest error

The model's own figures, at the end codes only:

    f_code0_mhz, f_code15_mhz           frequency (last 20 us of a 200 us run)
    coil_code0_mv, coil_code15_mv       coil amplitude, thd_code0_pct, thd_code15_pct (32 cycles)
    margin_low_mhz, margin_high_mhz     1.4 MHz less f_code0, f_code15 less 2.8 MHz
    t90_max_us       release to the coil inside 90..110% for good, the longest over 8 start
                     phases at each end code (y1..y3 kicked by 0.3 of y1's running swing, at
                     angles k 45 degrees); left out, with the reason on stderr, if a start-up
                     never settles
    thd_long_pct     THD of i3 over the last 256 cycles of a 400 us record, the larger of the
                     two end codes

Exits 1 when a deck fails, a figure is missing, a record is not steady (after model.csv is
written), or a parameter cannot be fitted.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vsine_meas import model as mdl  # noqa: E402
from vsine_meas.osc import thd_pct, last_cycles, rising_crossings, cycle_amplitudes  # noqa: E402
from vsine_meas.wave import MeasError, read_wave  # noqa: E402

ROOT = os.getcwd()
CODES = range(16)
MODEL_T_END = 200e-6       # the model's run for the frequency (its loop rings at slow until about 150 us)
MODEL_STEP = 5e-9
MODEL_KICK = 2e-3          # V on y1 at t = 0
PHASES = 8                 # start phases at each end code: y1..y3 kicked at angles k 45 deg
KICK_RATIO = 0.3           # the kick over y1's running swing: the transistors' release kicks i3
                           # by 0.2 to 0.7 of its running amplitude (osc, i3_kick_ratio)
LONG_T_END = 400e-6        # the long record at each end code
LONG_CYCLES = 256          # THD over this many cycles at its end
OSC_F_FROM = 12e-6         # the shortened transistor run: frequency over 12..20 us


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run as the sign-off tool's command bench")
    return v


def read_text(path):
    with open(path) as fh:
        return fh.read()


def spiceinit(dirpath, osdi):
    """The kit's .spiceinit lines with PDK_ROOT spelled out, one thread, and the model."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for ln in read_text(kit).splitlines():
        if ln.strip().startswith("osdi"):
            lines.append(ln.replace("$PDK_ROOT", pdk).replace("$PDK", "ihp-sg13g2"))
    lines.append(f"osdi {osdi}")
    with open(os.path.join(dirpath, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def figures(text):
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def run_deck(workdir, name, text, needs=()):
    """Write and run one deck in its own folder; its figures, or BenchError."""
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    shutil.copy(os.path.join(workdir, ".spiceinit"), d)
    with open(os.path.join(d, "run.sp"), "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "gmin" not in ln.lower()]
    if r.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({r.returncode}): "
                         f"{bad[0] if bad else log[-300:]}")
    figs = figures(r.stdout)
    missing = [n for n in needs if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in its output")
    return d, figs


def deck(header, params, includes, body):
    head = read_text(header)
    ps = "".join(f".param {k}={v!r}\n" if isinstance(v, float) else f".param {k}={v}\n"
                 for k, v in params.items())
    inc = "".join(f".include {p}\n" for p in includes)
    return f"* {body.splitlines()[0].lstrip('* ')}\n{head}\n{ps}{inc}{body}"


def subckt_line_params(path, inst):
    """The size parameters (k=v) of instance `inst` in a cell file, continuation lines joined."""
    text = read_text(path)
    joined = re.sub(r"\n\+", " ", text)
    for ln in joined.splitlines():
        if ln.split() and ln.split()[0].lower() == inst.lower():
            return " ".join(w for w in ln.split() if "=" in w)
    raise BenchError(f"{inst} not found in {path}")


def device_line(path, inst):
    """(model, size words) of a device line `inst n1 n2 [n3] model k=v...` in a cell file."""
    for ln in read_text(path).splitlines():
        w = re.split(r"[$;]", ln)[0].split()
        if w and w[0].lower() == inst.lower():
            words = [x for x in w if "=" in x]
            names = [x for x in w[1:] if "=" not in x]
            return names[-1], " ".join(words)
    raise BenchError(f"{inst} not found in {path}")


# the passives of the amplitude loop, measured at the corner from replicas of their lines
PASSIVES = [("rz", "cells/vsine_agc.sp", "XRZ"), ("cint", "cells/vsine_agc.sp", "XCI"),
            ("cint2", "cells/vsine_agc.sp", "XCI2"), ("cp", "cells/vsine_agc.sp", "XCP"), ("rf", "cells/vsine_agc.sp", "XRF1"),
            ("cf", "cells/vsine_agc.sp", "XCF1"), ("rht", "cells/vsine_agc.sp", "XRHT"),
            ("cht", "cells/vsine_agc.sp", "XCHT"), ("rr", "cells/vsine_agc.sp", "XRR"),
            ("cr", "cells/vsine_agc.sp", "XCR"), ("cb4", "cells/vsine.sp", "XCB4"),
            ("cc", "cells/vsine_agc.sp", "XCC"), ("cg", "cells/vsine_agc.sp", "XCG"),
            ("rl", "cells/vsine.sp", "XRL")]


def passive_text():
    lines, prints = [], []
    for name, path, inst in PASSIVES:
        model, size = device_line(os.path.join(ROOT, path), inst)
        lines.append(f"vp_{name} p_{name} 0 dc 0 ac 1")
        if model.startswith("cap"):
            lines.append(f"xp_{name} p_{name} 0 {model} {size}")
            prints.append(f"let v_{name} = imag(i(vp_{name}))/(2*pi*1e6)")
        else:
            lines.append(f"xp_{name} p_{name} 0 0 {model} {size}")
            prints.append(f"let v_{name} = 1/real(i(vp_{name}))")
        prints.append(f"let v_{name} = abs(v_{name})")
        prints.append(f'echo "{name} = $&v_{name}"')
    return "\n".join(lines), "\n".join(prints)


def model_card(p):
    keys = ["ib", "rxr", "a", "c", "gzp", "gzn", "tin", "r1", "c4", "rx4r", "a4", "tg", "rl",
            "i4t", "kfl", "kst", "att", "nut", "nst", "vr", "tf", "iota", "rz", "cint",
            "cp", "thold", "vbl", "vpre", "tr", "tb4"]
    return ".model vsine_par vsine_model " + " ".join(f"{k}={p[k]:.6g}" for k in keys)


def running_swing(d, t_end):
    """Half the peak-to-peak of y1 over a model run's last 20 us."""
    wm = read_wave(os.path.join(d, "model.dat"), required=("vy1",), min_points=100, scale="time")
    t = np.asarray(wm.scale)
    y = np.asarray(wm["vy1"])[t > t_end - 20e-6]
    swing = 0.5 * float(y.max() - y.min())
    if not swing > 0:
        raise BenchError("model: y1 does not swing at the end of its run")
    return swing


def model_t90(t, vcoil):
    """Release (t = 0) to the coil envelope inside 90..110% of its last 32 cycles' mean, for
    good."""
    from vsine_meas.osc import envelope, settle_time
    t = np.asarray(t, dtype=float)
    v = np.asarray(vcoil, dtype=float)
    mid, amp, edges = envelope(t, v)
    if amp.size < 40:
        raise BenchError(f"model: {amp.size} coil cycles, 40 needed for its start-up")
    final = float(np.mean(amp[-32:]))
    return settle_time(mid, amp, 0.0, final)


def setup():
    """(header, netlist, work folder, U_T, jobs) of this run, the model compiled into it."""
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    ut = mdl.thermal_voltage(float(env("SIGNOFF_TEMP")))
    jobs = int(os.environ.get("MODEL_JOBS", os.cpu_count() or 1))
    osdi = os.path.join(work, "vsine.osdi")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "models", "vsine.va"), "-o", osdi],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"openvaf failed: {r.stdout[-300:]}{r.stderr[-300:]}")
    spiceinit(work, osdi)
    return header, netlist, work, ut, jobs


BDIR = os.path.join(ROOT, "benches", "model")
CCCII = os.path.join(ROOT, "cells", "vsine_cccii.sp")
TOP = os.path.join(ROOT, "cells", "vsine.sp")
BIAS = os.path.join(ROOT, "cells", "vsine_bias.sp")
LOOP_NEEDS = ("f360_hz", "ib4crit_a", "rx_ohm", "gzp", "gzn", "c1_f", "r1_ohm", "c4_f",
              "pgain_deg", "psec2_deg", "psec3_deg", "pz3_deg", "gm4_s")


def block_decks(ex, header, netlist, work, codes):
    """Submit the dac deck (now) and the loop and AGC decks of each code; their futures."""
    d, _ = run_deck(work, "dac", deck(header, {}, [CCCII, BIAS], read_text(f"{BDIR}/dac.sp")))
    w = read_wave(os.path.join(d, "dac.dat"), required=("ib", "i4t"), min_points=16)
    ibc = np.abs(np.asarray(w["ib"], dtype=float))
    i4c = np.abs(np.asarray(w["i4t"], dtype=float))
    if ibc.size != 16 or not np.all(ibc > 0) or not np.all(i4c > 0):
        raise BenchError("dac: IB and I4TAIL must be positive at all 16 codes")
    xc4 = subckt_line_params(os.path.join(ROOT, "cells", "vsine_core.sp"), "xc4")
    loop_body = read_text(f"{BDIR}/loop.sp").replace("@XC4SIZES@", xc4)
    ptext, pprint = passive_text()
    agc_body = (read_text(f"{BDIR}/agc.sp").replace("@PASSIVES@", ptext)
                .replace("@PASSIVE_PRINTS@", pprint))
    agc_needs = ("vr_v", "vbl_v", "vpre_v", "ifl_a", "nutn_v", "nutp_v", "ipre_a", "iota_a",
                 "imax_a") + tuple(n for n, _, _ in PASSIVES)
    tasks = {}
    for c in codes:
        tasks[("loop", c)] = ex.submit(
            run_deck, work, f"loop_{c}",
            deck(header, {"code": c, "ibsec": float(ibc[c]), "ib4start": 0.4 * float(i4c[c])},
                 [netlist, CCCII, TOP], loop_body), LOOP_NEEDS)
        tasks[("agc", c)] = ex.submit(
            run_deck, work, f"agc_{c}",
            deck(header, {"code": c, "i4t": float(i4c[c])}, [netlist], agc_body), agc_needs)
    return ibc, i4c, tasks


def parameters(c, ibc, i4c, loop, agc, ut):
    """The model's parameters at code c from its loop and AGC decks."""
    ld, lf = loop
    _, af = agc
    p = {}
    xl = read_wave(os.path.join(ld, "xlaw.dat"), required=("ix",), min_points=20)
    _, p["rxr"], p["a"] = mdl.fit_xlaw(xl.scale, xl["ix"], ibc[c], ut)
    x4 = read_wave(os.path.join(ld, "x4law.dat"), required=("ix4",), min_points=20)
    _, p["rx4r"], p["a4"] = mdl.fit_xlaw(x4.scale, x4["ix4"], lf["ib4crit_a"], ut)
    p["ib"] = float(ibc[c])
    p["c"] = lf["c1_f"]
    p["gzp"] = abs(lf["gzp"])
    p["gzn"] = abs(lf["gzn"])
    f360 = lf["f360_hz"]
    p["tin"] = mdl.fit_inner_pole(f360, p["c"], lf["rx_ohm"], p["gzp"], p["gzn"],
                                  lf["psec2_deg"] + lf["psec3_deg"] + lf["pz3_deg"])
    p["tg"] = mdl.fit_gain_pole(f360, p["c"], lf["rx_ohm"], p["gzn"], p["tin"], lf["pgain_deg"])
    p["r1"] = lf["r1_ohm"]
    p["c4"] = lf["c4_f"]
    p["rl"] = af["rl"]
    p["i4t"] = float(i4c[c])
    p["kfl"] = af["ifl_a"] / p["i4t"]
    p["kst"] = (af["imax_a"] - af["ifl_a"]) / p["i4t"]
    p["att"] = af["cc"] / (af["cc"] + af["cg"])
    p["nut"] = 0.5 * (af["nutn_v"] + af["nutp_v"])
    p["vr"] = abs(af["vr_v"])
    p["tf"] = af["rf"] * af["cf"]
    p["iota"] = af["iota_a"]
    p["rz"], p["cp"] = af["rz"], af["cp"]
    # the second PI capacitor joins at codes 0 to 7 (the code's MSB low)
    p["cint"] = af["cint"] + (af["cint2"] if c < 8 else 0.0)
    p["thold"] = af["rht"] * af["cht"] * math.log(2.0)
    p["vbl"] = abs(af["vbl_v"])
    p["vpre"] = abs(af["vpre_v"])
    p["nst"] = mdl.steering_scale(af["ipre_a"], af["ifl_a"], af["imax_a"], p["vpre"])
    p["tr"] = af["rr"] * af["cr"]
    p["tb4"] = af["cb4"] / lf["gm4_s"]
    p["f360"] = f360
    return p


def model_text(header, c, p, t_end, ic):
    body = (read_text(f"{BDIR}/run.sp").replace("@TEND@", f"{t_end:g}")
            .replace("@STEP@", f"{MODEL_STEP:g}").replace("@IC@", ic))
    return deck(header, {"code": c}, [], model_card(p) + "\n" + body)


def model_figures(d, t_end):
    """(f, THD of i3 over 32 cycles, coil amplitude) of a model run's last 20 us."""
    wm = read_wave(os.path.join(d, "model.dat"), required=("i3", "vcoil"), min_points=100,
                   scale="time")
    t = np.asarray(wm.scale)
    i3 = np.asarray(wm["i3"])
    fm = mdl.frequency(t, i3, t_end - 20e-6)
    e = rising_crossings(t, i3, float(np.mean(i3[t > t_end - 20e-6])))
    t0, t1 = last_cycles(e, 32)
    vc = np.asarray(wm["vcoil"])
    sel = (t >= t0) & (t <= t1)
    return fm, thd_pct(t, i3, t0, t1, 32), 0.5 * float(vc[sel].max() - vc[sel].min())


def agreement():
    """The model against the shortened transistor runs over the 16 codes."""
    header, netlist, work, ut, jobs = setup()
    osc_body = read_text(f"{BDIR}/osc.sp")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        ibc, i4c, tasks = block_decks(ex, header, netlist, work, CODES)
        for c in CODES:
            tasks[("osc", c)] = ex.submit(run_deck, work, f"osc_{c}",
                                          deck(header, {"code": c}, [netlist, TOP], osc_body))
        res = {k: f.result() for k, f in tasks.items()}
        rows = [parameters(c, ibc, i4c, res[("loop", c)], res[("agc", c)], ut) for c in CODES]
        futs = [ex.submit(run_deck, work, f"model_{c}",
                          model_text(header, c, rows[c], MODEL_T_END, f"v(y1)={MODEL_KICK:g}"))
                for c in CODES]
        mres = [f.result() for f in futs]
    unsteady = []
    for c, p, (md, _) in zip(CODES, rows, mres):
        try:
            p["f_model"], p["thd"], p["coil"] = model_figures(md, MODEL_T_END)
        except MeasError as e:
            p["f_model"] = p["thd"] = p["coil"] = None
            unsteady.append(f"model at code {c}: {e}")
        od, _ = res[("osc", c)]
        wo = read_wave(os.path.join(od, "fosc.dat"), required=("i3",), min_points=100,
                       scale="time")
        try:
            p["f_tran"] = mdl.frequency(wo.scale, wo["i3"], OSC_F_FROM)
        except MeasError as e:
            p["f_tran"] = None
            unsteady.append(f"transistors at code {c}: {e}")
    with open(os.path.join(work, "model.csv"), "w", newline="") as fh:
        keys = ["code"] + list(rows[0].keys())
        wr = csv.writer(fh)
        wr.writerow(keys)
        for c, p in zip(CODES, rows):
            wr.writerow([c] + ["" if p[k] is None else f"{p[k]:.6g}" for k in keys[1:]])
    if unsteady:
        raise BenchError("no agreement figure: " + "; ".join(unsteady))
    errs = [100 * (p["f_model"] / p["f_tran"] - 1) for p in rows]
    print(f"freq_err_pct = {max(abs(e) for e in errs):.6g}")
    for c in (0, 15):
        print(f"f_code{c}_mhz = {rows[c]['f_model'] / 1e6:.6g}")
        print(f"ft_code{c}_mhz = {rows[c]['f_tran'] / 1e6:.6g}")
        print(f"err_code{c}_pct = {errs[c]:.6g}")
    worst = int(np.argmax(np.abs(errs)))
    print(f"worst_code = {worst}")
    return 0


def own_range():
    """The model's own figures at the end codes: range, start-up phases, a long record."""
    header, netlist, work, ut, jobs = setup()
    ends = (0, 15)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        ibc, i4c, tasks = block_decks(ex, header, netlist, work, ends)
        res = {k: f.result() for k, f in tasks.items()}
        rows = {c: parameters(c, ibc, i4c, res[("loop", c)], res[("agc", c)], ut) for c in ends}
        main_f = {c: ex.submit(run_deck, work, f"model_{c}",
                               model_text(header, c, rows[c], MODEL_T_END,
                                          f"v(y1)={MODEL_KICK:g}")) for c in ends}
        phase_f = {}
        for c in ends:
            kick = KICK_RATIO * running_swing(main_f[c].result()[0], MODEL_T_END)
            for k in range(PHASES):
                ph = math.radians(45.0 * k)
                ic = " ".join(f"v(y{j + 1})={kick * math.cos(ph - j * 2 * math.pi / 3):.6g}"
                              for j in range(3))
                phase_f[(c, k)] = ex.submit(run_deck, work, f"phase_{c}_{k}",
                                            model_text(header, c, rows[c], MODEL_T_END, ic))
        long_f = {c: ex.submit(run_deck, work, f"long_{c}",
                               model_text(header, c, rows[c], LONG_T_END,
                                          f"v(y1)={MODEL_KICK:g}")) for c in ends}
        figs = {c: model_figures(main_f[c].result()[0], MODEL_T_END) for c in ends}
        t90s = []
        unsettled = []
        for (c, k), f in phase_f.items():
            d, _ = f.result()
            wm = read_wave(os.path.join(d, "model.dat"), required=("vcoil",), min_points=100,
                           scale="time")
            try:
                t90s.append(model_t90(wm.scale, wm["vcoil"]))
            except MeasError as e:
                unsettled.append(f"code {c}, phase {k}: {e}")
        thd_long = []
        for f in long_f.values():
            d, _ = f.result()
            wm = read_wave(os.path.join(d, "model.dat"), required=("i3",), min_points=100,
                           scale="time")
            t = np.asarray(wm.scale)
            i3 = np.asarray(wm["i3"])
            e = rising_crossings(t, i3, float(np.mean(i3[t > LONG_T_END / 2])))
            t0, t1 = last_cycles(e, LONG_CYCLES)
            thd_long.append(thd_pct(t, i3, t0, t1, LONG_CYCLES))
    for c in ends:
        fm, thd, coil = figs[c]
        print(f"f_code{c}_mhz = {fm / 1e6:.6g}")
        print(f"coil_code{c}_mv = {coil * 1e3:.6g}")
        print(f"thd_code{c}_pct = {thd:.6g}")
    print(f"margin_low_mhz = {1.4 - figs[0][0] / 1e6:.6g}")
    print(f"margin_high_mhz = {figs[15][0] / 1e6 - 2.8:.6g}")
    if unsettled:
        # a start-up that never settles gives no t90_max_us, so its row fails as not measured
        print("model_bench: no t90_max_us: " + "; ".join(unsettled), file=sys.stderr)
    else:
        print(f"t90_max_us = {max(t90s) * 1e6:.6g}")
    print(f"thd_long_pct = {max(thd_long):.6g}")
    return 0


def main(argv):
    if argv[1:] == ["--range"]:
        return own_range()
    if argv[1:]:
        raise BenchError(f"unknown arguments {argv[1:]}: none, or --range")
    return agreement()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, MeasError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        sys.exit(1)
