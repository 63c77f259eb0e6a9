import pytest

from benches import loop_gain
from benches.loop_gain import CutError, cut
from osscar import spice

NETLIST = """\
.subckt mirror iref en irep vdd vss
xswitch0 sum en drain0 vss sg13_lv_nmos w=0.5u l=0.13u
xinput_cascode gate iref drain vss sg13_lv_nmos w=4u l=0.5u
.ends mirror
.subckt bias irep vcm en vdd vss
xswitch0 top0 en vdd vdd sg13_lv_pmos w=0.23u l=0.13u
xreplica vcm vcm source source sg13_lv_pmos w=5u l=0.2u
.ends bias
"""


# CUTS

def test_gate_moves_and_drain_stays():
    opened = cut(NETLIST, "bias", "xreplica", 2, "vcm", "vcm_loop")
    assert "xreplica vcm vcm_loop source source sg13_lv_pmos w=5u l=0.2u" in opened
    assert "xreplica vcm_loop vcm" not in opened


def test_drain_moves():
    opened = cut(NETLIST, "mirror", "xinput_cascode", 1, "gate", "gate_loop")
    assert "xinput_cascode gate_loop iref drain vss" in opened


def test_only_the_named_cell_changes():
    opened = cut(NETLIST, "bias", "xswitch0", 2, "en", "en_loop")
    assert "xswitch0 top0 en_loop vdd vdd" in opened
    assert "xswitch0 sum en drain0 vss" in opened
    opened = cut(NETLIST, "mirror", "xswitch0", 2, "en", "en_loop")
    assert "xswitch0 sum en_loop drain0 vss" in opened
    assert "xswitch0 top0 en vdd vdd" in opened


def test_every_cut_of_the_bench_finds_its_device():
    text = (spice.ROOT / "spice" / "bias.sp").read_text() + (spice.ROOT / "spice" / "mirror.sp").read_text()
    for cell, device, terminal, net, new_net in loop_gain.CUTS:
        text = cut(text, cell, device, terminal, net, new_net)
    assert text.count("vcm_loop") == 3
    assert text.count("gate_loop") == 1


def test_missing_device_fails():
    with pytest.raises(CutError):
        cut(NETLIST, "bias", "xfollow_p", 2, "middle_p", "middle_p_loop")


def test_missing_cell_fails():
    with pytest.raises(CutError):
        cut(NETLIST, "transconductor", "xreplica", 2, "vcm", "vcm_loop")


def test_wrong_net_fails():
    with pytest.raises(CutError):
        cut(NETLIST, "bias", "xreplica", 3, "vcm", "vcm_loop")


def test_terminal_out_of_range_fails():
    with pytest.raises(CutError):
        cut(NETLIST, "bias", "xreplica", 40, "vcm", "vcm_loop")


def test_repeated_device_fails():
    doubled = NETLIST.replace(".ends bias", "xreplica vcm vcm source source sg13_lv_pmos w=5u l=0.2u\n.ends bias")
    with pytest.raises(CutError):
        cut(doubled, "bias", "xreplica", 2, "vcm", "vcm_loop")


def test_continued_line_fails():
    continued = NETLIST.replace("xreplica vcm vcm source source sg13_lv_pmos w=5u l=0.2u",
                                "xreplica vcm vcm source source sg13_lv_pmos\n+ w=5u l=0.2u")
    with pytest.raises(CutError):
        cut(continued, "bias", "xreplica", 2, "vcm", "vcm_loop")


# DECK

def test_deck_body_drops_title_and_end():
    assert loop_gain.deck_body("title\nv1 a 0 1\n.end\n") == "v1 a 0 1"


def test_deck_without_end_fails():
    with pytest.raises(spice.SimulationError):
        loop_gain.deck_body("title\nv1 a 0 1\n")


# PARAMETERS

def test_parameters_follow_the_environment():
    lines = loop_gain.parameter_lines({"SIGNOFF_GAIN_CODE": "15", "SIGNOFF_VDD": "1.2"})
    assert lines == [".param gain_code=15"]
    assert loop_gain.parameter_lines({}) == []


def test_garbled_parameter_fails():
    with pytest.raises(spice.SimulationError):
        loop_gain.parameter_lines({"SIGNOFF_FREQ_CODE": "eight"})
