#!/usr/bin/env python3
# ==============================================================================
# device_sigma.py      threshold mismatch of every MOSFET in a netlist
# ==============================================================================
"""Lists every nfet_01v8 and pfet_01v8 of the given subcircuit files, flattened
through their subcircuit instances and parameters, with its W, L, area and
threshold sigma from the kit's mismatch terms."""

import argparse
import math
import re
import sys
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Pelgrom terms of the kit's models, mV um
NFET_AVT = 3.356
PFET_AVT = 5.856


class NetlistError(ValueError):
    pass


def nfet_factor(w, l):
    """Geometry factor that the kit's nfet_01v8 applies to its whole delvto."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_mv(kind, w, l, mult=1.0):
    """Threshold sigma in mV of one device, w and l in um."""
    if w <= 0 or l <= 0 or mult <= 0:
        raise NetlistError(f"size w={w} l={l} mult={mult} is not positive")
    if kind == "nfet":
        return NFET_AVT / math.sqrt(w * l * mult) * nfet_factor(w, l)
    if kind == "pfet":
        return PFET_AVT / math.sqrt(w * l * mult)
    raise NetlistError(f"unknown device kind {kind!r}")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def split_card(words):
    """Positional words and parameters of a card."""
    positional, params = [], {}
    for word in words:
        key, sep, value = word.partition("=")
        if sep:
            if not value:
                raise NetlistError(f"empty parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"word {word!r} after the parameters")
        else:
            positional.append(word)
    return positional, params


def evaluate(value, scope):
    text = value.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not re.fullmatch(r"[0-9A-Za-z_.+\-*/() ]+", text):
        raise NetlistError(f"unreadable value {value!r}")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {value!r}: {error}") from None


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"there is no file {path}")
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current['name']}")
                ports, defaults = split_card(words[2:])
                current = {"name": words[1], "ports": ports, "defaults": defaults,
                           "cards": [], "file": path.name}
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif current is not None and head.startswith("x"):
                current["cards"].append(words)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    return subcircuits


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(subcircuits, name, scope=None, prefix=""):
    cell = subcircuits[name]
    local = {key: evaluate(value, {}) for key, value in cell["defaults"].items()}
    local.update(scope or {})
    devices = []
    for words in cell["cards"]:
        positional, params = split_card(words)
        if len(positional) < 2:
            raise NetlistError(f"{name}: card without a model: {' '.join(words)}")
        model = positional[-1]
        path = prefix + positional[0]
        if model in (NFET, PFET):
            if len(positional) != 6:
                raise NetlistError(f"{name}: MOS card without four nets: {' '.join(words)}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{name}: MOS card without {key}: {' '.join(words)}")
            w = evaluate(params["w"], local)
            l = evaluate(params["l"], local)
            mult = evaluate(params.get("mult", "1"), local)
            count = evaluate(params.get("m", "1"), local)
            kind = "nfet" if model == NFET else "pfet"
            devices.append({"path": path, "kind": kind, "w": w, "l": l,
                            "nf": int(evaluate(params.get("nf", "1"), local)),
                            "m": count, "area": w * l * mult,
                            "sigma_mv": sigma_mv(kind, w, l, mult),
                            "drain": positional[1], "gate": positional[2], "source": positional[3]})
        elif model in subcircuits:
            inner = {key: evaluate(value, local) for key, value in params.items()}
            devices += flatten(subcircuits, model, inner, path + ".")
        elif model.startswith("sky130_fd_pr__"):
            continue
        else:
            raise NetlistError(f"{name}: {positional[0]} calls unknown subcircuit {model}")
    return devices


def top_cells(subcircuits):
    called = set()
    for cell in subcircuits.values():
        for words in cell["cards"]:
            positional, _ = split_card(words)
            called.add(positional[-1])
    return [name for name in subcircuits if name not in called]


def table(paths, cells=None):
    subcircuits = read_subcircuits(paths)
    names = cells or top_cells(subcircuits)
    rows = []
    for name in names:
        if name not in subcircuits:
            raise NetlistError(f"there is no subcircuit {name}")
        for device in flatten(subcircuits, name):
            rows.append(dict(device, cell=name))
    if not rows:
        raise NetlistError("no MOSFET found")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cell", action="append", help="top subcircuit, default every uncalled one")
    args = parser.parse_args(argv)
    try:
        rows = table(args.netlists, args.cell)
    except NetlistError as error:
        print(f"device_sigma: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':<10} {'device':<14} {'kind':<5} {'w_um':>7} {'l_um':>6} {'nf':>3} "
          f"{'area_um2':>9} {'sigma_mv':>9}")
    for row in rows:
        print(f"{row['cell']:<10} {row['path']:<14} {row['kind']:<5} {row['w']:>7.3g} {row['l']:>6.3g} "
              f"{row['nf']:>3d} {row['area']:>9.3g} {row['sigma_mv']:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
