#!/usr/bin/env python3
"""The behavioural model's bench: parameters from block simulations, the model against the
transistors over the 16 codes at one corner.

Run by the sign-off tool as a command bench (signoff/vsine.toml, bench `model`) in the
project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST (the core extracted, the other cells
schematic), SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set. Every deck it runs is a text of
benches/model/ with the corner's header and the cells put before it:

    dac.sp    IB(code) and I4TAIL(code), the bias cell (schematic)
    loop.sp   each code: the core's opened loop (the extracted core), the section and gain-stage
              replicas' X laws, C1 and R1 at the corner
    agc.sp    each code: the AGC's operating points and its passives at the corner
    osc.sp    each code: the whole oscillator, shortened (20 us) for its frequency
    run.sp    each code: the model, its parameters from the decks above

The runs go side by side, MODEL_JOBS at a time (default: a third of the machine's cores,
since the sign-off runs the three corners at once), one ngspice thread each. Prints `name = number`:

    freq_err_pct     largest |f_model / f_transistors - 1| over the 16 codes (%)
    f_code0_mhz, f_code15_mhz           the model's frequency at the end codes
    ft_code0_mhz, ft_code15_mhz         the transistors' (the shortened runs)
    err_code0_pct, err_code15_pct       the signed errors there
    coil_code0_mv, coil_code15_mv       the model's coil amplitude
    thd_code0_pct, thd_code15_pct       the model's THD of i3 over 32 cycles

and writes model.csv (code, the parameters, f_model, f_transistors) in SIGNOFF_DIR. Exits 1
when a deck fails, a figure is missing, or a parameter cannot be fitted.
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
MODEL_T_END = 120e-6       # the model's run
MODEL_STEP = 5e-9
MODEL_KICK = 2e-3          # V on y1 at t = 0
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
            ("cp", "cells/vsine_agc.sp", "XCP"), ("rf", "cells/vsine_agc.sp", "XRF1"),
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
            "i4t", "kfl", "kst", "att", "nut", "nst", "vr", "vr8", "tf", "iota", "rz", "cint",
            "cp", "thold", "vbl", "tr", "tb4"]
    return ".model vsine_par vsine_model " + " ".join(f"{k}={p[k]:.6g}" for k in keys)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    temp_c = float(env("SIGNOFF_TEMP"))
    ut = mdl.thermal_voltage(temp_c)
    jobs = int(os.environ.get("MODEL_JOBS", max(1, (os.cpu_count() or 1) // 3)))

    osdi = os.path.join(work, "vsine.osdi")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "models", "vsine.va"), "-o", osdi],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"openvaf failed: {r.stdout[-300:]}{r.stderr[-300:]}")
    spiceinit(work, osdi)

    bdir = os.path.join(ROOT, "benches", "model")
    cccii = os.path.join(ROOT, "cells", "vsine_cccii.sp")
    top = os.path.join(ROOT, "cells", "vsine.sp")
    bias = os.path.join(ROOT, "cells", "vsine_bias.sp")

    # 1. the bias cell: IB(code), I4TAIL(code)
    d, _ = run_deck(work, "dac", deck(header, {}, [cccii, bias], read_text(f"{bdir}/dac.sp")))
    w = read_wave(os.path.join(d, "dac.dat"), required=("ib", "i4t"), min_points=16)
    ibc = np.abs(np.asarray(w["ib"], dtype=float))
    i4c = np.abs(np.asarray(w["i4t"], dtype=float))
    if ibc.size != 16 or not np.all(ibc > 0) or not np.all(i4c > 0):
        raise BenchError("dac: IB and I4TAIL must be positive at all 16 codes")

    # 2. side by side: the loop and AGC decks and the shortened transistor runs
    xc4 = subckt_line_params(os.path.join(ROOT, "cells", "vsine_core.sp"), "xc4")
    loop_body = read_text(f"{bdir}/loop.sp").replace("@XC4SIZES@", xc4)
    ptext, pprint = passive_text()
    agc_body = (read_text(f"{bdir}/agc.sp").replace("@PASSIVES@", ptext)
                .replace("@PASSIVE_PRINTS@", pprint))
    osc_body = read_text(f"{bdir}/osc.sp")
    loop_needs = ("f360_hz", "ib4crit_a", "rx_ohm", "gzp", "gzn", "c1_f", "r1_ohm", "c4_f",
                  "pgain_deg", "psec2_deg", "psec3_deg", "pz3_deg", "gm4_s")
    agc_needs = ("vr_v", "vr8_v", "vbl_v", "ifl_a", "nutn_v", "nutp_v", "ipre_a", "iota_a",
                 "nst_v", "imax_a") + tuple(n for n, _, _ in PASSIVES)
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c in CODES:
            tasks[("loop", c)] = ex.submit(
                run_deck, work, f"loop_{c}",
                deck(header, {"code": c, "ibsec": float(ibc[c]), "ib4start": 0.4 * float(i4c[c])},
                     [netlist, cccii, top],
                     loop_body), loop_needs)
            tasks[("agc", c)] = ex.submit(
                run_deck, work, f"agc_{c}",
                deck(header, {"code": c, "i4t": float(i4c[c])}, [netlist], agc_body),
                agc_needs)
        for c in CODES:
            tasks[("osc", c)] = ex.submit(run_deck, work, f"osc_{c}",
                                          deck(header, {"code": c}, [netlist, top], osc_body))
        res = {k: f.result() for k, f in tasks.items()}

    # 3. parameters, code by code
    rows = []
    for c in CODES:
        ld, lf = res[("loop", c)]
        _, af = res[("agc", c)]
        p = {}
        xl = read_wave(os.path.join(ld, "xlaw.dat"), required=("ix",), min_points=20)
        rx, p["rxr"], p["a"] = mdl.fit_xlaw(xl.scale, xl["ix"], ibc[c], ut)
        x4 = read_wave(os.path.join(ld, "x4law.dat"), required=("ix4",), min_points=20)
        ib4 = lf["ib4crit_a"]
        _, p["rx4r"], p["a4"] = mdl.fit_xlaw(x4.scale, x4["ix4"], ib4, ut)
        p["ib"] = float(ibc[c])
        p["c"] = lf["c1_f"]
        p["gzp"] = abs(lf["gzp"])
        p["gzn"] = abs(lf["gzn"])
        f360 = lf["f360_hz"]
        p["tin"] = mdl.fit_inner_pole(f360, p["c"], lf["rx_ohm"], p["gzp"], p["gzn"],
                                      lf["psec2_deg"] + lf["psec3_deg"] + lf["pz3_deg"])
        p["tg"] = mdl.fit_gain_pole(f360, p["c"], lf["rx_ohm"], p["gzn"], p["tin"],
                                    lf["pgain_deg"])
        p["r1"] = lf["r1_ohm"]
        p["c4"] = lf["c4_f"]
        p["rl"] = af["rl"]
        p["i4t"] = float(i4c[c])
        p["kfl"] = af["ifl_a"] / p["i4t"]
        p["kst"] = (af["imax_a"] - af["ifl_a"]) / p["i4t"]
        p["att"] = af["cc"] / (af["cc"] + af["cg"])
        p["nut"] = 0.5 * (af["nutn_v"] + af["nutp_v"])
        p["nst"] = af["nst_v"]
        p["vr"] = abs(af["vr_v"])
        p["vr8"] = abs(af["vr8_v"])
        p["tf"] = af["rf"] * af["cf"]
        p["iota"] = af["iota_a"]
        p["rz"], p["cint"], p["cp"] = af["rz"], af["cint"], af["cp"]
        p["thold"] = af["rht"] * af["cht"] * math.log(2.0)
        p["vbl"] = abs(af["vbl_v"])
        p["tr"] = af["rr"] * af["cr"]
        p["tb4"] = af["cb4"] / lf["gm4_s"]
        p["f360"] = f360
        rows.append(p)

    # 4. the model, code by code, side by side
    mbody = read_text(f"{bdir}/run.sp")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = []
        for c, p in zip(CODES, rows):
            body = (mbody.replace("@TEND@", f"{MODEL_T_END:g}").replace("@STEP@", f"{MODEL_STEP:g}")
                    .replace("@KICK@", f"{MODEL_KICK:g}"))
            card = model_card(p)
            futs.append(ex.submit(run_deck, work, f"model_{c}",
                                  deck(header, {"code": c}, [], card + "\n" + body)))
        mres = [f.result() for f in futs]

    out = []
    for c, p, (md, _) in zip(CODES, rows, mres):
        wm = read_wave(os.path.join(md, "model.dat"), required=("i3", "vcoil"), min_points=100,
                       scale="time")
        fm = mdl.frequency(wm.scale, wm["i3"], MODEL_T_END - 20e-6)
        od, _ = res[("osc", c)]
        wo = read_wave(os.path.join(od, "fosc.dat"), required=("i3",), min_points=100,
                       scale="time")
        ft = mdl.frequency(wo.scale, wo["i3"], OSC_F_FROM)
        p["f_model"] = fm
        p["f_tran"] = ft
        t = np.asarray(wm.scale)
        i3 = np.asarray(wm["i3"])
        e = rising_crossings(t, i3, float(np.mean(i3[t > MODEL_T_END - 20e-6])))
        t0, t1 = last_cycles(e, 32)
        p["thd"] = thd_pct(t, i3, t0, t1, 32)
        vc = np.asarray(wm["vcoil"])
        sel = (t >= t0) & (t <= t1)
        p["coil"] = 0.5 * float(vc[sel].max() - vc[sel].min())
        out.append(p)

    with open(os.path.join(work, "model.csv"), "w", newline="") as fh:
        keys = ["code"] + list(out[0].keys())
        wr = csv.writer(fh)
        wr.writerow(keys)
        for c, p in zip(CODES, out):
            wr.writerow([c] + [f"{p[k]:.6g}" for k in keys[1:]])

    errs = [100 * (p["f_model"] / p["f_tran"] - 1) for p in out]
    print(f"freq_err_pct = {max(abs(e) for e in errs):.6g}")
    for c in (0, 15):
        p = out[c]
        print(f"f_code{c}_mhz = {p['f_model'] / 1e6:.6g}")
        print(f"ft_code{c}_mhz = {p['f_tran'] / 1e6:.6g}")
        print(f"err_code{c}_pct = {errs[c]:.6g}")
        print(f"coil_code{c}_mv = {p['coil'] * 1e3:.6g}")
        print(f"thd_code{c}_pct = {p['thd']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        sys.exit(1)
