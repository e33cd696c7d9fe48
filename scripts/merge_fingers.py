#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py     parallel MOS fingers of an extracted netlist as one
# ==============================================================================
"""Writes an extracted subcircuit with every set of parallel MOS fingers (same
model, gate, bulk, size and the same two channel nets in either order) as one
instance with m and mult set to the finger count. Fingers keep their own
junction areas on average, and mult keeps the kit's mismatch per finger."""

import sys
from pathlib import Path

AREA_PAIRS = (("ad", "as"), ("pd", "ps"))
AREAS      = ("ad", "as", "pd", "ps")
COUNTS     = ("m", "mult")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, channel and gate nets, bulk, model and parameters of an X card
    that calls a kit MOS model, or None for any other card."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    model_index = next((i for i, word in enumerate(words) if "=" not in word and "fet_" in word), None)
    if model_index is None:
        return None
    if model_index != 5:
        raise NetlistError(f"MOS card without four nets: {line}")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS card without {key}: {line}")
    for key in AREAS:
        params[key] = float(params.get(key, 0.0))
    count = float(params.pop("m", 1))
    params.pop("mult", None)
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
            "bulk": words[4], "model": words[5], "params": params, "count": count}


def group_key(device):
    fixed = tuple(sorted((k, v) for k, v in device["params"].items() if k not in AREAS))
    channel = frozenset((device["drain"], device["source"]))
    return (device["model"], device["gate"], device["bulk"], channel, fixed)


def oriented_areas(device, drain):
    """Junction areas of a finger seen with drain on the given net."""
    params = device["params"]
    if device["drain"] == drain:
        return [params[k] for k in AREAS]
    return [params["as"], params["ad"], params["ps"], params["pd"]]


def merged_card(devices):
    first = devices[0]
    total = sum(device["count"] for device in devices)
    areas = [0.0] * len(AREAS)
    for device in devices:
        for index, value in enumerate(oriented_areas(device, first["drain"])):
            areas[index] += value * device["count"]
    params = {k: v for k, v in first["params"].items() if k not in AREAS}
    params.update({k: areas[i] / total for i, k in enumerate(AREAS)})
    words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    words += [f"{k}={v:.6g}" if k in AREAS else f"{k}={v}" for k, v in params.items()]
    if total != 1:
        count = f"{total:g}"
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def merge(text):
    """The netlist text with parallel fingers merged, and the counts of MOS
    cards before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    groups, order = {}, []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append((index, device))

    first_index = {index: key for index, key in order}
    dropped = {index for members in groups.values() for index, _ in members[1:]}
    out = []
    for index, line in enumerate(lines):
        if index in first_index:
            out.append(merged_card([device for _, device in groups[first_index[index]]]))
        elif index not in dropped:
            out.append(line)
    before = sum(len(members) for members in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    text, before, after = merge(source.read_text())
    if before == 0:
        raise SystemExit(f"{source}: no MOS cards")
    header = f"* generated by scripts/merge_fingers.py from {source.name}, {before} MOS cards as {after}\n"
    target.write_text(header + text)
    print(f"{target}: {before} MOS cards as {after}")


if __name__ == "__main__":
    main(sys.argv)
