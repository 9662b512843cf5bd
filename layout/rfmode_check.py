#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import MOS, number  # noqa: E402


def joined(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before the first line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.split(";")[0])
    return lines


def key(model, length, width):
    """Device class of one finger: model, L and W rounded to 1 nm."""
    return model, round(length * 1e9), round(width * 1e9)


def extracted_fingers(text, top):
    """{(model, L, W): {rfmode: count}} of the MOS fingers under the top cell of KLayout's netlist."""
    cells, current = {}, None
    for line in joined(text):
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            current = cells.setdefault(words[1].lower(), {"devices": [], "children": []})
        elif keyword == ".ENDS":
            current = None
        elif current is None:
            continue
        elif keyword.startswith("M"):
            parameters = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or "l" not in parameters or "w" not in parameters:
                raise ValueError(f"MOS line {line!r} not understood")
            rfmode = int(number(parameters.get("rfmode", "0")))
            current["devices"].append((key(nodes[4], number(parameters["l"]), number(parameters["w"])), rfmode))
        elif keyword.startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise ValueError(f"instance line {line!r} has no cell")
            current["children"].append(nodes[-1].lower())
    if top.lower() not in cells:
        raise ValueError(f"top cell {top} not found in the extracted netlist")

    counts = {}

    def walk(name, depth=0):
        if depth > 20:
            raise ValueError(f"cell {name} nests too deep")
        cell = cells.get(name)
        if cell is None:
            return
        for device, rfmode in cell["devices"]:
            if device[0] in MOS:
                counts.setdefault(device, {}).setdefault(rfmode, 0)
                counts[device][rfmode] += 1
        for child in cell["children"]:
            walk(child, depth + 1)

    walk(top.lower())
    return counts


def schematic_fingers(text, cell):
    """{(model, L, W): {rfmode: count}} of the MOS fingers in one subcircuit of a schematic."""
    counts, inside, found = {}, False, False
    for line in joined(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1] not in MOS:
                continue
            parameters = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
            fingers = int(number(parameters.get("ng", "1")))
            copies = int(number(parameters.get("m", "1")))
            device = key(nodes[-1], number(parameters["l"]), number(parameters["w"]) / fingers)
            rfmode = int(number(parameters.get("rfmode", "0")))
            counts.setdefault(device, {}).setdefault(rfmode, 0)
            counts[device][rfmode] += fingers * copies
    if not found:
        raise ValueError(f"subcircuit {cell} not found in the schematic")
    return counts


def compare(extracted, schematic):
    """Problems found, empty when every finger class carries the schematic's rfmode and count."""
    problems = []
    if not extracted:
        problems.append("no MOS finger extracted")
    for device in sorted(set(extracted) | set(schematic)):
        label = f"{device[0]} l={device[1]}n w={device[2]}n"
        wanted = schematic.get(device, {})
        if len(wanted) > 1:
            problems.append(f"{label}: the schematic gives both rfmodes to one size")
            continue
        got = extracted.get(device, {})
        if got != wanted:
            problems.append(f"{label}: extracted {got or 'none'}, schematic {wanted or 'none'} (rfmode: fingers)")
    return problems


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: rfmode_check.py EXTRACTED.cir SCHEMATIC.spice CELL")
    extracted_path, schematic_path, cell = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    try:
        extracted = extracted_fingers(extracted_path.read_text(), cell)
        schematic = schematic_fingers(schematic_path.read_text(), cell)
    except (OSError, ValueError, IndexError, KeyError) as error:
        sys.exit(f"rfmode check: {error}")
    problems = compare(extracted, schematic)
    for rfmode in (1, 0):
        count = sum(modes.get(rfmode, 0) for modes in extracted.values())
        print(f"rfmode={rfmode} fingers: {count} extracted, "
              f"{sum(modes.get(rfmode, 0) for modes in schematic.values())} in the schematic")
    if problems:
        print("\n".join(problems))
        sys.exit("rfmode check: FAIL")
    print("rfmode check: PASS")


if __name__ == "__main__":
    main()
