import pytest

import merge_fingers

FINGER = "sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0"


def devices(lines):
    return [line.split() for line in lines if line[:1].upper() == "X"]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_identical_fingers_become_one_device_with_m():
    lines = [".subckt core tp tn tail vss", f"X0 tp tn tail vss {FINGER}", f"X1 tp tn tail vss {FINGER}",
             f"X2 tp tn tail vss {FINGER}", ".ends core"]
    merged = devices(merge_fingers.merge(lines))
    assert len(merged) == 1
    assert merged[0][:6] == ["X0", "tail", "tn", "tp", "vss", "sg13_lv_nmos"]
    assert parameters(merged[0])["m"] == "3"
    assert float(parameters(merged[0])["w"]) == pytest.approx(2.5e-6)


def test_a_swapped_finger_joins_with_its_areas_swapped():
    lines = [".subckt core a b g vss",
             "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u",
             "X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=0.13u",
             "X2 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u", ".ends"]
    merged = devices(merge_fingers.merge(lines))
    # X0 and X1 are the same finger seen from either end; X2 has its larger diffusion on a
    assert len(merged) == 2
    by_name = {words[0]: parameters(words) for words in merged}
    assert by_name["X0"]["m"] == "2"
    assert float(by_name["X0"]["ad"]) == pytest.approx(1e-12) and float(by_name["X0"]["as"]) == pytest.approx(2e-12)
    assert by_name["X2"]["m"] == "1"
    assert float(by_name["X2"]["ad"]) == pytest.approx(2e-12) and float(by_name["X2"]["as"]) == pytest.approx(1e-12)


def test_unequal_fingers_and_other_models_stay_apart():
    lines = [".subckt core a g b vss",
             f"X0 a g b vss {FINGER}",
             f"X1 a g b vss {FINGER.replace('ad=0.475p', 'ad=0.85p')}",
             f"X2 a g b vss {FINGER} rfmode=1",
             "X3 a b cap_cmim l=2.53u w=2.53u",
             "X4 a b cap_cmim l=2.53u w=2.53u",
             "C0 a vss 1.2f", ".ends"]
    merged = merge_fingers.merge(lines)
    assert len(devices(merged)) == 5
    assert "C0 a vss 1.2f" in merged
    assert sum(line.startswith("X3 a b cap_cmim") or line.startswith("X4 a b cap_cmim") for line in merged) == 2


def test_an_existing_multiplier_adds_up():
    lines = [".subckt core a g b vss", f"X0 a g b vss {FINGER} m=2", f"X1 a g b vss {FINGER}", ".ends"]
    assert parameters(devices(merge_fingers.merge(lines))[0])["m"] == "3"


def test_fingers_of_two_subcircuits_stay_apart():
    lines = [".subckt one a g b vss", f"X0 a g b vss {FINGER}", ".ends",
             ".subckt two a g b vss", f"X0 a g b vss {FINGER}", ".ends"]
    assert len(devices(merge_fingers.merge(lines))) == 2


@pytest.mark.parametrize("line", ["X0 a g b vss sg13_lv_nmos w=2.5x l=0.13u", "X0 a g vss sg13_lv_nmos w=1u",
                                  "+ w=1u"])
def test_garbled_lines_fail(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt core a g b vss", line, ".ends"])


def test_a_finger_with_no_source_area_keeps_its_areas():
    lines = [".subckt core vtune g vss",
             "X0 vtune g vtune vss sg13_lv_nmos ad=0.285p pd=1.88u as=12.96p ps=129u w=1.5u l=0.5u rfmode=1",
             "X1 vtune g vtune vss sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.5u rfmode=1",
             "X2 vtune g vtune vss sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.5u rfmode=1", ".ends"]
    merged = {words[0]: parameters(words) for words in devices(merge_fingers.merge(lines))}
    assert merged["X1"]["m"] == "2"
    # the kit recomputes both areas at as <= 1e-50, so the empty source must stay above that and negligible
    assert 1e-50 < float(merged["X1"]["as"]) < 1e-20
    assert float(merged["X1"]["ad"]) == pytest.approx(0.51e-12)
    assert float(merged["X0"]["as"]) == pytest.approx(12.96e-12)
    total = sum((float(p["as"]) + float(p["ad"])) * float(p["m"]) for p in merged.values())
    assert total == pytest.approx((12.96 + 0.285 + 2 * 0.51) * 1e-12, rel=1e-9)
