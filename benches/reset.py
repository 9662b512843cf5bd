import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
RUNS = {"fb_stopped": [], "fb_running": ["+fb_running"]}

# Bits in the testbench's mask, MSB first
OUTPUT_BITS = ([f"rdata[{k}]" for k in range(7, -1, -1)] + [f"band[{k}]" for k in range(4, -1, -1)] +
               ["bias_en", "vco_en", "div_en", "pfd_en", "preset", "trim[1]", "trim[0]", "lock", "cal_fail"])
MIN_SAMPLES = 20
SUMMARY = re.compile(r"^SUMMARY samples=(\d+) unknown=(\d+) mask=([01]+)\s*$", re.M)


class ResetBenchError(RuntimeError):
    pass


def parse_summary(text):
    """(samples, mask) from the testbench's output, the mask's bit 0 being cal_fail."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ResetBenchError(f"expected one summary line, found {len(found)}")
    samples, unknown, mask = found[0]
    if len(mask) != len(OUTPUT_BITS):
        raise ResetBenchError(f"mask of {len(mask)} bits, expected {len(OUTPUT_BITS)}")
    if mask.count("1") != int(unknown):
        raise ResetBenchError(f"summary counts {unknown} unknown bits but its mask holds {mask.count('1')}")
    if int(samples) < MIN_SAMPLES:
        raise ResetBenchError(f"only {samples} samples taken")
    return int(samples), int(mask, 2)


def unknown_names(mask):
    return [name for index, name in enumerate(reversed(OUTPUT_BITS)) if mask >> index & 1][::-1]


def folder():
    if "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = Path(os.environ.get("SARFWD_HAND_ROOT", ROOT / "build" / "hand")) / "reset"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=log.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ResetBenchError(f"{command[0]} exit code {done.returncode} (see {log})")
    return text


def simulate(work, sources):
    """(samples, mask) over both runs, the mask holding every bit found unknown in either."""
    if not sources:
        raise ResetBenchError("no RTL sources")
    compiled = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), "-s", "reset_tb", *map(str, sources), str(TESTBENCH)],
        work / "iverilog.log")
    samples = 0
    mask = 0
    for name, arguments in RUNS.items():
        run_samples, run_mask = parse_summary(run(["vvp", "-n", str(compiled), *arguments], work / f"{name}.log"))
        samples += run_samples
        mask |= run_mask
    return samples, mask


def main():
    try:
        samples, mask = simulate(folder(), sorted((ROOT / "rtl").glob("*.sv")))
    except (ResetBenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name in unknown_names(mask):
        print(f"unknown after reset: {name}")
    print(f"samples = {samples}")
    print(f"unknown_outputs = {bin(mask).count('1')}")


if __name__ == "__main__":
    main()
