"""vsine_core layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import flatten, read_subckts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["vsine_cccii.sp", "vsine_bias.sp", "vsine_core.sp"]

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# Geometry (um)
PAD = 0.32            # M1 landing of a contact or a via1
VIA = 0.19
VPAD = 0.29           # M2..M4 landing of a via
COLUMN = 0.29         # vertical M2 (NMOS) or M4 (PMOS) wire to a track
TRACK = 0.30          # horizontal M3 track of one net
TRACK_PITCH = 0.80
RAIL = 2.0            # avdd and avss tracks
GATE_X = -0.50        # gate contact, left of the first finger
GAP = 1.30            # between neighbouring devices
ROW_WIDTH = 180.0     # a bank's row is closed past this width
BREAK = None          # in the placement order: close the bank (each section and the gain
                      # stage in a bank of its own, so its nets run short columns and tracks)
SPINE_PITCH = 1.0
RAILS = ("avdd", "avss")


def um(v):
    return int(round(v * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def square(cx, cy, side):
    return box(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


class Core:
    def __init__(self, layout):
        self.ly = layout
        self.idx = {k: layout.layer(*v) for k, v in LAYER.items()}
        self.lib = db.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise SystemExit("vsine_core.py: the kit's SG13_dev PCell library is not loaded "
                             "(set KLAYOUT_PATH to the kit's klayout folder)")
        self.pcells = {}

    def shape(self, cell, layer, b):
        cell.shapes(self.idx[layer]).insert(b)

    def device(self, model, w, l, ng, pmos):
        """A wrapper cell: the kit's PCell, its gate bar and contact, via stacks on every
        terminal. Returns (cell, [(x, y, role)]) with role 'g' or the strip index."""
        key = (model, round(w, 9), round(l, 9), ng)
        if key in self.pcells:
            return self.pcells[key]
        pc = self.ly.create_cell("pmosHV" if pmos else "nmosHV", "SG13_dev",
                                 {"w": f"{w * 1e6:.3f}u", "l": f"{l * 1e6:.3f}u", "ng": str(ng)})
        cell = self.ly.create_cell(f"{'p' if pmos else 'n'}_{len(self.pcells)}")
        cell.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
        m1 = sorted((s.box for s in pc.shapes(self.idx["Metal1"]).each() if s.is_box()),
                    key=lambda b: b.left)
        poly = sorted((s.box for s in pc.shapes(self.idx["GatPoly"]).each() if s.is_box()),
                      key=lambda b: b.left)
        wf = m1[0].height() / 1000.0
        top = poly[0].top / 1000.0

        # gate bar and its contact
        self.shape(cell, "GatPoly", box(GATE_X - 0.16, top, poly[-1].right / 1000.0, top + 0.40))
        gy = top + 0.20
        self.shape(cell, "Cont", square(GATE_X, gy, 0.16))
        self.shape(cell, "Metal1", square(GATE_X, gy, PAD))
        pins = [(GATE_X, gy, "g")]

        # source and drain strips
        for k, b in enumerate(m1):
            cx = (b.left + b.right) / 2000.0
            self.shape(cell, "Metal1", box(cx - PAD / 2, wf - PAD, cx + PAD / 2, wf))
            pins.append((cx, wf - PAD / 2, k))

        # via stacks: to M2 (NMOS) or up to M4 (PMOS)
        for x, y, _ in pins:
            self.shape(cell, "Via1", square(x, y, VIA))
            self.shape(cell, "Metal2", square(x, y, VPAD))
            if pmos:
                self.shape(cell, "Metal2", box(x - VPAD / 2, y - 0.25, x + VPAD / 2, y + 0.25))
                self.shape(cell, "Via2", square(x, y, VIA))
                self.shape(cell, "Metal3", box(x - VPAD / 2, y - 0.25, x + VPAD / 2, y + 0.25))
                self.shape(cell, "Via3", square(x, y, VIA))
                self.shape(cell, "Metal4", square(x, y, VPAD))
        width = poly[-1].right / 1000.0 + 0.3 - (GATE_X - 0.16)
        self.pcells[key] = (cell, pins, wf, width)
        return self.pcells[key]


def order(devices):
    """Placement order. Each section in a bank of its own, so that its inner nets (the
    translinear gates n1 and n2, the Z-mirror diodes d3 and d4) run short columns and tracks:
    its devices role by role, each role split in two halves and placed mirror-symmetric about
    the section's centre (common centroid), between two dummies; then the gain stage and the
    enables in a bank of their own; the DAC's units interleaved bit by bit between dummies;
    the IB mirror with its diode in the middle of its copies; the rest of the bias."""
    sections = [d for d in devices if d[0].split("/")[0] in ("xc1", "xc2", "xc3")]
    placed = []
    for sec in ("xc1", "xc2", "xc3"):
        halves = []
        for d in sections:
            if d[0].split("/")[0] != sec:
                continue
            if d[8] >= 2 and d[8] % 2 == 0:
                half = d[:6] + (d[6] / 2, d[7], d[8] // 2)
                halves.append((half, half))
            else:
                halves.append((d, None))
        row = [h[0] for h in halves] + [h[1] for h in reversed(halves) if h[1] is not None]
        placed += framed([d for d in row if d[1] == "sg13_hv_nmos"])
        placed += framed([d for d in row if d[1] == "sg13_hv_pmos"]) + [BREAK]
    rest = [d for d in devices if d not in sections]
    units = [d for d in rest if d[0].startswith("xbias/XU")]
    by_bit = {}
    for d in units:
        by_bit.setdefault(d[2], []).append(d)
    spread = []
    for net, group in by_bit.items():
        n = len(group)
        spread += [((k + 0.5) / n, net, d) for k, d in enumerate(group)]
    units = [d for _, _, d in sorted(spread, key=lambda s: (s[0], s[1]))]
    mirror = [d for d in rest if d[0] in ("xbias/XMO1", "xbias/XMO2", "xbias/XMPD",
                                          "xbias/XMO3", "xbias/XMO4")]
    mirror.sort(key=lambda d: ["xbias/XMO1", "xbias/XMO2", "xbias/XMPD", "xbias/XMO3",
                               "xbias/XMO4"].index(d[0]))
    others = [d for d in rest if d not in units and d not in mirror]
    core = [d for d in others if not d[0].startswith("xbias/")]
    bias = [d for d in others if d[0].startswith("xbias/")]
    ordered = placed + core + [BREAK] + framed(units) + framed(mirror) + bias
    return [part for d in ordered for part in (split(d) if d is not BREAK else [d])]


def framed(group):
    """A matched group between two dummies of its own finger."""
    if not group:
        return []
    rail = "avdd" if group[0][1] == "sg13_hv_pmos" else "avss"
    return [dummy(group[0], rail)] + group + [dummy(group[-1], rail)]


def split(d, most=60e-6):
    """A long multi-finger device as parallel parts of at most `most` of gate run each."""
    ng = d[8]
    per_part = max(1, min(ng, int(most / (d[7] + 1.0e-6))))
    parts = []
    while ng > 0:
        k = min(per_part, ng)
        parts.append(d[:6] + (d[6] * k / d[8], d[7], k))
        ng -= k
    return parts


def dummy(d, rail):
    """One finger of its neighbour, every terminal on the rail."""
    return ("dummy", d[1], rail, rail, rail, rail, d[6] / d[8], d[7], 1)


def draw(top_name, out_path, cells_dir):
    cells = read_subckts([os.path.join(cells_dir, p) for p in CELLS])
    ports = cells[top_name][0]
    devices = flatten(cells, top_name)
    print(f"vsine_core.py: {len(devices)} MOS devices, {len(ports)} ports")

    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    core = Core(ly)
    top = ly.create_cell(top_name)

    # split into banks of one NMOS and one PMOS row each
    banks = [{"n": [], "p": [], "wn": 0.0, "wp": 0.0}]
    for d in order(devices):
        if d is BREAK:
            if banks[-1]["n"] or banks[-1]["p"]:
                banks.append({"n": [], "p": [], "wn": 0.0, "wp": 0.0})
            continue
        pmos = d[1] == "sg13_hv_pmos"
        _, _, _, width = core.device(d[1], d[6], d[7], d[8], pmos)
        bank = banks[-1]
        row, key = ("p", "wp") if pmos else ("n", "wn")
        if bank[key] + width + GAP > ROW_WIDTH:
            banks.append({"n": [], "p": [], "wn": 0.0, "wp": 0.0})
            bank = banks[-1]
        bank[row].append(d)
        bank[key] += width + GAP

    # dummies at both ends of every row
    for bank in banks:
        for row, rail in (("n", "avss"), ("p", "avdd")):
            if bank[row]:
                bank[row] = [dummy(bank[row][0], rail)] + bank[row] + [dummy(bank[row][-1], rail)]

    x_left = 0.0
    widest = 0.0
    for bank in banks:
        for row, pmos in (("n", False), ("p", True)):
            w = sum(core.device(d[1], d[6], d[7], d[8], pmos)[3] + GAP for d in bank[row])
            widest = max(widest, w)
    x_right = widest + 8.0
    spine_x = x_right + 4.0
    tracks = {}          # (bank, net) -> y
    y0 = 0.0
    for bi, bank in enumerate(banks):
        y0 = draw_bank(core, top, bank, bi, y0, x_left, x_right, tracks)

    # spines joining a net's tracks across banks, and port labels
    nets = sorted({net for (_, net) in tracks})
    spine = spine_x
    for net in nets:
        ends = sorted(v[:2] for (bi, n), v in tracks.items() if n == net)
        ys = [y for y, _ in ends]
        if len(ys) > 1:
            width = 1.0 if net in RAILS else COLUMN
            h = RAIL if net in RAILS else TRACK
            core.shape(top, "Metal4", box(spine - width / 2, ys[0] - h / 2,
                                          spine + width / 2, ys[-1] + h / 2))
            for y, b in ends:
                core.shape(top, "Metal3", box(b, y - h / 2, spine + VPAD / 2, y + h / 2))
                for dy in ((-0.5, 0.5) if net in RAILS else (0.0,)):
                    core.shape(top, "Via3", square(spine, y + dy, VIA))
            spine += SPINE_PITCH + (1.0 if net in RAILS else 0.0)
    missing = [p for p in ports if not any(n == p for (_, n) in tracks)]
    if missing:
        raise SystemExit(f"vsine_core.py: ports with no device: {', '.join(missing)}")
    for p in ports:
        y, _, a = min(v for (bi, n), v in tracks.items() if n == p)
        h = RAIL if p in RAILS else TRACK
        core.shape(top, "Metal3.pin", box(a - VPAD / 2, y - h / 2, a + 0.5, y + h / 2))
        top.shapes(core.idx["Metal3.text"]).insert(db.Text(p, db.Trans(um(a), um(y))))

    top.flatten(-1, True)
    ly.write(out_path)
    bb = top.bbox()
    print(f"vsine_core.py: {len(banks)} banks, {bb.width() / 1000:.1f} x "
          f"{bb.height() / 1000:.1f} um, wrote {out_path}")


def draw_bank(core, top, bank, bi, y0, x_left, x_right, tracks):
    """One bank: ptap strip, NMOS row, ptap strip, channel of tracks, PMOS row, ntap strip."""
    nets_n = {d[k] for d in bank["n"] for k in (2, 3, 4)}
    nets_p = {d[k] for d in bank["p"] for k in (2, 3, 4)}
    signal = sorted((nets_n | nets_p) - set(RAILS))
    wf_n = max([core.device(d[1], d[6], d[7], d[8], False)[2] for d in bank["n"]] or [0])
    wf_p = max([core.device(d[1], d[6], d[7], d[8], True)[2] for d in bank["p"]] or [0])

    # ptap strip and the NMOS row above it
    ptap_y = y0 + 1.0
    tap_strip(core, top, x_left - 4.0, x_right, ptap_y, pwell=True)
    row_n = ptap_y + 2.2
    ptap_hi = row_n + wf_n + 1.2    # a second substrate tie above the NMOS row (LU.b: 20 um)
    chan0 = ptap_hi + 0.8 + 1.6
    y_avss = chan0 + RAIL / 2
    y_avdd = y_avss + RAIL + 1.0
    ys = {"avss": y_avss, "avdd": y_avdd}
    y = y_avdd + RAIL / 2 + 0.6 + TRACK / 2
    for net in signal:
        ys[net] = y
        y += TRACK_PITCH
    chan1 = y - TRACK_PITCH + TRACK / 2 + 0.6
    ntap_low = chan1 + 1.2          # well tie under the PMOS row
    row_p = ntap_low + 0.8 + wf_p + 1.8      # top edge of the PMOS actives
    ntap_y = row_p + 2.0

    # tracks: from the leftmost to the rightmost column of the net
    spans = {}

    def column(net, x, y_pin, layer):
        yt = ys[net]
        lo, hi = sorted((y_pin, yt))
        core.shape(top, layer, box(x - COLUMN / 2, lo - COLUMN / 2, x + COLUMN / 2,
                                   hi + COLUMN / 2))
        via = "Via2" if layer == "Metal2" else "Via3"
        if net in RAILS:
            core.shape(top, layer, box(x - COLUMN / 2, yt - RAIL / 2 + 0.1, x + COLUMN / 2,
                                       yt + RAIL / 2 - 0.1))
            for dy in (-0.5, 0.0, 0.5):
                core.shape(top, via, square(x, yt + dy, VIA))
        else:
            core.shape(top, via, square(x, yt, VIA))
        s = spans.setdefault(net, [x, x])
        s[0], s[1] = min(s[0], x), max(s[1], x)

    for row, pmos, y_row in (("n", False, row_n), ("p", True, row_p)):
        x = x_left
        for d in bank[row]:
            cell, pins, wf, width = core.device(d[1], d[6], d[7], d[8], pmos)
            ox = x - (GATE_X - 0.16)
            trans = db.Trans(db.Trans.M0, um(ox), um(y_row)) if pmos else \
                db.Trans(um(ox), um(y_row))
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            for px, py, role in pins:
                net = d[3] if role == "g" else (d[4] if role % 2 == 0 else d[2])
                yy = y_row - py if pmos else y_row + py
                column(net, ox + px, yy, "Metal4" if pmos else "Metal2")
            x += width + GAP
        print(f"vsine_core.py: bank {bi} {'PMOS' if pmos else 'NMOS'} row: "
              f"{len(bank[row])} devices, {x - x_left:.1f} um")
        if pmos and bank[row]:
            core.shape(top, "pSD", box(x_left - 0.3, row_p - wf_p - 0.4, x + 0.3, row_p + 0.4))

    # ties: ptap to avss by M2, ntap to avdd by M4, at both ends of the rows
    for xt in (x_left - 2.5, x_right - 1.0):
        for yt in (ptap_y + 0.4, ptap_hi + 0.4):
            core.shape(top, "Via1", square(xt, yt, VIA))
            column("avss", xt, yt, "Metal2")
        for yt in (ntap_y + 0.4, ntap_low + 0.4):
            for v, m in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
                core.shape(top, v, square(xt, yt, VIA))
                core.shape(top, m, box(xt - VPAD / 2, yt - 0.25, xt + VPAD / 2, yt + 0.25))
        column("avdd", xt, ntap_y + 0.4, "Metal4")
    tap_strip(core, top, x_left - 4.0, x_right, ptap_hi, pwell=True)
    tap_strip(core, top, x_left - 4.0, x_right, ntap_y, pwell=False)
    tap_strip(core, top, x_left - 4.0, x_right, ntap_low, pwell=False)

    # tracks, wells and thick oxide
    for net, (a, b) in spans.items():
        b = max(b, a + 1.0)
        h = RAIL if net in RAILS else TRACK
        core.shape(top, "Metal3", box(a - VPAD / 2, ys[net] - h / 2, b + VPAD / 2,
                                      ys[net] + h / 2))
        tracks[(bi, net)] = (ys[net], b, a)
    core.shape(top, "NWell", box(x_left - 4.0 - 1.0, ntap_low - 1.0, x_right + 1.0,
                                 ntap_y + 0.8 + 1.0))
    core.shape(top, "ThickGateOx", box(x_left - 4.0 - 0.6, ptap_y - 0.6, x_right + 0.6,
                                       ptap_hi + 0.8 + 0.6))
    core.shape(top, "ThickGateOx", box(x_left - 4.0 - 0.6, ntap_low - 0.6, x_right + 0.6,
                                       ntap_y + 0.8 + 0.6))
    return ntap_y + 0.8 + 3.0


def tap_strip(core, top, x0, x1, y, pwell):
    """A substrate (pwell) or well tie: Activ 0.8 um tall, contacts every 0.5 um, Metal1."""
    core.shape(top, "Activ", box(x0, y, x1, y + 0.8))
    if pwell:
        core.shape(top, "pSD", box(x0 - 0.2, y - 0.2, x1 + 0.2, y + 1.0))
    core.shape(top, "Metal1", box(x0, y + 0.1, x1, y + 0.7))
    n = int((x1 - x0 - 0.4) / 0.5)
    for k in range(n):
        core.shape(top, "Cont", square(x0 + 0.3 + 0.5 * k, y + 0.4, 0.16))


# Run as: klayout -zz -r layout/vsine_core.py [-rd out=GDS] [-rd cells=DIR]
out = globals().get("out", os.path.join(ROOT, "build/gds/vsine_core.gds"))
cells_dir = globals().get("cells", os.path.join(ROOT, "cells"))
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
draw("vsine_core", out, cells_dir)
