"""Flat MOS list of a cell from the project's hand-written SPICE."""

import re

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def read_subckts(paths):
    """{name: (ports, defaults, lines)} from SPICE files, continuation lines joined."""
    cells = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = (ports, defaults, [])
                cells[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None:
                current[2].append(words)
    return cells


def evaluate(value, params):
    """A size: a number, or {name} of a subcircuit parameter."""
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        inner = value[1:-1].strip()
        return evaluate(params[inner], params) if isinstance(params[inner], str) else params[inner]
    return number(value)


def flatten(cells, name, prefix="", nets=None, overrides=None):
    """[(path, model, d, g, s, b, w, l, ng)] of every MOS below cell `name`."""
    ports, defaults, body = cells[name]
    params = dict(defaults)
    params.update(overrides or {})
    params = {k: (evaluate(v, params) if isinstance(v, str) else v) for k, v in params.items()}
    nets = nets or {p: p for p in ports}

    def net(n):
        return nets.get(n, prefix + n)

    out = []
    for words in body:
        inst = words[0]
        pins = [w for w in words[1:] if "=" not in w]
        kv = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        kind = inst[0].lower()
        if kind == "x" and pins[-1] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            d, g, s, b = (net(p) for p in pins[:4])
            size = {k: evaluate(v, params) for k, v in kv.items()}
            out.append((prefix + inst, pins[-1], d, g, s, b, size["w"], size["l"],
                        int(size.get("ng", 1))))
        elif kind == "x" and pins[-1] in cells:
            sub = pins[-1]
            sub_ports = cells[sub][0]
            mapping = {p: net(n) for p, n in zip(sub_ports, pins[:-1])}
            out += flatten(cells, sub, prefix + inst + "/", mapping, kv)
        elif kind == "x":
            raise ValueError(f"{prefix}{inst}: {pins[-1]} is not a MOS of the drawn core")
    return out
