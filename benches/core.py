import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simrun  # noqa: E402
import vco  # noqa: E402

BENCH = "core"
TOP_CODE = 31
BOTTOM_CODE = 0
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(text):
    found = VALUE.match(text)
    unit = found.group(2).lower() if found else None
    if unit is not None and len(unit) == 2 and unit.endswith("f"):
        unit = unit[0]
    if unit not in SCALE:
        raise ValueError(f"capacitor value {text!r} not understood")
    return float(found.group(1)) * SCALE[unit]


def netlist_lines(path, seen=None):
    """Lines of a netlist and the files it includes, in order."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return
    seen.add(path)
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split()
        if words and words[0].lower() == ".include":
            yield from netlist_lines(path.parent / words[1].strip("\"'"), seen)
        else:
            yield raw


def wiring(netlist, cell="vco_core"):
    """{node: F} of the two-terminal C lines inside one subcircuit, each line counted on both of
    its nodes, and {(node, node): F} by pair. Devices (X lines) are left out."""
    totals, pairs = {}, {}
    inside = found = False
    for raw in netlist_lines(netlist):
        words = raw.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line {raw.strip()!r} has no value")
            first, second = words[1].lower(), words[2].lower()
            value = farads(words[3])
            for node in (first, second):
                totals[node] = totals.get(node, 0.0) + value
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise ValueError(f"subcircuit {cell} not found in {netlist}")
    return totals, pairs


def range_margin(results, vdd):
    """(margin in percent, f_low, f_high): f_low is the top code at VL, f_high the bottom code at VH."""
    low, _, high = vco.window(vdd)
    for code in (TOP_CODE, BOTTOM_CODE):
        if code not in results:
            raise ValueError(f"band code {code} was not measured")

    def at(code, vtune):
        found = [p["f_hz"] for p in results[code]["points"] if abs(p["vtune"] - vtune) < 1e-6]
        if len(found) != 1 or not np.isfinite(found[0]) or found[0] <= 0:
            raise ValueError(f"code {code}: no frequency at vtune {vtune:.3f} V")
        return float(found[0])

    f_low = at(TOP_CODE, low)
    f_high = at(BOTTOM_CODE, high)
    margin = 100 * min(1 - f_low / vco.RANGE_LOW_HZ, f_high / vco.RANGE_HIGH_HZ - 1)
    return margin, f_low, f_high


def report(results, vdd, netlist):
    margin, f_low, f_high = range_margin(results, vdd)
    totals, pairs = wiring(netlist)
    lines = [f"range_margin_pct = {margin:.3f}",
             f"f_low_ghz = {f_low / 1e9:.4f}",
             f"f_high_ghz = {f_high / 1e9:.4f}",
             f"wiring_tp_ff = {1e15 * totals.get('tp', 0.0):.2f}",
             f"wiring_tn_ff = {1e15 * totals.get('tn', 0.0):.2f}",
             f"wiring_tp_tn_ff = {1e15 * pairs.get(('tn', 'tp'), 0.0):.2f}"]
    for code in sorted(results):
        result = results[code]
        for point in result["points"]:
            label = vco.point_label(point["vtune"])
            lines.append(f"f_ghz_c{code}_{label} = {point['f_hz'] / 1e9:.4f}")
            lines.append(f"swing_mv_c{code}_{label} = {1e3 * point['swing_v']:.1f}")
            lines.append(f"tank_amplitude_v_c{code}_{label} = {point['tank_amplitude_v']:.3f}")
        lines.append(f"core_power_mw_c{code} = {1e3 * result['core_power_w']:.3f}")
    return lines


def main():
    corner = simrun.corner()
    bench = BENCH if simrun.under_signoff() else f"{BENCH}/{corner['name']}"
    vdd = corner["vdd"]
    low, _, high = vco.window(vdd)
    try:
        results = vco.run_codes(bench, [BOTTOM_CODE, TOP_CODE], [low, high], vdd=vdd)
        lines = report(results, vdd, simrun.inputs(bench)[1])
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error).splitlines()[0])
    (simrun.workdir(bench) / "core.json").write_text(json.dumps(
        {"corner": corner, "run": os.path.relpath(simrun.workdir(bench), simrun.ROOT),
         "results": {str(c): r for c, r in results.items()}}, indent=1))
    print("\n".join(lines))
    print(f"cpu_minutes = {simrun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
