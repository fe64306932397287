"""LU.b and wide-metal spacing on a GDS"""
import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {  # name: (layer, datatype), from the kit's layers_def.drc
    "Activ": (1, 0), "nSD:block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell:block": (46, 21),
    "Metal4": (50, 0), "DigiSub": (60, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")
LU_B = 20.0  # um, kit LU_b
# (rule, layer, space, width, run) in um: a violation is a space below `space` beside a line
# wider than `width`, over a run longer than `run`.
# The numbers agree with the kit's sg13g2_tech_default.json (M1_e, M1_f, Mn_e, Mn_f, TM2_bR).
# TM2.bR is a recommended rule in the kit ("Not checked within IND regions"): as in its deck,
# TopMetal2 inside IND does not count as a wide line.
WIDE = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
WIDE += [(f"M{n}.{x}", f"Metal{n}", s, w, r) for n in range(2, 6)
         for x, s, w, r in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
PLACES = 5  # violations listed by place


class CannotRun(Exception):
    pass


def load(path, top=None):
    """Read the GDS and return (layout, top cell); CannotRun when that is impossible."""
    if not os.path.isfile(path):
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CannotRun(f"cannot read {path}: {str(e).splitlines()[0]}")
    if top:
        if not layout.has_cell(top):
            raise CannotRun(f"no cell {top} in {path}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"{path} holds no cell")
        if len(tops) != 1:
            raise CannotRun(f"{len(tops)} top cells in {path}: give --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise CannotRun(f"cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, name):
    """The flattened, merged shapes of one layer, or None when the layer has none."""
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return None
    r = db.Region(cell.begin_shapes_rec(li)).merged()
    return None if r.is_empty() else r


def derive_lub(layout, cell):
    """(N+ in the substrate, ties) as in the kit's ihp-sg13g2.drc."""
    def get(name):
        r = region(layout, cell, name)
        return db.Region() if r is None else r
    digisub = get("DigiSub")
    rim = digisub - digisub.sized(-1)  # the kit's digisub_gap (1 nm: 1 dbu)
    pwell = db.Region(cell.bbox()) - get("NWell") - get("PWell:block") - rim
    activ, psd = get("Activ"), get("pSD")
    nplus = (activ - (psd + get("nSD:block"))) & pwell
    return nplus, activ & psd & pwell


def disk(r, n=256):
    """A polygon with n corners on the circle of radius r (dbu)."""
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)),
                                round(r * math.sin(2 * math.pi * k / n))) for k in range(n)])


def beyond(nplus, ties, r):
    """The parts of nplus farther than r (dbu) from every tie."""
    if ties.is_empty():
        return nplus.merged()
    return (nplus - ties.minkowski_sum(disk(r))).merged()


def lu_b(nplus, ties, limit, tol):
    """LU.b on regions in dbu: (far parts beyond limit, largest N+ to tie distance or None).
    The distance is found to within tol by bisection; it is inf when there is no tie."""
    far = beyond(nplus, ties, limit)
    if nplus.is_empty():
        return far, None
    if ties.is_empty():
        return far, math.inf
    lo, hi = (0, limit) if far.is_empty() else (limit, (nplus + ties).bbox().perimeter())
    while hi - lo > tol:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if beyond(nplus, ties, mid).is_empty() else (mid, hi)
    return far, hi


def wide_space(metal, space, width, run, exclude=None):
    """Markers (merged) where metal is nearer than space to a part of a line wider than width,
    over a projected run longer than run; all in dbu. The kit's decks use the same opening and
    projection_limits(run + 1 nm, nil); their metric is Euclidean, here it is Projection (the
    markers then cover the run only; the same places are found)."""
    lines = metal - exclude if exclude is not None else metal
    h = width // 2
    wide = lines.sized(-h).sized(h)  # a line of exactly `width` vanishes: wider than, not equal
    # Unshielded: the metal's own edges lie on the wide part's and would shield every pair. The
    # kit's `sep` is shielded, and its run_drc.py (tables metal1, metaln, topmetal2) reports
    # nothing for 0.5 um Metal2 lines 0.23 um apart over 2 um, nor for the Metal1 and TopMetal2
    # cases of tests/test_rules.py: this script finds them.
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1,
                                   None, False)
    return pairs.polygons().merged()


def um(box, dbu):
    b = box.to_dtype(dbu)
    return f"({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f})"


def check(path, top=None):
    """Measure every rule; return (report lines, exit code). Raises CannotRun."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    d = lambda v: round(v / dbu)  # noqa: E731
    regions = {n: region(layout, cell, n) for n in LAYERS}
    missing = [n for n in REQUIRED if regions[n] is None]
    if missing:
        raise CannotRun(f"layer {', '.join(missing)} absent in {cell.name}")
    lines, bad = [f"rules: {path}, top cell {cell.name}"], 0

    nplus, ties = derive_lub(layout, cell)
    far, dist = lu_b(nplus, ties, d(LU_B), d(0.01))
    figure = ("no N+ in the substrate" if dist is None else "no tie" if dist == math.inf
              else f"largest N+ to tie distance {dist * dbu:.2f} um")
    lines.append(f"LU.b   N+ to tie <= {LU_B:g} um: {far.count()} violations; {figure}")
    lines += [f"       beyond {LU_B:g} um: {um(p.bbox(), dbu)}" for p in list(far.each())[:PLACES]]
    bad += far.count()

    for rule, name, space, width, run in WIDE:
        head = f"{rule:6} space >= {space:g} um beside width > {width:g} um, run > {run:g} um:"
        if regions[name] is None:
            lines.append(f"{head} not measured ({name} absent)")
            continue
        exclude = regions["IND"] if name == "TopMetal2" else None
        marks = wide_space(regions[name], d(space), d(width), d(run), exclude)
        lines.append(f"{head} {marks.count()} violations")
        lines += [f"       {name} at {um(p.bbox(), dbu)}" for p in list(marks.each())[:PLACES]]
        bad += marks.count()
    lines.append(f"RESULT: {'FAIL' if bad else 'PASS'} ({bad} violations)")
    return lines, 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS.")
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the only top cell)")
    a = ap.parse_args(argv)
    try:
        lines, code = check(a.gds, a.top)
    except CannotRun as e:
        print(f"rules: CANNOT RUN: {e}")
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
