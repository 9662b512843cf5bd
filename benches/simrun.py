import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = KIT_ROOT / "ihp-sg13g2/libs.tech/ngspice"

# Leaf blocks, as signoff lists them; hand runs concatenate these
LEAF_BLOCKS = ["bias", "vco_core", "div2", "cml2cmos", "div6", "refbuf", "pfd", "pwin",
               "cp", "lpf", "sh", "window", "obuf"]

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|"
                        r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def fail(reason):
    """One-line reason on stderr, non-zero exit."""
    print(f"bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


BUILT = [ROOT / "build" / "osdi" / "vco.osdi", ROOT / "build" / "cosim" / "ctrl_cosim.so"]


def ensure_built():
    """Builds the compiled oscillator model and the logic's co-simulation library where a fresh
    clone lacks them. Benches that start together take turns on a lock, because the cosim rule
    empties its folder first."""
    if all(path.exists() for path in BUILT):
        return
    import fcntl

    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build" / "make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if all(path.exists() for path in BUILT):
            return
        log = ROOT / "build" / "make-benches.log"
        with open(log, "w") as out:
            done = subprocess.run(["make", "-s", "osdi", "cosim"], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        missing = [str(path) for path in BUILT if not path.exists()]
        if done.returncode != 0 or missing:
            raise SimulationError(f"make osdi cosim failed, see {log}")


def corner():
    """The corner of this run, from signoff's variables; a hand run is typical."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "typical"),
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "1.2")),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
        "res": env.get("SIGNOFF_RES", "typ"),
        "cap": env.get("SIGNOFF_CAP", "typ"),
        "seed": env.get("SIGNOFF_SEED", ""),
    }


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def workdir(bench):
    """signoff's run folder, or build/hand/BENCH for a hand run."""
    if under_signoff():
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        # SARFWD_HAND_ROOT keeps hand runs at several corners apart
        folder = Path(os.environ.get("SARFWD_HAND_ROOT", ROOT / "build" / "hand")) / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# HAND RUNS
# Outside signoff the typical corner is written here, with the kit's start-up file,
# so that a block can be simulated on its own while it is designed.

def _write(path, text):
    """Replace a file in one step, because runs of one bench started side by side rewrite the
    same header while another ngspice may be reading it."""
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


SHEET_RESISTORS = ("rhigh", "rppd", "rsil")  # the kit's rsh_ parameters


def sheet_lines():
    """.param lines for SARFWD_SHEETS ("rppd=234 rhigh=1700", Ohm/sq), which set resistor types
    apart from the kit's res corner in a hand run."""
    text = os.environ.get("SARFWD_SHEETS", "")
    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if name not in SHEET_RESISTORS or not equals or name in values:
            raise SimulationError(f"SARFWD_SHEETS: {item!r} is not one of {', '.join(SHEET_RESISTORS)} given once")
        try:
            values[name] = float(value)
        except ValueError:
            raise SimulationError(f"SARFWD_SHEETS: {item!r} has no number") from None
        if not 0 < values[name] < 1e5:
            raise SimulationError(f"SARFWD_SHEETS: {item!r} is no sheet resistance")
    if text and not values:
        raise SimulationError("SARFWD_SHEETS is set but empty")
    return [f".param rsh_{name}={value:g}" for name, value in values.items()]


def _hand_setup(folder):
    models = KIT_MODELS / "models"
    header = folder / "header.spice"
    # SIGNOFF_PROCESS, _VDD, _TEMP, _RES and _CAP, when set by hand, give a hand run at another corner
    run_corner = corner()
    process = run_corner["process"]
    _write(header, "\n".join([
        f"* {run_corner['name']} (hand run)",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{run_corner['res']}",
        # the last .param of a name wins, also in the kit's resistor models above
        *sheet_lines(),
        f".lib {models}/cornerCAP.lib cap_{run_corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{run_corner['res']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        ".options rshunt=1e12",
        f".temp {run_corner['temp']:g}",
        f".param vdd={run_corner['vdd']:g}",
        f'.include "{ROOT}/spice/coil.spice"',
        f'.include "{ROOT}/spice/tank_route.spice"',
        ""]))
    cells = [ROOT / "spice" / f"{name}.spice" for name in LEAF_BLOCKS]
    # SARFWD_EXTRACTED=1 takes the drawn core's extraction (make pex) in place of its schematic
    if os.environ.get("SARFWD_EXTRACTED") == "1":
        extracted = ROOT / "build" / "pex" / "vco_core.spice"
        if not extracted.exists():
            raise SimulationError(f"{extracted} is missing, run make pex")
        cells[LEAF_BLOCKS.index("vco_core")] = extracted
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlist = folder / "cells.spice"
    _write(netlist, "* hand run\n" + f".include {stdcells}\n" +
                       "".join(f".include {path}\n" for path in cells if path.exists()))
    init = folder / "init"
    init.mkdir(exist_ok=True)
    # the project's own oscillator model is loaded by the decks that use it
    osdi = sorted((KIT_MODELS / "osdi").glob("*.osdi"))
    _write(init / ".spiceinit", "\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] +
        [f"osdi {path}" for path in osdi]) + "\n")
    return header, netlist, init


def core_netlist():
    """"extracted" when the runs take the drawn core's extraction, else "schematic"."""
    if under_signoff():
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
        return "extracted" if re.search(r"(?m)^\* vco_core, extracted", text) else "schematic"
    return "extracted" if os.environ.get("SARFWD_EXTRACTED") == "1" else "schematic"


def inputs(bench):
    """(header, netlist, environment) for ngspice runs of this bench."""
    folder = workdir(bench)
    if under_signoff():
        # signoff writes its own header, which would drop the sheet resistances unseen
        if os.environ.get("SARFWD_SHEETS"):
            raise SimulationError("SARFWD_SHEETS applies to hand runs only")
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), dict(os.environ)
    header, netlist, init = _hand_setup(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    return header, netlist, environment


# RUNNING NGSPICE

def run(bench, name, body, extra_includes=()):
    """Run one deck (body without title, models or .end). Returns the log text; raises SimulationError."""
    folder = workdir(bench)
    header, netlist, environment = inputs(bench)
    deck = folder / f"{name}.sp"
    lines = [f"* {bench} {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    return _checked(folder, name, _simulate(folder, name, deck, environment)[0])


def run_deck(bench, name, deck, parameters):
    """Run one deck of benches/decks with its .param values overridden; returns the log text.

    The deck runs in a folder of its own, name/ in the bench's folder, where it writes its
    files, and its CPU time goes to the bench's deck_cpu.txt.
    """
    bench_folder = workdir(bench)
    folder = bench_folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, environment = inputs(bench)
    # the last .param of a name wins in ngspice, so the overrides follow the deck
    lines = [f"* {bench} {name}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(deck).resolve()}"']
    lines += [f".param {key}={value:.10g}" if isinstance(value, float) else f".param {key}={value}"
              for key, value in parameters.items()]
    wrapper = folder / f"{name}.sp"
    wrapper.write_text("\n".join(lines) + "\n")
    returncode, _ = _simulate(folder, name, wrapper, environment, ledger=bench_folder)
    return _checked(folder, name, returncode)


def _simulate(folder, name, deck, environment, ledger=None):
    """ngspice on one deck; returns (exit code, CPU seconds) and adds a line to deck_cpu.txt
    in ledger (default folder)."""
    log = folder / f"{name}.log"
    # stderr goes to its own file because a warning can land inside a printed number
    with open(log, "w") as out, open(folder / f"{name}.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                   stdout=out, stderr=err)
        # wait4 gives this deck's own CPU time, also while other decks run side by side
        _, status, usage = os.wait4(process.pid, 0)
        returncode = process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(Path(ledger or folder) / "deck_cpu.txt", "a") as lines:
        lines.write(f"{name} {seconds:.2f}\n")
    return returncode, seconds


def _checked(folder, name, returncode):
    """The log's text, once neither it nor stderr reports an error and ngspice exited with 0."""
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    found = ERROR_LINE.search(text + "\n" + (folder / f"{name}.err").read_text(errors="replace"))
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()[:120]} (see {log})")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {returncode} (see {log})")
    return text


def run_many(bench, jobs, workers=None):
    """Run [(name, body, extra_includes)] side by side, one thread per ngspice. Returns {name: log}."""
    # signoff already runs one bench a core, so a bench under it runs its decks one at a time
    workers = workers or int(os.environ.get("SARFWD_JOBS", 1 if under_signoff() else 4))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, bench, name, body, includes) for name, body, includes in jobs}
        return {name: future.result() for name, future in futures.items()}


# Node voltages, branch currents and device vectors (@m.x1.mn[ids]) named in an expression
VECTOR = re.compile(r"@[\w.#]+\[\w+\]|\b[vi]\([^()]+\)", re.I)


def save_line(*expressions):
    """A save command for the vectors that the expressions read. ngspice otherwise keeps every
    node and branch at each time point, which took a sixth of the cycles run's CPU time and
    moves no result."""
    names = []
    for expression in expressions:
        found = VECTOR.findall(expression)
        if not found:
            raise SimulationError(f"no vector to save in {expression!r}")
        names += [name for name in found if name.lower() not in (known.lower() for known in names)]
    return "save " + " ".join(names)


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (pairs of time and value); returns (time, [values...])."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def measured(log, name):
    """A .meas result from a log; raises when it failed or is absent."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=\s|$)", log)
    if not found:
        raise SimulationError(f"measure {name} missing or failed")
    return float(found[-1])


def cpu_minutes():
    """User and system CPU time of this bench and every ngspice it has waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
