#!/usr/bin/env python3
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import simrun  # noqa: E402

TABLES = ROOT / "tables"
WORK = ROOT / "build" / "tables"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
TEMP = 27

LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
DRAIN_VOLTAGES = [0.2, 0.4, 0.6]
GATE_START, GATE_STOP, GATE_STEP = 0.1, 1.2, 0.025
OP_QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]

LOADS_FF = [2, 5, 10, 20]
SOURCE_EDGE = 62.5e-12  # linear ramp, 50 ps from 10 to 90 %
SHAPING_LOAD = "3f"  # slows the shaping inverter to about a 50 ps edge at the cell input


# RUNNING NGSPICE

def setup():
    WORK.mkdir(parents=True, exist_ok=True)
    init = WORK / "init"
    init.mkdir(exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (init / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] +
        [f"osdi {path}" for path in osdi]) + "\n")
    models = KIT / "libs.tech/ngspice/models"
    header = "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".temp {TEMP}",
        ".options method=trap",
    ])
    return header, dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")


def run(name, body, header, environment):
    deck = WORK / f"{name}.sp"
    deck.write_text(f"* tables {name}\n{header}\n{body.strip()}\n.end\n")
    log = WORK / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=WORK, env=environment,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = simrun.ERROR_LINE.search(text)
    if found:
        raise simrun.SimulationError(f"{name}: {found.group(0).strip()[:120]} (see {log})")
    if done.returncode != 0:
        raise simrun.SimulationError(f"{name}: ngspice exit code {done.returncode} (see {log})")
    return WORK / f"{name}.dat"


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise simrun.SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], data[:, 1::2].T


# GM/ID SWEEP

def gmid_deck(polarity):
    device = f"sg13_lv_{polarity}"
    sign = 1 if polarity == "nmos" else -1
    lines, vectors = [f"vgate g 0 {sign * GATE_START}"], []
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(DRAIN_VOLTAGES):
            name = f"m{i}{j}"
            lines.append(f"vdrain{i}{j} d{i}{j} 0 {sign * vds}")
            lines.append(f"x{name} d{i}{j} g 0 0 {device} w=1u l={length}u ng=1")
            vectors += [f"@n.x{name}.n{device}[{quantity}]" for quantity in OP_QUANTITIES]
    points = round((GATE_STOP - GATE_START) / GATE_STEP)
    stop = sign * (GATE_START + points * GATE_STEP + GATE_STEP / 10)
    lines += [".control", "save " + " ".join(vectors),
              f"dc vgate {sign * GATE_START} {stop:.4f} {sign * GATE_STEP}",
              f"wrdata gmid_{polarity}.dat " + " ".join(vectors), ".endc"]
    return "\n".join(lines), len(vectors)


def gmid_rows(path, count):
    sweep, columns = read_columns(path, count)
    vgs = np.abs(sweep)
    expected = round((GATE_STOP - GATE_START) / GATE_STEP) + 1
    if len(vgs) != expected:
        raise simrun.SimulationError(f"{path}: {len(vgs)} gate points, expected {expected}")
    rows, k = [], 0
    for length in LENGTHS:
        for vds in DRAIN_VOLTAGES:
            ids, gm, gds, cgg, cgsol, cgdol, vth = (np.abs(columns[k + n]) for n in range(len(OP_QUANTITIES)))
            k += len(OP_QUANTITIES)
            # PSP reports cgg without the overlap and fringe terms, so they are added back
            gate_cap = cgg + cgsol + cgdol
            for n in range(len(vgs)):
                rows.append([length, f"{vgs[n]:.3f}", vds, f"{ids[n]:.4e}", f"{gm[n] / ids[n]:.3f}",
                             f"{gds[n]:.4e}", f"{gm[n] / (2 * math.pi * gate_cap[n]) / 1e9:.4g}",
                             f"{gate_cap[n] * 1e15:.4f}", f"{vth[n]:.4f}"])
    return rows


# DELAY SWEEP

# cell, arc, input pin, active input edge, pins of the instance
ARCS = [
    ("sg13g2_inv_1", "A_to_Y", "any", "{out} {inp} vdd 0"),
    ("sg13g2_inv_2", "A_to_Y", "any", "{out} {inp} vdd 0"),
    ("sg13g2_inv_4", "A_to_Y", "any", "{out} {inp} vdd 0"),
    ("sg13g2_nand2_1", "A_to_Y", "any", "{out} {inp} vdd vdd 0"),
    ("sg13g2_and2_1", "A_to_X", "any", "{out} {inp} vdd vdd 0"),
    ("sg13g2_buf_1", "A_to_X", "any", "{out} {inp} vdd 0"),
    ("sg13g2_dfrbp_1", "CLK_to_Q", "rise", "{out} qn{k} {inp} data resetb_clk vdd 0"),
    ("sg13g2_dfrbp_1", "RESET_B_to_Q", "fall", "{out} qn{k} clk_reset{k} vdd {inp} vdd 0"),
]


def pwl(levels):
    """Source waveform from (time, high) pairs with the standard ramp."""
    points, level = [], None
    for time, high in levels:
        value = VDD if high else 0.0
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points += [f"{time:.4e} {level}", f"{time + SOURCE_EDGE:.4e} {value}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def delay_deck():
    # Combinational inputs fall at 1 ns and rise at 3 ns after the shaping inverter.
    # The flip-flop clock rises at 1 and 3 ns with data low from 2 ns, and the
    # reset arc is cleared at 2 ns after a clock edge has set Q.
    lines = [
        f"vsupply vdd 0 {VDD}",
        f"vcombinational src_comb 0 {pwl([(0, False), (1e-9, True), (3e-9, False)])}",
        f"vclock src_clock 0 {pwl([(0, True), (1e-9, False), (2e-9, True), (3e-9, False)])}",
        f"vreset src_reset 0 {pwl([(0, False), (2e-9, True)])}",
        f"vdata data 0 {pwl([(0, True), (2e-9, False)])}",
        f"vresetb resetb_clk 0 {pwl([(0, False), (0.3e-9, True)])}",
    ]
    arcs, vectors = [], []
    for cell, arc, edge, pins in ARCS:
        source = {"CLK_to_Q": "src_clock", "RESET_B_to_Q": "src_reset"}.get(arc, "src_comb")
        for load in LOADS_FF:
            k = len(arcs)
            inp, out = f"in{k}", f"out{k}"
            lines.append(f"xshape{k} {inp} {source} vdd 0 sg13g2_inv_1")
            lines.append(f"cshape{k} {inp} 0 {SHAPING_LOAD}")
            if arc == "RESET_B_to_Q":
                lines.append(f"xclock{k} clk_reset{k} src_clock vdd 0 sg13g2_inv_1")
            lines.append(f"xcell{k} {pins.format(out=out, inp=inp, k=k)} {cell}")
            lines.append(f"cload{k} {out} 0 {load}f")
            arcs.append((cell, arc, load, edge))
            vectors += [f"v({inp})", f"v({out})"]
    lines += [f".include {STDCELLS}", ".control", "tran 0.5p 4.5n 0 0.5p",
              "wrdata delay.dat " + " ".join(vectors), ".endc"]
    return "\n".join(lines), arcs, len(vectors)


def crossings(time, wave, level):
    """(time, rising) of each crossing of level, linearly interpolated."""
    above = wave > level
    found = []
    for n in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - wave[n]) / (wave[n + 1] - wave[n])
        found.append((time[n] + fraction * (time[n + 1] - time[n]), bool(above[n + 1])))
    return found


def edge_timing(time, inp, out, edge, rising):
    """Delay from the last active input edge to the first output edge of this sense, and its 10 to 90 % slew."""
    middle = [t for t, up in crossings(time, out, VDD / 2) if up == rising]
    if not middle:
        return None
    t_out = middle[0]
    starts = [t for t, up in crossings(time, inp, VDD / 2)
              if t < t_out and (edge == "any" or up == (edge == "rise"))]
    if not starts:
        raise simrun.SimulationError("output edge without an input edge before it")
    low = [t for t, up in crossings(time, out, 0.1 * VDD) if up == rising]
    high = [t for t, up in crossings(time, out, 0.9 * VDD) if up == rising]
    near = lambda times: min(times, key=lambda t: abs(t - t_out))
    return t_out - starts[-1], abs(near(high) - near(low))


def delay_rows(path, arcs, count):
    time, columns = read_columns(path, count)
    rows = []
    for k, (cell, arc, load, edge) in enumerate(arcs):
        inp, out = columns[2 * k], columns[2 * k + 1]
        # Reset only ever drives Q low, so its rise columns stay empty
        rise = None if arc == "RESET_B_to_Q" else edge_timing(time, inp, out, edge, True)
        fall = edge_timing(time, inp, out, edge, False)
        if fall is None or (rise is None and arc != "RESET_B_to_Q"):
            raise simrun.SimulationError(f"{cell} {arc} {load} fF: output did not switch")
        ps = lambda pair, n: "" if pair is None else f"{pair[n] * 1e12:.1f}"
        rows.append([cell, arc, load, ps(rise, 0), ps(fall, 0), ps(rise, 1), ps(fall, 1)])
    return rows


# WRITING

def write(name, note, columns, rows):
    with open(TABLES / name, "w", newline="") as handle:
        handle.write(f"# generated by tables/generate.py, {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    header, environment = setup()
    decks = {polarity: gmid_deck(polarity) for polarity in ("nmos", "pmos")}
    delay_body, arcs, delay_count = delay_deck()

    jobs = [(f"gmid_{polarity}", body) for polarity, (body, _) in decks.items()] + [("delay", delay_body)]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run, name, body, header, environment) for name, body in jobs}
            paths = {name: future.result() for name, future in futures.items()}
        gmid_columns = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gds_per_um", "ft_ghz", "cgg_ff_per_um", "vth"]
        for polarity, (_, count) in decks.items():
            rows = gmid_rows(paths[f"gmid_{polarity}"], count)
            write(f"gmid_{polarity}.csv", f"sg13_lv_{polarity} W 1 um ng 1, mos_tt, {TEMP} C, magnitudes",
                  gmid_columns, rows)
        rows = delay_rows(paths["delay"], arcs, delay_count)
        write("delay.csv", f"sg13g2 stdcells, mos_tt, {TEMP} C, VDD {VDD} V",
              ["cell", "arc", "load_ff", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"], rows)
    except (simrun.SimulationError, OSError, ValueError) as error:
        simrun.fail(str(error))


if __name__ == "__main__":
    main()
