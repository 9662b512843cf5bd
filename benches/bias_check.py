import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import simrun  # noqa: E402

BENCH = "bias_check"
CURRENTS = {"ib_tail": 100e-6, "ib_cp": 21.3e-6, "ib_div1": 100e-6, "ib_div2": 100e-6, "ib_obuf": 100e-6}
VOLTAGES = {"vmid": 12 / 24, "vl": 8 / 24, "vh": 16 / 24, "vg0": 13 / 24, "vg1": 17 / 24, "vg2": None}
# vg2 is vmid plus a diode's Vgs, not a share of VDD: its figure is the voltage at 1.2 V and its
# range over the supplies and the temperature ends, which the top slice's oxide bounds.
ABSOLUTE = {"vg2": 1.112}
# vg2's generator: the error its amplifier leaves between the diode's source and vmid, and the
# drop left across its PMOS source
GENERATOR = {"vg2_loop_error": "v(xbias.vg2_foot) - v(vmid)", "vg2_headroom": "v(vdd) - v(xbias.vg2_set)"}
SUPPLIES = {"low": 1.14, "nominal": 1.2, "high": 1.26}
ENABLE_TIME = 1e-6


# TESTBENCH

def load(pin, nominal):
    # Each pin feeds a diode-connected NMOS at about 0.6 V, like the consumers' mirror inputs.
    width = 3.3 * nominal / 100e-6
    return (f"vmeter_{pin} {pin} {pin}_load 0\n"
            f"xload_{pin} {pin}_load {pin}_load 0 0 sg13_lv_nmos w={width:.3g}u l=0.5u ng=1 m=1\n")


def circuit(enable="vdd"):
    ports = " ".join(["vdd", "0", "en"] + list(VOLTAGES) + list(CURRENTS))
    return ("vsupply vdd 0 {vdd}\n"
            f"venable en 0 {'{vdd}' if enable == 'vdd' else enable}\n"
            f"xbias {ports} bias\n"
            + "".join(load(pin, nominal) for pin, nominal in CURRENTS.items()))


def report(suffix, run):
    names = [f"{pin}_{suffix}" for pin in CURRENTS] + [f"{node}_{suffix}" for node in VOLTAGES]
    names += [f"{name}_{suffix}" for name in GENERATOR] + [f"power_{suffix}"]
    lets = [f"let {pin}_{suffix} = i(vmeter_{pin})" for pin in CURRENTS]
    lets += [f"let {node}_{suffix} = v({node})" for node in VOLTAGES]
    lets += [f"let {name}_{suffix} = {expression}" for name, expression in GENERATOR.items()]
    lets += [f"let power_{suffix} = -i(vsupply) * v(vdd)"]
    # Values go to their own file, because ngspice warnings can land in the middle of a log line.
    return "\n".join(lets + ["print " + " ".join(names) + f" > {run}_{suffix}.values"])


def operating_deck(run, temperature=None):
    lines = [circuit()]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines.append(".control")
    if temperature is None:
        for suffix, vdd in SUPPLIES.items():
            lines += [f"alter vsupply dc={vdd}", f"alter venable dc={vdd}", "op", report(suffix, run)]
    else:
        lines += ["op", report("nominal", run)]
    lines.append(".endc")
    return "\n".join(lines)


def off_deck():
    return "\n".join([circuit(enable="0"), ".control", "op", report("off", "off"), ".endc"])


def start_deck():
    # The supply ramps up with en low, then en rises at 1 us and the loop must leave its zero-current state.
    return "\n".join([
        circuit().replace("vsupply vdd 0 {vdd}", "vsupply vdd 0 pwl(0 0 200n {vdd})")
                 .replace("venable en 0 {vdd}", f"venable en 0 pwl(0 0 {ENABLE_TIME} 0 {ENABLE_TIME + 50e-9:.3e} {{vdd}})"),
        ".options method=trap",
        ".control", "tran 1n 4u 0 2n",
        "wrdata start.dat i(vmeter_ib_tail)",
        ".endc"])


# READING

def values(run, suffix):
    path = simrun.workdir(BENCH) / f"{run}_{suffix}.values"
    if not path.exists():
        raise simrun.SimulationError(f"{path.name} not written")
    text = path.read_text()
    found = {}
    for name in list(CURRENTS) + list(VOLTAGES) + list(GENERATOR) + ["power"]:
        matches = re.findall(rf"(?m)^{name}_{suffix}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not matches:
            raise simrun.SimulationError(f"{name}_{suffix} missing from {path.name}")
        found[name] = float(matches[-1])
    return found


def settling(time, current, tolerance=0.01):
    """(final value, overshoot as a fraction, time from the enable edge's middle to stay within tolerance)."""
    if len(time) < 10 or time[-1] < ENABLE_TIME + 1e-6:
        raise simrun.SimulationError("start-up waveform too short")
    final = current[-1]
    if final <= 0:
        raise simrun.SimulationError("no current after start-up")
    after = time > ENABLE_TIME
    outside = np.nonzero(after & (np.abs(current - final) > tolerance * final))[0]
    if len(outside) == 0:
        raise simrun.SimulationError("current already settled before enable")
    if outside[-1] == len(time) - 1:
        raise simrun.SimulationError("current not settled at the end of the run")
    overshoot = max(0.0, current[after].max() / final - 1)
    return final, overshoot, time[outside[-1] + 1] - (ENABLE_TIME + 25e-9)


def main():
    jobs = [("supply", operating_deck("supply"), ()), ("cold", operating_deck("cold", -40), ()),
            ("hot", operating_deck("hot", 125), ()), ("off", off_deck(), ()), ("start", start_deck(), ())]
    try:
        folder = simrun.workdir(BENCH)
        for stale in list(folder.glob("*.values")) + list(folder.glob("start.dat")):
            stale.unlink()
        simrun.run_many(BENCH, jobs, workers=2)
        supply = {suffix: values("supply", suffix) for suffix in SUPPLIES}
        cold, hot = values("cold", "nominal"), values("hot", "nominal")
        off = values("off", "off")
        time, (current,) = simrun.read_wrdata(folder / "start.dat", 1)
        start_tail, start_overshoot, start_settled = settling(time, current)
    except simrun.SimulationError as error:
        simrun.fail(str(error))

    nominal = supply["nominal"]
    for pin in CURRENTS:
        print(f"{pin}_ua = {nominal[pin] * 1e6:.2f}")
    for node, fraction in VOLTAGES.items():
        print(f"{node}_v = {nominal[node]:.4f}")
        expected = ABSOLUTE[node] if fraction is None else fraction * 1.2
        print(f"{node}_error_mv = {(nominal[node] - expected) * 1e3:.2f}")
    for node in ABSOLUTE:
        found = [supply[suffix][node] for suffix in SUPPLIES] + [cold[node], hot[node]]
        print(f"{node}_lowest_v = {min(found):.4f}")
        print(f"{node}_highest_v = {max(found):.4f}")
    points = {**{f"{suffix}_supply": supply[suffix] for suffix in SUPPLIES}, "cold": cold, "hot": hot}
    for point, found in points.items():
        print(f"vg2_loop_error_mv_{point} = {found['vg2_loop_error'] * 1e3:.2f}")
        print(f"vg2_headroom_mv_{point} = {found['vg2_headroom'] * 1e3:.1f}")
    print(f"power_mw = {nominal['power'] * 1e3:.4f}")
    for pin in CURRENTS:
        print(f"{pin}_supply_change_pct = {(supply['high'][pin] - supply['low'][pin]) / nominal[pin] * 100:.2f}")
        print(f"{pin}_temperature_change_pct = {(hot[pin] - cold[pin]) / nominal[pin] * 100:.2f}")
    print(f"power_high_mw = {supply['high']['power'] * 1e3:.4f}")
    print(f"off_largest_current_na = {max(abs(off[pin]) for pin in CURRENTS) * 1e9:.3f}")
    print(f"off_power_uw = {off['power'] * 1e6:.4f}")
    print(f"start_tail_ua = {start_tail * 1e6:.2f}")
    print(f"start_overshoot_pct = {start_overshoot * 100:.2f}")
    print(f"start_settled_ns = {start_settled * 1e9:.1f}")

    # The start-up runs at the corner's own supply, so it is held to the operating point there
    own = [suffix for suffix, vdd in SUPPLIES.items() if abs(vdd - simrun.corner()["vdd"]) < 1e-6]
    if not own:
        simrun.fail(f"the corner's supply {simrun.corner()['vdd']} V is not among {SUPPLIES}")
    settled = supply[own[0]]["ib_tail"]
    if abs(start_tail - settled) > 0.01 * settled:
        simrun.fail(f"ib_tail reached {start_tail * 1e6:.2f} uA after start-up, {settled * 1e6:.2f} uA at op")


if __name__ == "__main__":
    main()
