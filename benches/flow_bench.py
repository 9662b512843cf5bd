import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
STAGE = Path("ihp-sg13g2") / "sarfwd_ctrl" / "base"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^corner: (\w+)\n(.*?)^end corner: \1$", re.M | re.S)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"missing report {path}") from error


def one_number(text, label, where):
    found = re.findall(rf"^{re.escape(label)}\s*:?\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one '{label}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{where}: unparsed value '{found[0]}' for '{label}'")
    return float(found[0])


# SLACK OF EACH CORNER

def corner_figures(text):
    """{corner: {setup, hold, limits}} from the report of flow/sta.tcl, each corner once."""
    starts = re.findall(r"^corner: (\w+)$", text, re.M)
    sections = SECTION.findall(text)
    if len(sections) != len(starts):
        raise FlowError(f"{len(starts)} corners begun but {len(sections)} ended (truncated report)")
    names = [name for name, _ in sections]
    if sorted(names) != sorted(CORNERS):
        raise FlowError(f"corners {names} in the report, expected {list(CORNERS)} once each")

    figures = {}
    for name, body in sections:
        where = f"corner {name}"
        if one_number(body, "loaded unannotated drivers", where) != 0:
            raise FlowError(f"{where}: loaded nets without parasitics")
        figures[name] = {
            "setup": one_number(body, "worst slack max", where),
            "hold": one_number(body, "worst slack min", where),
            "limits": int(one_number(body, "liberty limit violations", where)),
        }
    return figures


def worst_slacks(figures):
    """(setup, hold): the least of each over the corners."""
    return (min(corner["setup"] for corner in figures.values()),
            min(corner["hold"] for corner in figures.values()))


# DETAILED ROUTE

def route_violations(log_text, drc_text):
    """Violations left after the last iteration of the detailed router, which its DRC report must list."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != final:
        raise FlowError(f"route log counts {final} violations but its DRC report lists {listed}")
    return final


# POWER AND SIZE

def power_mw(report_text, corner):
    """Total power of one corner from the flow's final report, in mW."""
    found = re.findall(rf"^Corner: {corner}\n(?:(?!Corner:).*\n)*?^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                       report_text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one power table for corner {corner}, found {len(found)}")
    total = found[0][3]
    if not re.fullmatch(NUMBER, total):
        raise FlowError(f"unparsed total power '{total}'")
    return float(total) * 1e3


def size(metrics_text):
    """(cells, area in um2) of the placed standard cells, fill cells aside."""
    try:
        metrics = json.loads(metrics_text)
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"flow metrics unreadable: {error}") from error


# RUN

def folder():
    if "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "flow"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_flow(work):
    log = work / "run.log"
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exit code {done.returncode} (see {log})")


def main():
    work = folder()
    try:
        run_flow(work)
        reports = work / "reports" / STAGE
        logs = work / "logs" / STAGE
        figures = corner_figures(read(work / "sta.rpt"))
        setup, hold = worst_slacks(figures)
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        power = power_mw(read(reports / "6_finish.rpt"), POWER_CORNER)
        cells, area = size(read(logs / "6_report.json"))
    except FlowError as error:
        simrun.fail(str(error))

    print("slack: each corner's Liberty alone on the routed block with its RCX parasitics, 5% derate")
    print(f"power: {POWER_CORNER} Liberty (1.32 V, -40 C), both clocks at 300 MHz, default activity")
    print("lvs: not run, because the flow's make lvs fails as installed")
    for name in CORNERS:
        print(f"setup_slack_{name}_ns = {figures[name]['setup']:.4f}")
        print(f"hold_slack_{name}_ns = {figures[name]['hold']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"liberty_limit_violations = {max(corner['limits'] for corner in figures.values())}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"power_{POWER_CORNER}_mw = {power:.2f}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
