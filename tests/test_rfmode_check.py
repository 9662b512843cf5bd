import pytest

import rfmode_check

SCHEMATIC = """.subckt core vdd vss tp tn vtune gate
Xpair_p tp tn tail vss sg13_lv_nmos w=5u l=0.13u ng=2 ; a comment
Xvaractor vtune gate vtune vss sg13_lv_nmos w=3u l=0.5u ng=2 rfmode=1
Xpark tp gate vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xcap tp tn cap_cmim w=5u l=5u
.ends core
"""

EXTRACTED = """* Extracted by KLayout
.SUBCKT core
X$1 \\$1 \\$2 \\$3 \\$4 nmos_l0p13u_ng2_w5u
X$2 \\$5 \\$6 \\$5 \\$5 \\$4 rfnmos_l0p5u_ng2_w3u
X$3 \\$1 \\$6 \\$7 \\$7 pmos_l0p5u_ng1_w0p3u
X$4 \\$1 \\$2 cmim_l5u_w5u
.ENDS core

.SUBCKT nmos_l0p13u_ng2_w5u \\$1 \\$2 \\$3 \\$4
M$1 \\$1 \\$2 \\$3 \\$4 sg13_lv_nmos L=0.13u W=2.5u AS=0.5p AD=0.3p PS=3u
+ PD=2u rfmode=0
M$2 \\$3 \\$2 \\$1 \\$4 sg13_lv_nmos L=0.13u W=2.5u AS=0.3p AD=0.5p PS=2u
+ PD=3u rfmode=0
.ENDS nmos_l0p13u_ng2_w5u

.SUBCKT rfnmos_l0p5u_ng2_w3u \\$1 \\$2 \\$3 \\$4 \\$5
M$3 \\$1 \\$2 \\$3 \\$5 sg13_lv_nmos L=0.5u W=1.5u AS=0.5175p AD=0.285p PS=3.69u
+ PD=1.88u rfmode=1
M$4 \\$3 \\$2 \\$4 \\$5 sg13_lv_nmos L=0.5u W=1.5u AS=0.285p AD=0.5175p PS=1.88u
+ PD=3.69u rfmode=1
.ENDS rfnmos_l0p5u_ng2_w3u

.SUBCKT pmos_l0p5u_ng1_w0p3u \\$1 \\$2 \\$3 \\$4
M$1 \\$1 \\$2 \\$3 \\$4 sg13_lv_pmos L=0.5u W=0.3u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
.ENDS pmos_l0p5u_ng1_w0p3u
"""


def problems(extracted=EXTRACTED, schematic=SCHEMATIC):
    return rfmode_check.compare(rfmode_check.extracted_fingers(extracted, "core"),
                                rfmode_check.schematic_fingers(schematic, "core"))


def test_the_drawn_cells_match_the_schematic():
    assert problems() == []
    fingers = rfmode_check.extracted_fingers(EXTRACTED, "core")
    assert fingers[("sg13_lv_nmos", 500, 1500)] == {1: 2}
    assert fingers[("sg13_lv_nmos", 130, 2500)] == {0: 2}


def test_a_plain_varactor_fails():
    found = problems(EXTRACTED.replace("PD=1.88u rfmode=1", "PD=1.88u rfmode=0"))
    assert len(found) == 1 and "w=1500n" in found[0]


def test_a_plain_device_read_as_rf_fails():
    found = problems(EXTRACTED.replace("PD=1u rfmode=0", "PD=1u rfmode=1"))
    assert len(found) == 1 and "sg13_lv_pmos" in found[0]


def test_a_varactor_left_plain_in_the_schematic_fails():
    assert len(problems(schematic=SCHEMATIC.replace(" rfmode=1", ""))) == 1


def test_a_missing_finger_fails():
    found = problems(EXTRACTED.replace("X$3 \\$1 \\$6 \\$7 \\$7 pmos_l0p5u_ng1_w0p3u\n", ""))
    assert len(found) == 1 and "none" in found[0]


@pytest.mark.parametrize("text", ["", "* nothing\n", EXTRACTED.replace(".SUBCKT core", ".SUBCKT other"),
                                  EXTRACTED.replace("W=1.5u", "W=1.5x"),
                                  EXTRACTED.replace("M$1 \\$1 \\$2 \\$3 \\$4 sg13_lv_pmos", "M$1 \\$1 sg13_lv_pmos")])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        problems(text)


def test_a_netlist_without_devices_fails():
    empty = ".SUBCKT core\nX$4 \\$1 \\$2 cmim_l5u_w5u\n.ENDS core\n"
    assert problems(empty)


def test_a_missing_file_fails(tmp_path, monkeypatch, capsys):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    monkeypatch.setattr("sys.argv", ["rfmode_check.py", str(tmp_path / "none.cir"), str(schematic), "core"])
    with pytest.raises(SystemExit) as stop:
        rfmode_check.main()
    assert stop.value.code not in (0, None)


def test_the_command_passes_a_good_pair(tmp_path, monkeypatch, capsys):
    extracted, schematic = tmp_path / "core.cir", tmp_path / "core.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    monkeypatch.setattr("sys.argv", ["rfmode_check.py", str(extracted), str(schematic), "core"])
    rfmode_check.main()
    assert "rfmode check: PASS" in capsys.readouterr().out
