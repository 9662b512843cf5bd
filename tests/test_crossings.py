import subprocess

import pytest

import crossings
import simrun

MODELS = simrun.KIT_MODELS / "models"


def hand_header(monkeypatch, folder, crossing):
    for name, value in crossings.environment(crossing, "model").items():
        monkeypatch.setenv(name, value)
    # the schematic core keeps the test free of make pex
    monkeypatch.delenv("SARFWD_EXTRACTED")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return simrun._hand_setup(folder)


# THE LIST OF CROSSINGS

def test_each_crossing_with_its_benches():
    every = ("model", "pump", "vco")
    expected = {
        "slow_cold": ("ss", 1.14, -40, "wcs", "wcs", {}, every),
        "fast_hot_low_supply": ("ff", 1.14, 125, "bcs", "bcs", {}, every),
        "ss_bcs_passives": ("ss", 1.14, 125, "bcs", "bcs", {}, every),
        "ff_wcs_passives": ("ff", 1.26, -40, "wcs", "wcs", {}, every),
        "rppd_low_rhigh_high": ("tt", 1.2, 27, "typ", "typ", {"rppd": 234, "rhigh": 1700}, every),
        "rppd_high_rhigh_low": ("tt", 1.2, 27, "typ", "typ", {"rppd": 286, "rhigh": 1020}, every),
        "typical_cold_high_supply": ("tt", 1.26, -40, "typ", "typ", {}, ("vco",)),
        "slow_cold_high_supply": ("ss", 1.26, -40, "wcs", "wcs", {}, ("vco",)),
        "slow_cold_high_supply_bcs": ("ss", 1.26, -40, "bcs", "bcs", {}, ("vco",)),
        "slow_hot_high_supply_bcs": ("ss", 1.26, 125, "bcs", "bcs", {}, ("vco",)),
    }
    found = {name: (s["process"], s["vdd"], s["temp"], s["res"], s["cap"], s.get("sheets", {}), tuple(s["benches"]))
             for name, s in crossings.CROSSINGS.items()}
    assert found == expected
    runs = crossings.jobs()
    assert len(runs) == 6 * 3 + 4
    assert [bench for crossing, bench in runs if crossing == "typical_cold_high_supply"] == ["vco"]
    for crossing in ("slow_cold_high_supply", "slow_cold_high_supply_bcs", "slow_hot_high_supply_bcs"):
        assert [bench for name, bench in runs if name == crossing] == ["vco"]


@pytest.mark.parametrize("change", [
    {"resistance": "wcs"},
    {"process": "sf"},
    {"cap": "worst"},
    {"sheets": {"rsil": 7.98}},
    {"sheets": {"rppd": 250}},
    {"benches": ("vco", "loop")},
    {"benches": ()},
])
def test_a_crossing_with_an_unknown_setting_fails(change):
    settings = dict(crossings.CROSSINGS["rppd_low_rhigh_high"], **change)
    with pytest.raises(ValueError):
        crossings.environment("trial", "model", settings)


def test_benches_of_one_crossing_run_in_folders_apart():
    # the model bench writes its pump fit's decks under pump/, beside a pump bench of its own
    roots = {bench: crossings.environment("slow_cold", bench)["SARFWD_HAND_ROOT"] for bench in crossings.BENCHES}
    assert len(set(roots.values())) == len(crossings.BENCHES)
    assert roots["model"].endswith("slow_cold/model") and roots["pump"].endswith("slow_cold/pump")


def test_an_unknown_bench_fails():
    with pytest.raises(ValueError, match="bench"):
        crossings.environment("slow_cold", "loop")


def test_a_crossing_without_its_supply_fails():
    settings = dict(crossings.CROSSINGS["slow_cold"])
    del settings["vdd"]
    with pytest.raises(ValueError, match="missing"):
        crossings.environment("trial", "model", settings)


# HAND HEADER

def test_header_with_the_resistors_apart_carries_both_sheets(tmp_path, monkeypatch):
    header = hand_header(monkeypatch, tmp_path, "rppd_low_rhigh_high")[0].read_text().splitlines()
    corner = header.index(f".lib {MODELS}/cornerRES.lib res_typ")
    assert header.index(".param rsh_rppd=234") > corner
    assert header.index(".param rsh_rhigh=1700") > corner
    assert ".param vdd=1.2" in header and ".temp 27" in header


def test_header_of_a_plain_crossing_keeps_the_kit_sheets(tmp_path, monkeypatch):
    monkeypatch.setenv("SARFWD_SHEETS", "rppd=286")
    header = hand_header(monkeypatch, tmp_path, "typical_cold_high_supply")[0].read_text()
    assert "rsh_" not in header
    assert ".param vdd=1.26" in header and ".temp -40" in header


@pytest.mark.parametrize("sheets", ["rpoly=234", "rppd=", "rppd=low", "rppd=234 rppd=286", "rppd=-5", "rppd"])
def test_a_garbled_sheet_setting_fails(sheets, monkeypatch):
    monkeypatch.setenv("SARFWD_SHEETS", sheets)
    with pytest.raises(simrun.SimulationError):
        simrun.sheet_lines()


def test_sheets_under_signoff_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SARFWD_SHEETS", "rppd=234")
    with pytest.raises(simrun.SimulationError, match="hand runs"):
        simrun.inputs("trial")


def resistances(folder, init, first_lines):
    """rppd and rhigh of 10 squares each, from one operating point in ngspice."""
    deck = folder / "sheets.sp"
    deck.write_text("\n".join(["sheet check", *first_lines,
                               "V1 a 0 1", "V2 b 0 1",
                               "X1 a 0 0 rppd w=1u l=10u b=0", "X2 b 0 0 rhigh w=1u l=10u b=0",
                               ".control", "op", "print -1/i(V1)", "print -1/i(V2)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**simrun.os.environ, "SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"})
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("-1/i(v")]
    assert len(values) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    return values


def test_ngspice_takes_the_sheets_of_the_header(tmp_path, monkeypatch):
    header, _, init = hand_header(monkeypatch, tmp_path, "rppd_low_rhigh_high")
    apart = resistances(tmp_path, init, [f'.include "{header}"'])
    best = resistances(tmp_path, init, [f".lib {MODELS}/cornerRES.lib res_bcs"])
    worst = resistances(tmp_path, init, [f".lib {MODELS}/cornerRES.lib res_wcs"])
    assert apart[0] == pytest.approx(best[0], rel=1e-6)
    assert apart[1] == pytest.approx(worst[1], rel=1e-6)
    assert worst[0] / best[0] > 1.15


# REPORT

def test_report_names_the_sheets_and_benches(tmp_path):
    output = tmp_path / "crossings.md"
    result = {"crossing": "typical_cold_high_supply", "bench": "vco", "code": 0, "reason": "",
              "figures": {"stress_v": ["1.31"], "f_low_ghz_c3": ["5.5"]}, "minutes": 3.0}
    crossings.write([result], output)
    text = output.read_text()
    assert text.startswith("# Crossings\n\nGenerated by benches/crossings.py")
    assert "| rppd_low_rhigh_high | tt | 1.2 | 27 | typ, rppd 234 and rhigh 1700 Ohm/sq | typ | model, pump, vco |" in text
    assert "| typical_cold_high_supply | tt | 1.26 | -40 | typ | typ | vco |" in text
    assert "| stress_v | 1.31 |" in text and "f_low_ghz_c3" not in text
