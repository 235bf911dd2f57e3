# ==============================================================================
# test_sequencer_netlist.py          Sequencer netlists, flip-flops and upsets
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_netlist")

spec = importlib.util.spec_from_file_location("sequencer_sim", os.path.join(ROOT, "benches", "sequencer_sim.py"))
sequencer_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_sim)


def flops(case):
    return sequencer_sim.flip_flops(sequencer_sim.read_netlist(os.path.join(CASES, case)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_yosys_netlist_holds_the_rtl_flip_flops():
    found = flops("yosys.v")
    assert len(found) == sequencer_sim.FLIP_FLOPS == 8
    assert sorted(q for _, q in found.values()) == sorted(
        ["reset_meta", "reset_n", "\\step[0]", "clamp", "ready", "acc_en", "iso", "power_on"])
    assert found["_18_"] == ("\\step_next[0]", "\\step[0]")


def test_power_flip_flop_is_set_by_sleep():
    netlist = sequencer_sim.read_netlist(os.path.join(CASES, "yosys.v"))
    cell, pins = netlist["_14_"]
    assert cell == "sky130_fd_sc_hd__dfbbp_1"
    assert (pins["SET_B"], pins["Q"]) == ("sleep", "power_on")


# ------------------------------------------------------------------------------
# Enables straight from a flip-flop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, source", [
    ("yosys.v",  "_14_"),
    ("routed.v", "\\power_on$_DFFSR_PNP_"),
])
def test_enables_come_from_the_power_flip_flop(case, source):
    netlist = sequencer_sim.read_netlist(os.path.join(CASES, case))
    for port in sequencer_sim.ENABLES:
        assert sequencer_sim.enable_source(netlist, port) == source


def test_gate_after_the_flip_flop_fails():
    netlist = sequencer_sim.read_netlist(os.path.join(CASES, "yosys_without_dont_use.v"))
    with pytest.raises(sequencer_sim.NetlistError, match="hdr_en: _11_ .sky130_fd_sc_hd__nand2b_1. drives it"):
        sequencer_sim.enable_source(netlist, "hdr_en")


def test_enable_without_a_driver_fails():
    netlist = sequencer_sim.instances("module m(a, hdr_en);\n input a;\n output hdr_en;\n"
                                      " sky130_fd_sc_hd__buf_2 b (.A(a), .X(x));\nendmodule\n")
    with pytest.raises(sequencer_sim.NetlistError, match="net hdr_en has 0 drivers"):
        sequencer_sim.enable_source(netlist, "hdr_en")


def test_buffer_chain_to_a_flip_flop_is_accepted():
    netlist = sequencer_sim.instances(
        "module m(clk, d, hdr_en);\n input clk;\n input d;\n output hdr_en;\n"
        " sky130_fd_sc_hd__dfxtp_1 f (.CLK(clk), .D(d), .Q(q));\n"
        " sky130_fd_sc_hd__dlygate4sd3_1 h (.A(q), .X(r));\n"
        " sky130_fd_sc_hd__buf_2 b (.A(r), .X(hdr_en));\nendmodule\n")
    assert sequencer_sim.enable_source(netlist, "hdr_en") == "f"


def test_routed_netlist_holds_the_rtl_flip_flops():
    found = flops("routed.v")
    assert len(found) == 8
    assert found["\\step[1]$_DFF_PN1_"] == ("\\step_next[1]", "net4")


def test_one_hot_netlist_has_two_more():
    found = flops("one_hot.v")
    assert len(found) == 11
    assert sum(q.startswith("\\step[") for _, q in found.values()) == 4


@pytest.mark.parametrize("cell, kind", [
    ("sky130_fd_sc_hd__dfrtp_1",     "flip-flop"),
    ("sky130_fd_sc_hd__dfstp_2",     "flip-flop"),
    ("sky130_fd_sc_hd__edfxtp_1",    "flip-flop"),
    ("sky130_fd_sc_hd__sdfxtp_1",    "flip-flop"),
    ("sky130_fd_sc_hd__dlxtp_1",     "latch"),
    ("sky130_fd_sc_hd__dlclkp_1",    "latch"),
    ("sky130_fd_sc_hd__dlygate4sd3_1", "logic"),
    ("sky130_fd_sc_hd__buf_2",       "logic"),
])
def test_cell_kind(cell, kind):
    assert sequencer_sim.cell_kind(cell) == kind


def test_upset_include_forces_every_d_net():
    text = sequencer_sim.gate_state_include({"_18_": ("\\step_next[0]", "\\step[0]"),
                                            "\\iso$_DFF_PN1_": ("_02_", "net6")})
    assert "localparam int STATE_BITS = 2;" in text
    assert 'localparam string STATE_NAMES = "step[0] net6";' in text
    assert "    force dut.\\iso$_DFF_PN1_ .D = upset_code[0];" in text
    assert "    force dut._18_.D = upset_code[1];" in text
    assert text.index("force") < text.index("@(posedge clk)") < text.index("release")


def test_rtl_include_forces_every_register_bit():
    text = sequencer_sim.rtl_state_include()
    assert "localparam int STATE_BITS = 9;" in text
    assert "    force dut.step = upset_code[3:2];" in text
    assert "    force dut.power_on = upset_code[8];" in text
    assert text.index("@(posedge clk)") < text.index("force") < text.index("release")


# ------------------------------------------------------------------------------
# Netlists that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("garbled.v",      "0 modules"),
    ("latch.v",        "hold_latch is a latch"),
    ("shared_d.v",     "share the D net d"),
    ("foreign_cell.v", "not a cell of the kit"),
    ("bad_pin.v",      "unparsed pins of state"),
    ("missing.v",      "is missing"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(sequencer_sim.NetlistError, match=message):
        flops(case)


def test_unfinished_statement_fails():
    with pytest.raises(sequencer_sim.NetlistError, match="unfinished statement"):
        sequencer_sim.instances("module m(a);\n input a;\n sky130_fd_sc_hd__buf_2 b (.A(a))\nendmodule\n")


def test_empty_module_fails():
    with pytest.raises(sequencer_sim.NetlistError, match="no cell"):
        sequencer_sim.instances("module m(a);\n input a;\nendmodule\n")
