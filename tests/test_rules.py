"""Tests of layout/rules.py (LU.b and wide-metal spacing) on small layouts written here."""

import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

TIE = {"Activ": [(0, 0, 1, 1)], "pSD": [(0, 0, 1, 1)]}  # a substrate tie at the origin
BASE = {**TIE, "Metal1": [(0, 0, 0.2, 5)]}  # the smallest layout that every rule can run on


def gds(path, shapes, top="vsine_core", child=None):
    """Write shapes {layer name: [(x1, y1, x2, y2) um]} into top; child's shapes go into a
    subcell placed at (0, 0), so that flattening is exercised."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for target, content in ((cell, shapes), (ly.create_cell("sub") if child else None, child)):
        for name, boxes in (content or {}).items():
            li = ly.layer(*rules.LAYERS[name])
            for b in boxes:
                target.shapes(li).insert(db.DBox(*b))
    if child:
        cell.insert(db.CellInstArray(ly.cell("sub").cell_index(), db.Trans()))
    ly.write(str(path))
    return str(path)


def merge(*dicts):
    out = {}
    for d in dicts:
        for k, v in d.items():
            out[k] = out.get(k, []) + v
    return out


def measure(tmp_path, shapes, child=None):
    """(lines, exit code) of rules.check on a layout with shapes."""
    return rules.check(gds(tmp_path / "t.gds", shapes, child=child), "vsine_core")


def count(lines, rule):
    """The number of violations that the report gives for rule."""
    for line in lines:
        m = re.match(rf"{re.escape(rule)}\s.*: (\d+) violations", line)
        if m:
            return int(m.group(1))
    raise AssertionError(f"{rule} not measured: {lines}")


def lu_distance(lines):
    m = re.search(r"largest N\+ to tie distance ([\d.]+) um", "\n".join(lines))
    return float(m.group(1))


# LU.b: N+ Activ (no pSD) in the substrate, beside the tie at x = 0..1.

@pytest.mark.parametrize("gap, fails", [(19, False), (21, True)])
def test_lub_strip_on_each_side_of_20um(tmp_path, gap, fails):
    lines, code = measure(tmp_path, merge(BASE, {"Activ": [(1 + gap - 0.5, 0, 1 + gap, 1)]}))
    assert count(lines, "LU.b") == int(fails) and code == int(fails)
    assert lu_distance(lines) == pytest.approx(gap, abs=0.02)


def test_lub_every_part_of_a_long_area_counts(tmp_path):
    # Near end 9 um from the tie, far end 21 um: only the last micron is beyond 20 um.
    lines, code = measure(tmp_path, merge(BASE, {"Activ": [(10, 0, 22, 1)]}))
    assert count(lines, "LU.b") == 1 and code == 1
    assert lu_distance(lines) == pytest.approx(21, abs=0.02)
    assert "(21.000, 0.000)-(22.000, 1.000)" in "\n".join(lines)
    lines, code = measure(tmp_path, merge(BASE, {"Activ": [(10, 0, 20.5, 1)]}))
    assert count(lines, "LU.b") == 0 and code == 0


def test_lub_distance_is_euclidean(tmp_path):
    # A corner 15 um off in x and in y is 21.2 um away: a square metric would pass it.
    lines, code = measure(tmp_path, merge(BASE, {"Activ": [(12, 12, 16, 16)]}))
    assert count(lines, "LU.b") == 1 and code == 1
    assert lu_distance(lines) == pytest.approx(15 * 2 ** 0.5, abs=0.02)
    lines, code = measure(tmp_path, merge(BASE, {"Activ": [(12, 12, 14, 14)]}))  # 18.4 um
    assert code == 0 and lu_distance(lines) == pytest.approx(13 * 2 ** 0.5, abs=0.02)


def test_lub_tie_inside_nwell_does_not_count(tmp_path):
    shapes = merge(BASE, {"Activ": [(6, 0, 7, 1)]})
    lines, code = measure(tmp_path, merge(shapes, {"NWell": [(-1, -1, 2, 2)]}))
    assert count(lines, "LU.b") == 1 and code == 1 and "no tie" in lines[1]
    lines, code = measure(tmp_path, shapes)
    assert code == 0 and lu_distance(lines) == pytest.approx(6, abs=0.02)


def test_lub_nplus_inside_nwell_is_not_checked(tmp_path):
    # An N+ tap in an NWell 50 um away is not in the substrate; pSD over Activ is no N+.
    shapes = merge(BASE, {"Activ": [(50, 0, 51, 1), (0, 50, 1, 51)], "NWell": [(49, -1, 52, 2)],
                          "pSD": [(0, 50, 1, 51)]})
    lines, code = measure(tmp_path, shapes)
    assert code == 0 and count(lines, "LU.b") == 0


def test_lub_kit_derivation_blocks(tmp_path):
    # nSD:block over Activ makes no N+ either; PWell:block takes the substrate away.
    shapes = merge(BASE, {"Activ": [(50, 0, 51, 1), (0, 50, 1, 51)],
                          "nSD:block": [(49, 0, 52, 1)], "PWell:block": [(-1, 49, 2, 52)]})
    lines, code = measure(tmp_path, shapes)
    assert code == 0 and count(lines, "LU.b") == 0


def test_lub_flattens_the_hierarchy(tmp_path):
    # The tie sits in a subcell: the N+ 6 um away passes only if the subcell is read.
    shapes = {"Activ": [(6, 0, 7, 1)], "Metal1": [(0, 0, 0.2, 5)]}
    lines, code = measure(tmp_path, shapes, child=TIE)
    assert code == 0 and lu_distance(lines) == pytest.approx(6, abs=0.02)


def test_lub_no_nplus_and_no_psd(tmp_path):
    lines, code = measure(tmp_path, BASE)
    assert code == 0 and "no N+ in the substrate" in lines[1]
    lines, code = measure(tmp_path, {"Activ": [(0, 0, 1, 1)], "Metal1": [(0, 0, 0.2, 5)]})
    assert code == 1 and count(lines, "LU.b") == 1 and "no tie" in lines[1]


# Wide-metal spacing: line A from (0, 0) to (w, 10), line B at space s to its right over run r.

def pair(layer, w, s, r, wb=None, length=10):
    wb = w if wb is None else wb
    return {layer: [(0, 0, w, length), (w + s, 0, w + s + wb, r)]}


@pytest.mark.parametrize("s, r, fails", [(0.23, 2, True), (0.25, 2, False), (0.23, 0.8, False)])
def test_metal2_wide_space(tmp_path, s, r, fails):
    lines, code = measure(tmp_path, merge(BASE, pair("Metal2", 0.5, s, r)))
    assert count(lines, "M2.e") == int(fails) and code == int(fails)


def test_narrow_lines_are_not_this_rule(tmp_path):
    lines, code = measure(tmp_path, merge(BASE, pair("Metal2", 0.2, 0.21, 2)))
    assert count(lines, "M2.e") == 0 and code == 0


def test_one_wide_line_is_enough(tmp_path):
    lines, code = measure(tmp_path, merge(BASE, pair("Metal2", 0.5, 0.23, 2, wb=0.2)))
    assert count(lines, "M2.e") == 1 and code == 1


@pytest.mark.parametrize("layer, rule", [("Metal3", "M3.e"), ("Metal4", "M4.e"),
                                         ("Metal5", "M5.e")])
def test_metal3_to_5_wide_space(tmp_path, layer, rule):
    lines, code = measure(tmp_path, merge(BASE, pair(layer, 0.5, 0.23, 2)))
    assert count(lines, rule) == 1 and code == 1
    lines, code = measure(tmp_path, merge(BASE, pair(layer, 0.5, 0.25, 2)))
    assert count(lines, rule) == 0 and code == 0


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal2", "M2.f"),
                                         ("Metal5", "M5.f")])
@pytest.mark.parametrize("s, r, fails", [(0.59, 11, True), (0.61, 11, False), (0.59, 9, False)])
def test_10um_rule(tmp_path, layer, rule, s, r, fails):
    lines, code = measure(tmp_path, merge(BASE, pair(layer, 11, s, r, length=20)))
    assert count(lines, rule) == int(fails) and code == int(fails)


def test_10um_rule_needs_a_10um_line(tmp_path):
    lines, code = measure(tmp_path, merge(BASE, pair("Metal2", 9, 0.59, 11, length=20)))
    assert count(lines, "M2.f") == 0 and code == 0


@pytest.mark.parametrize("s, w, fails", [(0.21, 0.35, True), (0.23, 0.35, False),
                                         (0.21, 0.28, False)])
def test_metal1_wide_space(tmp_path, s, w, fails):
    shapes = {**TIE, "Metal1": [(0, 0, w, 10), (w + s, 0, w + s + 0.2, 2)]}
    lines, code = measure(tmp_path, shapes)
    assert count(lines, "M1.e") == int(fails) and code == int(fails)


@pytest.mark.parametrize("s, r, fails", [(4.9, 60, True), (5.1, 60, False), (4.9, 40, False)])
def test_topmetal2_wide_space(tmp_path, s, r, fails):
    lines, code = measure(tmp_path, merge(BASE, pair("TopMetal2", 6, s, r, length=80)))
    assert count(lines, "TM2.bR") == int(fails) and code == int(fails)


def test_topmetal2_inside_ind_is_not_checked(tmp_path):
    shapes = merge(BASE, pair("TopMetal2", 6, 4.9, 60, length=80), {"IND": [(-1, -1, 18, 81)]})
    lines, code = measure(tmp_path, shapes)
    assert count(lines, "TM2.bR") == 0 and code == 0


def test_absent_upper_metals_are_reported_not_measured(tmp_path):
    lines, code = measure(tmp_path, BASE)
    assert code == 0 and count(lines, "M1.e") == 0
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        assert any(f"not measured ({name} absent)" in line for line in lines)


def test_wide_space_function():
    def region(*boxes):
        return db.Region([db.Box(*b) for b in boxes])
    a, b = (0, 0, 500, 10000), (730, 0, 1230, 2000)
    assert rules.wide_space(region(a, b), 240, 390, 1000).count() == 1
    assert rules.wide_space(region(a, b), 230, 390, 1000).count() == 0
    assert rules.wide_space(region(a, (730, 0, 1230, 1000)), 240, 390, 1000).count() == 0


def test_lub_function():
    ties, nplus = db.Region(db.Box(0, 0, 1000, 1000)), db.Region(db.Box(10000, 0, 22000, 1000))
    far, dist = rules.lu_b(nplus, ties, 20000, 10)
    assert far.count() == 1 and far.bbox() == db.Box(21000, 0, 22000, 1000)
    assert dist == pytest.approx(21000, abs=20)


# The input: each case that cannot run exits 2.

def test_missing_gds(tmp_path):
    with pytest.raises(rules.CannotRun, match="no such file"):
        rules.check(str(tmp_path / "none.gds"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(rules.CannotRun, match="cannot read"):
        rules.check(str(path))


def test_empty_or_truncated_file(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    data = open(gds(tmp_path / "t.gds", merge(BASE, pair("Metal2", 0.5, 0.23, 2))), "rb").read()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2])
    for name in ("empty.gds", "cut.gds"):
        with pytest.raises(rules.CannotRun, match="cannot read"):
            rules.check(str(tmp_path / name))


def test_no_such_top_cell(tmp_path):
    with pytest.raises(rules.CannotRun, match="no cell other"):
        rules.check(gds(tmp_path / "t.gds", BASE), "other")


def test_no_activ_or_no_metal1(tmp_path):
    with pytest.raises(rules.CannotRun, match="Activ absent"):
        measure(tmp_path, {"Metal1": [(0, 0, 0.2, 5)]})
    with pytest.raises(rules.CannotRun, match="Metal1 absent"):
        measure(tmp_path, TIE)


def test_empty_layout(tmp_path):
    with pytest.raises(rules.CannotRun, match="empty"):
        measure(tmp_path, {})
    path = tmp_path / "none.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.CannotRun, match="no cell"):
        rules.check(str(path))


def test_several_top_cells_need_top(tmp_path):
    path = gds(tmp_path / "t.gds", BASE)
    ly = db.Layout()
    ly.read(path)
    ly.create_cell("second")
    ly.write(path)
    with pytest.raises(rules.CannotRun, match="give --top"):
        rules.check(path)
    assert rules.check(path, "vsine_core")[1] == 0


# The command line.

def run(*args):
    r = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout


def test_cli_pass_fail(tmp_path):
    code, out = run(gds(tmp_path / "ok.gds", BASE), "--top", "vsine_core")
    assert code == 0 and "RESULT: PASS" in out
    code, out = run(gds(tmp_path / "bad.gds", merge(BASE, pair("Metal2", 0.5, 0.23, 2),
                                                     {"Activ": [(22, 0, 23, 1)]})))
    assert code == 1 and "RESULT: FAIL (2 violations)" in out
    assert "largest N+ to tie distance 22.00 um" in out and "Metal2 at (0.500, 0.000)" in out


def test_cli_cannot_run(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(random.Random(2).randbytes(1000))
    cases = [[str(tmp_path / "none.gds")], [str(junk)],
             [gds(tmp_path / "t.gds", BASE), "--top", "other"],
             [gds(tmp_path / "m.gds", {"Metal1": [(0, 0, 0.2, 5)]})]]
    for args in cases:
        code, out = run(*args)
        assert code == 2 and "CANNOT RUN" in out, (args, out)
