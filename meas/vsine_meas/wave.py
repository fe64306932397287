"""Reader for ngspice `wrdata` files.

The benches write waveforms with

    set wr_singlescale
    set wr_vecnames
    wrdata osc.dat i3 vcoil iavdd idvdd ven

and ngspice then writes one header line of names, the scale first ("time" for a
transient, "frequency" for an AC run), then one row of numbers per point:

     time            i3              vcoil           ...
     0.00000000e+00  1.25538135e-09  0.00000000e+00  ...

A complex vector (AC) written as such gives two adjacent columns of the same name,
real part then imaginary part; they are returned as NAME_re and NAME_im.  Without
wr_singlescale the scale is repeated before every vector, and without wr_vecnames
there is no header: both are refused with a message naming the missing setting.
"""

import math
import os
import re

import numpy as np


class MeasError(ValueError):
    """An input that cannot give a figure (missing, garbled, or out of range)."""


class Wave:
    """Named numpy columns of one wrdata file; the scale is the first column."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self._cols = {n: data[:, i].copy() for i, n in enumerate(self.names)}

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self._cols[self.names[0]]

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return name in self._cols

    def __getitem__(self, name):
        try:
            return self._cols[name]
        except KeyError:
            raise MeasError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})"
            ) from None

    def require(self, *names):
        """Raise MeasError naming every column in `names` that is missing."""
        missing = [n for n in names if n not in self._cols]
        if missing:
            raise MeasError(
                f"{self.path}: missing column(s) {' '.join(missing)} "
                f"(columns: {' '.join(self.names)})"
            )


_ENOTE = re.compile(r"[+-]?\d\.(\d+)[eE][+-]\d+")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _name_columns(path, raw):
    """Turn header words into unique column names (complex pairs -> _re/_im)."""
    names = []
    i = 0
    while i < len(raw):
        n = raw[i]
        if i + 1 < len(raw) and raw[i + 1] == n and i > 0:
            names += [n + "_re", n + "_im"]
            i += 2
        else:
            names.append(n)
            i += 1
    scale = names[0]
    if scale in names[1:]:
        raise MeasError(
            f"{path}: the scale '{scale}' is repeated in the header; "
            "write the file with 'set wr_singlescale'"
        )
    seen = set()
    for n in names:
        if n in seen:
            raise MeasError(f"{path}: column '{n}' appears twice in the header")
        seen.add(n)
    return names


def read_wave(path, required=(), min_points=3, scale=None):
    """Read an ngspice wrdata file and return a Wave.

    path       -- the file
    required   -- column names that must be present
    min_points -- fewer rows than this is an error
    scale      -- if given, the expected name of the first column ("time", "frequency")

    The scale must rise strictly from row to row.  Every value must be a finite number,
    every row must have as many values as the header has names, every value must be
    written like the first (ngspice's %.Ne, one N a file: a value cut short is not), and
    the file must end with a line end (ngspice ends every row with one).
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    lines = text.splitlines()
    if text and not text.endswith("\n"):
        raise MeasError(f"{path}: the last line (line {len(lines)}) does not end: "
                        "the file is cut short")
    lines = [(k + 1, ln) for k, ln in enumerate(lines) if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")

    first_no, first = lines[0]
    raw = first.split()
    if all(_is_number(w) for w in raw):
        raise MeasError(
            f"{path}: line {first_no} is numbers, not a header of names; "
            "write the file with 'set wr_vecnames'"
        )
    if any(_is_number(w) for w in raw):
        raise MeasError(f"{path}: line {first_no}: header mixes names and numbers")
    if len(raw) < 2:
        raise MeasError(f"{path}: header has no data column after the scale")
    names = _name_columns(path, raw)
    if scale is not None and names[0] != scale:
        raise MeasError(f"{path}: first column is '{names[0]}', expected '{scale}'")

    ncol = len(names)
    digits = None            # ngspice writes every value as %.Ne with one N a file
    rows = []
    row_lines = []
    for no, ln in lines[1:]:
        words = ln.split()
        if len(words) != ncol:
            raise MeasError(
                f"{path}: line {no} has {len(words)} values, the header names {ncol}"
            )
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise MeasError(f"{path}: line {no} is not numeric: {ln.strip()[:60]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasError(f"{path}: line {no} holds a non-finite value: {ln.strip()[:60]!r}")
        for w in words:
            m = _ENOTE.fullmatch(w)
            if digits is None and m:
                digits = len(m.group(1))
            if not m or len(m.group(1)) != digits:
                raise MeasError(f"{path}: line {no}: value {w!r} is not written as the "
                                f"others (d.{'d' * (digits or 8)}e+dd): cut or edited")
        rows.append(vals)
        row_lines.append(no)

    if len(rows) < min_points:
        raise MeasError(f"{path}: {len(rows)} data rows, at least {min_points} needed")
    data = np.asarray(rows, dtype=float)
    s = data[:, 0]
    bad = np.nonzero(np.diff(s) <= 0)[0]
    if bad.size:
        k = bad[0]
        raise MeasError(
            f"{path}: {names[0]} does not rise at line {row_lines[k + 1]} "
            f"({s[k]:.9g} then {s[k + 1]:.9g})"
        )
    w = Wave(path, names, data)
    w.require(*required)
    return w
