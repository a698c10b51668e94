import pytest

from newtrak import blocks, hold_bench

SCHEMATIC = """.subckt linear_amplifier vdd vss out hold_out
xmh hd hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4
xmsm2 hold sm vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends
"""

EXTRACTED = """.subckt linear_stage vdd vss out
XM374 vss xamp_hold xamp_hd vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=8
XM375 xamp_hd xamp_hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=8
XM12 xamp_hold xamp_sm vdd vdd sky130_fd_pr__pfet_01v8 l=2 nf=1 w=2
.ends
"""


def test_schematic_fingers_move_to_their_own_gate_net():
    text, net = hold_bench.split_netlist(SCHEMATIC)
    lines = text.splitlines()
    assert net == "hold"
    assert lines[1].split()[2] == hold_bench.SPLIT
    assert lines[2].split()[1] == "hold"
    assert lines[4:6] == [f"vinject {hold_bench.SPLIT} hold dc 0 ac 1", "iinject 0 hold dc 0 ac 0"]
    assert lines[6] == ".ends"


def test_extracted_hold_net_is_found_by_its_gates():
    text, net = hold_bench.split_netlist(EXTRACTED)
    assert net == "xamp_hold"
    assert text.splitlines()[1].split()[2] == hold_bench.SPLIT
    assert text.splitlines()[2].split()[2] == hold_bench.SPLIT
    assert text.splitlines()[3].split()[1] == "xamp_hold"


def test_netlist_without_hold_gates_fails():
    with pytest.raises(blocks.BlockError):
        hold_bench.split_netlist(SCHEMATIC.replace("xmh hd hold", "xmh hd gn"))


def test_finger_drain_in_the_schematic():
    text, _ = hold_bench.split_netlist(SCHEMATIC)
    assert hold_bench.finger_drain(text, hold_bench.SPLIT) == "hd"


def test_finger_drain_when_extraction_swaps_drain_and_source():
    text, _ = hold_bench.split_netlist(EXTRACTED)
    assert hold_bench.finger_drain(text, hold_bench.SPLIT) == "xamp_hd"


def test_fingers_on_two_drain_nets_fail():
    text, _ = hold_bench.split_netlist(EXTRACTED.replace("XM375 xamp_hd", "XM375 xamp_hd2"))
    with pytest.raises(blocks.BlockError):
        hold_bench.finger_drain(text, hold_bench.SPLIT)


def test_no_fingers_fail():
    with pytest.raises(blocks.BlockError):
        hold_bench.finger_drain(SCHEMATIC, hold_bench.SPLIT)
