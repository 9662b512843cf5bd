import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "crossings.md"
RUNS = ROOT / "build" / "crossings"

# The shortest bench that holds each block: the model bench fits every block but the phase
# window, the pump bench holds the pump, filter and hold with their static error and spur,
# and the vco bench holds the core and buffer with range, swing and stress.
BENCHES = {"model": "benches/model.py", "pump": "benches/pump.py", "vco": "benches/vco.py"}
EVERY_BENCH = tuple(BENCHES)

# Sheet resistances at the ends of each type's spread (Ohm/sq), the kit's bcs and wcs values.
# The kit's res corners move the two types together, while their statistics are independent.
SHEETS = {"rppd": {"low": 234, "high": 286}, "rhigh": {"low": 1020, "high": 1700}}

CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs",
                  "benches": EVERY_BENCH},
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs",
                            "benches": EVERY_BENCH},
    "ss_bcs_passives": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs",
                        "benches": EVERY_BENCH},
    "ff_wcs_passives": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs",
                        "benches": EVERY_BENCH},
    "rppd_low_rhigh_high": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ",
                            "sheets": {"rppd": SHEETS["rppd"]["low"], "rhigh": SHEETS["rhigh"]["high"]},
                            "benches": EVERY_BENCH},
    "rppd_high_rhigh_low": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ",
                            "sheets": {"rppd": SHEETS["rppd"]["high"], "rhigh": SHEETS["rhigh"]["low"]},
                            "benches": EVERY_BENCH},
    "typical_cold_high_supply": {"process": "tt", "vdd": 1.26, "temp": -40, "res": "typ", "cap": "typ",
                                 "benches": ("vco",)},
    "slow_cold_high_supply": {"process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs",
                              "benches": ("vco",)},
    "slow_cold_high_supply_bcs": {"process": "ss", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs",
                                  "benches": ("vco",)},
    "slow_hot_high_supply_bcs": {"process": "ss", "vdd": 1.26, "temp": 125, "res": "bcs", "cap": "bcs",
                                 "benches": ("vco",)},
}

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "bcs", "wcs")
REQUIRED = {"process", "vdd", "temp", "res", "cap", "benches"}
OPTIONAL = {"sheets"}

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|\w+)\s*$")
PER_CODE = re.compile(r"_c\d+(_|$)")  # figures of one band code; the summaries cover them


def check(crossing, settings):
    """Raises ValueError on a setting that the hand runs would not carry out as written."""
    unknown = set(settings) - REQUIRED - OPTIONAL
    missing = REQUIRED - set(settings)
    if unknown or missing:
        raise ValueError(f"{crossing}: unknown settings {sorted(unknown)}, missing {sorted(missing)}")
    if settings["process"] not in PROCESSES:
        raise ValueError(f"{crossing}: process {settings['process']!r} is not one of {PROCESSES}")
    for kind in ("res", "cap"):
        if settings[kind] not in PASSIVES:
            raise ValueError(f"{crossing}: {kind} corner {settings[kind]!r} is not one of {PASSIVES}")
    for name, value in settings.get("sheets", {}).items():
        if name not in SHEETS or value not in SHEETS[name].values():
            raise ValueError(f"{crossing}: sheet resistance {name} = {value} is not an end of {SHEETS}")
    if not settings["benches"] or set(settings["benches"]) - set(BENCHES):
        raise ValueError(f"{crossing}: benches {settings['benches']} are not among {list(BENCHES)}")


def environment(crossing, bench, settings=None):
    """The variables of a hand run of one bench at this crossing, on the extracted core.

    Each bench gets a run root of its own, because a bench writes the decks of the fixtures it
    imports under their own names (the model bench's pump fit under pump/), and two benches of
    one crossing run side by side.
    """
    settings = CROSSINGS[crossing] if settings is None else settings
    check(crossing, settings)
    if bench not in BENCHES:
        raise ValueError(f"{crossing}: bench {bench!r} is not among {list(BENCHES)}")
    variables = dict(os.environ, SARFWD_HAND_ROOT=str(RUNS / crossing / bench), SARFWD_JOBS="4", SARFWD_EXTRACTED="1",
                     SIGNOFF_CORNER=crossing,
                     SIGNOFF_PROCESS=settings["process"], SIGNOFF_VDD=str(settings["vdd"]),
                     SIGNOFF_TEMP=str(settings["temp"]), SIGNOFF_RES=settings["res"],
                     SIGNOFF_CAP=settings["cap"],
                     SARFWD_SHEETS=" ".join(f"{name}={value}" for name, value in settings.get("sheets", {}).items()))
    variables.pop("SIGNOFF_HEADER", None)
    return variables


def run(crossing, bench):
    folder = RUNS / crossing / bench
    started = time.time()
    done = subprocess.run([sys.executable, BENCHES[bench]], cwd=ROOT, env=environment(crossing, bench),
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures.setdefault(found.group(1), []).append(found.group(2))
    reason = done.stderr.strip().splitlines()[-1] if done.returncode and done.stderr.strip() else ""
    return {"crossing": crossing, "bench": bench, "code": done.returncode, "reason": reason,
            "figures": figures, "minutes": (time.time() - started) / 60, "folder": folder / bench}


def describe(value_list):
    if len(value_list) == 1:
        return value_list[0]
    numbers = [float(v) for v in value_list]
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} values)"


def resistors(settings):
    sheets = settings.get("sheets", {})
    if not sheets:
        return settings["res"]
    return f"{settings['res']}, " + " and ".join(f"{name} {value}" for name, value in sheets.items()) + " Ohm/sq"


def write(results, output=OUTPUT):
    lines = [
        "# Crossings",
        "",
        "Generated by benches/crossings.py (`make crossings`) from hand runs of the benches at the",
        "crossings that the specification's ranges allow, at typical with rppd and rhigh at opposite",
        "ends of their spread, and at the cold and high-supply points of device stress. These runs are",
        "not part of CI. The oscillator core is its extraction from the layout (make pex, capacitance",
        "only), and every other block is its schematic with estimated wire loads. Each run's decks and",
        "logs are in build/crossings/CROSSING/BENCH/BENCH, and those of the fixtures that a bench",
        "imports (the model bench's pump fit) in folders of their own beside it.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | Benches |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, settings in CROSSINGS.items():
        lines.append(f"| {name} | {settings['process']} | {settings['vdd']} | {settings['temp']} | "
                     f"{resistors(settings)} | {settings['cap']} | {', '.join(settings['benches'])} |")
    for result in results:
        lines += ["", f"## {result['crossing']}, {result['bench']} bench", ""]
        if result["code"]:
            lines.append(f"The bench stopped with exit code {result['code']}: {result['reason'] or 'no reason printed'}.")
        lines.append(f"Wall time {result['minutes']:.1f} minutes.")
        if result["figures"]:
            lines += ["", "| Figure | Value |", "|---|---|"]
            lines += [f"| {name} | {describe(values)} |" for name, values in result["figures"].items()
                      if not PER_CODE.search(name)]
    output.write_text("\n".join(lines) + "\n")


def jobs():
    """(crossing, bench) of every run, once every crossing's settings are known to hold."""
    for crossing, settings in CROSSINGS.items():
        check(crossing, settings)
    return [(crossing, bench) for crossing, settings in CROSSINGS.items() for bench in settings["benches"]]


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs()))
    write(results)
    failed = [f"{r['crossing']}/{r['bench']}" for r in results if r["code"]]
    print(f"crossings written to {OUTPUT.relative_to(ROOT)}; stopped runs: {', '.join(failed) or 'none'}")


if __name__ == "__main__":
    main()
