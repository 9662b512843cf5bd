import os

import pytest

import shared_runs
import simrun

NETLIST = """* cells
.subckt inner a b
R1 a b 1k
.ends inner
.subckt outer a b
Xin a b inner
.ends outer
.subckt unused a b
R1 a b 2k
.ends unused
"""

DECK = """* BENCH NAME
.include "{header}"
.include "{netlist}"
V1 in 0 1
X1 in out outer w=1u
R2 out 0 1k
.control
op
wrdata {data} v(out)
.endc
.end
"""


def project(root, netlist=NETLIST, header="* corner\n.temp 27\n"):
    """A project root with a run folder holding a header and a netlist; returns the deck text."""
    folder = root / "build" / "run"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return folder, DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice", data="out.txt")


@pytest.fixture
def kit(tmp_path):
    """An empty kit folder."""
    folder = tmp_path / "kit"
    folder.mkdir()
    return folder


def key(root, deck, kit):
    return shared_runs.fingerprint(deck, root / "build" / "run" / "cells.spice", root, kit)


def test_same_deck_in_two_projects_shares(tmp_path, kit):
    _, first = project(tmp_path / "a")
    _, second = project(tmp_path / "b")
    second = second.replace("* BENCH NAME", "* other bench, other title")
    assert key(tmp_path / "a", first, kit) == key(tmp_path / "b", second, kit)


@pytest.mark.parametrize("line, edited, shares", [
    ("R1 a b 2k", "R1 a b 3k", True),       # in the unused subcircuit
    ("R1 a b 1k", "R1 a b 1.1k", False),    # in inner, which the deck reaches through outer
])
def test_netlist_edit_counts_only_where_the_deck_reaches(tmp_path, kit, line, edited, shares):
    _, first = project(tmp_path / "a")
    _, second = project(tmp_path / "b", NETLIST.replace(line, edited))
    assert (key(tmp_path / "a", first, kit) == key(tmp_path / "b", second, kit)) is shares


def test_header_and_deck_count(tmp_path, kit):
    _, first = project(tmp_path / "a")
    _, second = project(tmp_path / "b", header="* corner\n.temp 125\n")
    assert key(tmp_path / "a", first, kit) != key(tmp_path / "b", second, kit)
    assert key(tmp_path / "a", first, kit) != key(tmp_path / "a", first.replace("V1 in 0 1", "V1 in 0 1.2"), kit)


def test_binary_file_counts_by_content(tmp_path, kit):
    keys = []
    for name, content in (("a", b"\x00one"), ("b", b"\x00one"), ("c", b"\x00two")):
        folder, deck = project(tmp_path / name)
        model = tmp_path / name / "build" / "model.osdi"
        model.write_bytes(content)
        keys.append(key(tmp_path / name, deck.replace(".control\n", f".control\npre_osdi {model}\n"), kit))
    assert keys[0] == keys[1] != keys[2]


def test_kit_file_counts_by_path(tmp_path, kit):
    library = kit / "models.lib"
    library.write_text("* models\n")
    folder, deck = project(tmp_path / "a", header=f".lib {library} tt\n")
    first = key(tmp_path / "a", deck, kit)
    library.write_text("* other models\n")
    os.utime(library, ns=(1, 1))
    assert key(tmp_path / "a", deck, kit) != first


def test_garbled_netlist_takes_all_of_it(tmp_path, kit):
    garbled = NETLIST.replace(".ends unused\n", "")
    with pytest.raises(ValueError):
        shared_runs.split_netlist(garbled)
    _, first = project(tmp_path / "a", garbled)
    _, second = project(tmp_path / "b", garbled.replace("R1 a b 2k", "R1 a b 3k"))
    assert key(tmp_path / "a", first, kit) != key(tmp_path / "b", second, kit)


def test_instance_names_skip_parameters():
    names = shared_runs.instance_names("X1 a b outer w = 1u l=2u\n+ m=2\nR1 a b 1k\nXsecond c d inner ; comment outer2")
    assert {"outer", "inner", "a", "b", "c", "d"} <= names
    assert not {"w", "1u", "l", "m", "outer2", "r1"} & names


@pytest.fixture
def under_signoff(tmp_path, monkeypatch):
    """signoff's variables for a run with a header, a netlist and a store of kept decks; returns the store."""
    store = tmp_path / "store"
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv(shared_runs.ENVIRONMENT, str(store))
    monkeypatch.setattr(simrun, "SHARED", [])
    return store


def test_second_bench_takes_the_kept_run(tmp_path, monkeypatch, under_signoff):
    body = "V1 in 0 1\nX1 in out outer\nR2 out 0 3k\n.control\nop\nprint v(out)\nwrdata out.txt v(out)\n.endc"
    folders = []
    for bench in ("first", "second"):
        folder = tmp_path / bench / "typical"
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        log = simrun.run(bench, "divider", body)
        assert simrun.measured(log, "v(out)") == pytest.approx(0.75, rel=1e-6)
        folders.append(folder)
    assert (folders[0] / "out.txt").read_text() == (folders[1] / "out.txt").read_text()
    assert "shared from" not in (folders[0] / "deck_cpu.txt").read_text()
    assert "shared from first/typical/divider" in (folders[1] / "deck_cpu.txt").read_text()
    assert len(simrun.SHARED) == 1
    assert simrun.shared_summary()[0] == "shared_decks = 1"


def test_failed_run_is_not_kept(tmp_path, monkeypatch, under_signoff):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    with pytest.raises(simrun.SimulationError):
        simrun.run("bench", "broken", "V1 in 0 1\nX1 in out nosuchcell\n.control\nop\n.endc")
    assert not [path for path in under_signoff.iterdir() if path.is_dir()]


def test_repeated_kit_cell_counts_once(tmp_path, kit):
    cell = ".subckt leaf a b\nR1 a b 5k\n.ends leaf\n"
    netlist = NETLIST.replace("R1 a b 1k", "Xleaf a b leaf")
    _, first = project(tmp_path / "a", cell + netlist)
    _, second = project(tmp_path / "b", cell + netlist + cell)
    _, third = project(tmp_path / "c", cell + netlist + cell.replace("5k", "6k"))
    assert key(tmp_path / "a", first, kit) == key(tmp_path / "b", second, kit)
    assert key(tmp_path / "a", first, kit) != key(tmp_path / "c", third, kit)
