#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# The kit's MOS subcircuit recomputes as and ad from w and ng when as is at most 1e-50, which
# would add junction to a finger that Magic gave none. A zero area is written as this instead.
EMPTY_AREA = 1e-24
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def number(text):
    found = NUMBER.match(text)
    unit = found.group(2).lower() if found else None
    if unit not in SCALE:
        raise ValueError(f"value {text!r} not understood")
    return float(found.group(1)) * SCALE[unit]


def device(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) < 2:
        raise ValueError(f"device line {line.strip()!r} has no model")
    return words[0], nodes[:-1], nodes[-1], parameters


def merge(lines):
    """The netlist with every set of identical MOS fingers (same four nets, same sizes, junction
    areas and perimeters) written as one device with m fingers, which the model evaluates once.
    A finger whose drain and source are swapped joins the set in the other orientation."""
    out = []
    groups = {}
    cell = None
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not handled")
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
        if not line[:1].upper() == "X":
            out.append(line)
            continue
        name, nodes, model, parameters = device(line)
        if model not in MOS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise ValueError(f"MOS line {line.strip()!r} has {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        parameters = {key: number(value) for key, value in parameters.items()}
        if source < drain:
            drain, source = source, drain
            for first, second in (("as", "ad"), ("ps", "pd")):
                parameters[first], parameters[second] = parameters.get(second, 0.0), parameters.get(first, 0.0)
        if "as" in parameters and parameters["as"] <= 1e-50:
            parameters["as"] = EMPTY_AREA
        count = parameters.pop("m", 1.0)
        key = (cell, model, drain, gate, source, bulk, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "at": len(out)}
            out.append(None)
        groups[key]["count"] += count
    for (_, model, drain, gate, source, bulk, parameters), group in groups.items():
        figures = " ".join(f"{key}={value:.6g}" for key, value in parameters)
        out[group["at"]] = f"{group['name']} {drain} {gate} {source} {bulk} {model} {figures} m={group['count']:g}"
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {source.name} with parallel MOS fingers merged by layout/merge_fingers.py"
    target.write_text("\n".join([header] + merged) + "\n")


if __name__ == "__main__":
    main()
