# ------------------------------------------------------------------------------
# test_loops.py  Opening the local loops in a block netlist
# ------------------------------------------------------------------------------
import pytest

from alctac import loops
from alctac.figures import ReadingError

NETLIST = """* cells
.subckt gm_cell vdd vss inp inn dp dn v_vg stop vbn_gm
X1 vdd vbp vbq vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6
X5 vdd vbp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=20
X6 vdd
+ vbp d2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=20
X50 vbp vbcg vbq vbq sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
X2 d1 vbp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw23 d1 vbp 1.95e-14
.ends gm_cell
.subckt bias vdd vss ibias v_init v_vg v_cm vbn_gm i_ota i_cmfb
xmcmfol ycm gcm v_cm v_cm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4
xmcmsh  v_cm ycm  vss vss   sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends bias
.subckt other a b
X9 a vbp b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_gates_on_the_node_move_and_nothing_else():
    text, moved = loops.open_gates(NETLIST, "gm_cell", "vbp", "vbp_gate")
    assert moved == 3
    lines = text.split("\n")
    assert "X1 vdd vbp_gate vbq vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6" in lines
    assert "X6 vdd vbp_gate d2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=20" in lines
    # the driver's drain, a capacitor, a wire load and another block keep vbp
    assert "X50 vbp vbcg vbq vbq sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4" in lines
    assert "X2 d1 vbp sky130_fd_pr__cap_mim_m3_1 l=3 w=3" in lines
    assert "Cw23 d1 vbp 1.95e-14" in lines
    assert "X9 a vbp b b sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_one_gate_of_the_follower_moves():
    text, moved = loops.open_gates(NETLIST, "bias", "ycm", "ycm_gate")
    assert moved == 1
    assert "xmcmsh v_cm ycm_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5" in text.split("\n")
    assert "xmcmfol ycm gcm v_cm v_cm" in text


@pytest.mark.parametrize("block, node", [("ota", "vbp"), ("gm_cell", "vbx"), ("bias", "v_cm_missing")])
def test_missing_block_or_node_fails(block, node):
    with pytest.raises(ReadingError):
        loops.open_gates(NETLIST, block, node, "opened")


def test_block_twice_or_node_taken_fails():
    with pytest.raises(ReadingError):
        loops.open_gates(NETLIST + NETLIST, "gm_cell", "vbp", "vbp_gate")
    with pytest.raises(ReadingError):
        loops.open_gates(NETLIST.replace("w=20 l=0.5", "w=20 l=0.5\nX7 vbp_gate a b b sky130_fd_pr__nfet_01v8"),
                         "gm_cell", "vbp", "vbp_gate")


def test_deck_loses_its_block_includes_only():
    deck = "* loop testbench\n.include ../circuits/bias.sp\n.include ../circuits/ota.sp\nvvdd vdd 0 1.8\n.end\n"
    text = loops.deck_text(deck, "/h/header.spice", "cells_open.spice").split("\n")
    assert text[:3] == ["* loop testbench", '.include "/h/header.spice"', '.include "cells_open.spice"']
    assert "vvdd vdd 0 1.8" in text and not any("../circuits" in line for line in text)


def test_loop_deck_probes_the_opened_nodes():
    deck = loops.DECK.read_text()
    for block, node, opened in loops.OPENINGS:
        instance = {"gm_cell": "xgm", "bias": "xbias"}[block]
        assert f"{instance}.{opened}" in deck and f"{instance}.{node}" in deck
