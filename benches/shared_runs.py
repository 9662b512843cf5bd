"""Decks that several benches of one sign-off run simulate alike, simulated once.

The model, logic and drift benches fit the same blocks at typical, and the loop, pump and
cycles benches run the same lock-band transients at each corner. When SARFWD_SHARED_RUNS names
a folder (.ci/run sets it, empty, for each sign-off run), a deck is kept there under its
fingerprint after a clean run, and a bench that builds the same deck takes the kept log and
output files instead of simulating it again. ngspice gives the same bytes for the same input,
so the figures do not change; only the CPU time moves to the bench that ran first.

The fingerprint is everything that reaches ngspice: the deck without its title line, every
file that it names by absolute path (by content, the kit's files by path, size and time),
the subcircuits of the bench's netlist that the deck instantiates, directly or through other
subcircuits, with the netlist's statements outside any subcircuit, the start-up file and the
ngspice program. Paths of the run folder and the project are left out, so a fault's copy of
the project shares the decks that its patch does not reach.
"""
import contextlib
import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ENVIRONMENT = "SARFWD_SHARED_RUNS"
# an absolute path after a line start, a space, a quote, '=' or '('
PATH = re.compile(r"(?:(?<=^)|(?<=[\s\"'=(]))/[^\s\"')\]]+", re.M)
BINARY_SUFFIXES = (".osdi", ".so")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def store():
    """The folder of kept decks, or None when sharing is off."""
    folder = os.environ.get(ENVIRONMENT, "")
    if not folder:
        return None
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


# FINGERPRINT

def logical_lines(text):
    """Lines with '+' continuations joined, comment lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def instance_names(text):
    """Lower-case words of X lines that may name a subcircuit: every word after the
    instance's own name that is not a parameter assignment. A port that happens to share a
    subcircuit's name only makes the fingerprint stricter."""
    names = set()
    for line in logical_lines(text):
        if line[0] in "xX":
            words = re.sub(r"\s*=\s*", "=", line.split(";")[0].split("$ ")[0]).split()
            names.update(word.lower() for word in words[1:] if "=" not in word)
    return names


def split_netlist(text):
    """({subcircuit name: [distinct definitions in order]}, lines outside any subcircuit). A
    .subckt without its .ends raises ValueError."""
    blocks, outside, current, name = {}, [], None, None
    for line in text.splitlines():
        opened = SUBCKT.match(line)
        if current is None and opened:
            name, current = opened.group(1).lower(), [line]
        elif current is not None:
            if SUBCKT.match(line):
                raise ValueError(f"subcircuit {name} opens another before its .ends")
            current.append(line)
            if ENDS.match(line):
                # the kit's cells come once with each block that uses them; ngspice keeps the first
                definitions = blocks.setdefault(name, [])
                if "\n".join(current) not in definitions:
                    definitions.append("\n".join(current))
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return blocks, "\n".join(outside)


def used_subcircuits(blocks, seeds):
    """Names of the netlist's subcircuits reached from the seed names."""
    used, pending = set(), [name for name in seeds if name in blocks]
    while pending:
        name = pending.pop()
        if name in used:
            continue
        used.add(name)
        for definition in blocks[name]:
            pending += [inner for inner in instance_names(definition) if inner in blocks and inner not in used]
    return used


class Fingerprint:
    """sha256 of a deck as ngspice sees it, for one bench's netlist and project root."""

    def __init__(self, netlist, project, kit):
        self.netlist = Path(netlist).resolve()
        self.project = str(Path(project).resolve())
        self.kit = str(Path(kit).resolve())
        self.seeds = set()
        self.files = {}

    def file(self, path):
        resolved = Path(path).resolve()
        if resolved == self.netlist:
            return "netlist"
        if resolved in self.files:
            return self.files[resolved]
        if str(resolved).startswith(self.kit + os.sep):
            status = resolved.stat()
            digest = f"kit {resolved} {status.st_size} {status.st_mtime_ns}"
        elif resolved.suffix in BINARY_SUFFIXES:
            digest = hashlib.sha256(resolved.read_bytes()).hexdigest()
        else:
            self.files[resolved] = "pending"       # a file that includes itself
            digest = hashlib.sha256(self.text(resolved.read_text(errors="replace")).encode()).hexdigest()
        self.files[resolved] = digest
        return digest

    def text(self, text):
        """The text with each named file replaced by its digest and the project's root by a
        mark; its X lines' names join the seeds of the netlist's closure."""
        self.seeds |= instance_names(text)

        def named(found):
            path = found.group(0)
            return f"<{self.file(path)}>" if os.path.isfile(path) else path
        return PATH.sub(named, text).replace(self.project, "<project>")

    def deck(self, deck_text, start_up=""):
        body = self.text(deck_text.split("\n", 1)[1] if "\n" in deck_text else "")
        start = self.text(start_up)
        netlist_text = self.netlist.read_text(errors="replace")
        try:
            blocks, outside = split_netlist(netlist_text)
        except ValueError:
            closure = self.text(netlist_text)     # take the whole netlist, which can only be stricter
        else:
            outside = self.text("\n".join(logical_lines(outside)))
            used = used_subcircuits(blocks, self.seeds)
            closure = outside + "\n" + "\n".join(self.text("\n".join(blocks[name])) for name in sorted(used))
        program = shutil.which("ngspice") or "ngspice"
        status = os.stat(program) if os.path.exists(program) else None
        parts = [body, start, closure, f"{program} {status.st_size if status else ''} {status.st_mtime_ns if status else ''}"]
        return hashlib.sha256("\n\x00\n".join(parts).encode()).hexdigest()


def fingerprint(deck_text, netlist, project, kit, start_up=""):
    return Fingerprint(netlist, project, kit).deck(deck_text, start_up)


# KEEPING AND TAKING

@contextlib.contextmanager
def locked(path):
    """One holder at a time for a fingerprint; a bench that builds the same deck waits."""
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def snapshot(folder):
    return {entry.name: (entry.stat().st_mtime_ns, entry.stat().st_size)
            for entry in os.scandir(folder) if entry.is_file()}


def written(before, after, skip):
    return sorted(name for name, state in after.items() if name not in skip and before.get(name) != state)


def keep(kept, folder, files, origin, cpu_seconds):
    """Copy a clean run's files into the store in one step."""
    temporary = kept.with_name(f".{kept.name}.{os.getpid()}")
    if temporary.exists():
        shutil.rmtree(temporary)
    (temporary / "files").mkdir(parents=True)
    for name in files:
        shutil.copyfile(folder / name, temporary / "files" / name)
    (temporary / "origin.txt").write_text(f"{origin} {cpu_seconds:.2f}\n")
    os.replace(temporary, kept)


def take(kept, folder):
    """Copy the kept files into the run folder; returns (origin, CPU seconds where it ran)."""
    for source in sorted((kept / "files").iterdir()):
        shutil.copyfile(source, folder / source.name)
    origin, seconds = (kept / "origin.txt").read_text().split()
    return origin, float(seconds)
