import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

HEADER = ".subckt cell a b c vdd vss\n"
FINGER_A = "X0 a b c vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.5u pre_layout=0\n"
FINGER_B = "X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_two_fingers_become_one_instance_with_mean_areas():
    merged = merge_fingers.merge(HEADER + FINGER_A + FINGER_B + "Cw0 a vss 1e-15\n.ends cell\n")
    [words] = instances(merged)
    assert words[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    values = parameters(words)
    assert values["m"] == "2" and values["w"] == "2u" and values["l"] == "0.5u"
    # the second finger has drain and source the other way round
    assert float(values["ad"]) == pytest.approx((2e-12 + 4e-12) / 2)
    assert float(values["as"]) == pytest.approx((1e-12 + 3e-12) / 2)
    assert float(values["pd"]) == pytest.approx((6e-6 + 10e-6) / 2)
    assert float(values["ps"]) == pytest.approx((4e-6 + 8e-6) / 2)
    assert values["pre_layout"] == "0"
    assert "Cw0 a vss 1e-15" in merged and ".ends cell" in merged


def test_different_gate_width_or_length_stay_apart():
    other_gate = FINGER_B.replace(" c b a ", " c vdd a ")
    other_width = FINGER_B.replace("w=2u", "w=4u")
    other_length = FINGER_B.replace("l=0.5u", "l=1u")
    for other in (other_gate, other_width, other_length):
        merged = merge_fingers.merge(HEADER + FINGER_A + other + ".ends cell\n")
        assert [parameters(words)["m"] for words in instances(merged)] == ["1", "1"]


def test_the_order_of_the_fingers_does_not_matter():
    forward = merge_fingers.merge(HEADER + FINGER_A + FINGER_B + ".ends cell\n")
    backward = merge_fingers.merge(HEADER + FINGER_B + FINGER_A + ".ends cell\n")
    assert parameters(instances(forward)[0]) == parameters(instances(backward)[0])


def test_parallel_strips_become_one_instance_and_series_segments_stay():
    strip = "X5 a c vdd rppd w=0.5u l=4.5u\n"
    series = "X7 c b vdd rppd w=0.5u l=4.5u\n"
    merged = merge_fingers.merge(HEADER + FINGER_A + strip + strip.replace("X5 a c", "X6 c a")
                                 + series + ".ends cell\n")
    assert merged.count(" rppd w=0.5u l=4.5u m=2") == 1
    assert merged.count(" rppd w=0.5u l=4.5u m=1") == 1


def test_mim_capacitors_are_kept_as_drawn():
    merged = merge_fingers.merge(HEADER + FINGER_A + "X3 a vss cap_cmim w=1.25u l=1.25u\n.ends cell\n")
    assert "X3 a vss cap_cmim w=1.25u l=1.25u" in merged


def test_body_ties_of_the_extraction_are_kept():
    merged = merge_fingers.merge(HEADER + FINGER_A + "Rfloat0 net_1 0 1e15\n.ends cell\n")
    assert "Rfloat0 net_1 0 1e15" in merged


@pytest.mark.parametrize("line", [
    "X2 a b c vss sg13_lv_nmos w=2u l=oops\n",
    "X2 a b vdd rppd w=2u l=huge\n",
    "X2 a b vdd rppd w=2u\n",
    "X2 a vss cap_cmim w=1.25u\n",
    "X2 a b c vss sg13_lv_nmos w=2u\n",
    "X2 a b c vss sg13_lv_nmos w=2u l=0.5u ng=2\n",
    "X2 a b other_cell\n",
    "R0 a b 100\n",
    "Rfloat0 a 0 100\n",
    "Cw1 a vss\n",
    "+ w=2u\n",
])
def test_garbled_lines_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + FINGER_A + line + ".ends cell\n")


def test_a_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + ".ends cell\n")


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


SCHEMATIC = """.subckt cell a b c vdd vss
xpair a b c vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1p ad=1p ps=4u pd=4u $ two fingers
xother c vdd a vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=4u pd=4u
xload a c vdd rppd w=0.5u l=4.5u m=4 $ degeneration
.ends cell
"""


def test_merged_devices_take_the_schematic_names_and_terminal_order():
    names = merge_fingers.schematic_names(SCHEMATIC)
    strip = "X5 c a vdd rppd w=0.5u l=4.5u\n"
    strips = "".join(strip.replace("X5", f"X{index}") for index in range(5, 9))
    other = "X9 c vdd a vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u\n"
    merged = merge_fingers.merge(HEADER + FINGER_A + FINGER_B + other + strips + ".ends cell\n", names)
    found = {words[0]: words for words in instances(merged)}
    assert set(found) == {"xpair", "xother", "xload"}
    # the schematic's order: xother's drain is c, xload runs from a to c
    assert found["xother"][1:4] == ["c", "vdd", "a"]
    assert found["xload"][1:3] == ["a", "c"] and "m=4" in found["xload"]
    # the drain's areas follow the drain
    other_values = parameters(found["xother"])
    assert float(other_values["ad"]) == pytest.approx(1e-12)


def test_a_device_that_matches_no_schematic_device_keeps_a_number():
    names = merge_fingers.schematic_names(SCHEMATIC.replace("w=4u", "w=6u"))
    merged = merge_fingers.merge(HEADER + FINGER_A + FINGER_B + ".ends cell\n", names)
    assert instances(merged)[0][0].startswith("X")


def test_two_schematic_devices_alike_name_neither():
    twin = SCHEMATIC.replace("xother c vdd a", "xtwin a b c vss sg13_lv_nmos w=4u l=0.5u ng=2\nxother c vdd a")
    names = merge_fingers.schematic_names(twin)
    merged = merge_fingers.merge(HEADER + FINGER_A + FINGER_B + ".ends cell\n", names)
    assert instances(merged)[0][0].startswith("X")
