# ==============================================================================
# test_sequencer_dont_use.py          Yosys netlist against the flow's don't-use list
# ==============================================================================

import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_dont_use")
NETLISTS = os.path.join(ROOT, "tests", "cases", "sequencer_netlist")
BUILD = os.path.join(ROOT, "build", "rtl")

spec = importlib.util.spec_from_file_location("sequencer_sim", os.path.join(ROOT, "benches", "sequencer_sim.py"))
sequencer_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_sim)


def netlist(path):
    return sequencer_sim.read_netlist(path)


# ------------------------------------------------------------------------------
# The list as make reads it
# ------------------------------------------------------------------------------
def test_list_over_continued_lines():
    assert sequencer_sim.dont_use_cells(os.path.join(CASES, "listed")) == {
        "sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__lpflow_isobufsrc_2"}


def test_flow_list_holds_the_isolation_buffer():
    cells = sequencer_sim.dont_use_cells()
    assert "sky130_fd_sc_hd__lpflow_isobufsrc_1" in cells
    assert "sky130_fd_sc_hd__buf_2" not in cells


@pytest.mark.parametrize("flow_home, message", [
    ("empty",   "gives no DONT_USE_CELLS"),
    ("foreign", "gives 'sky130_fd_sc_hs__buf_1'"),
    ("absent",  "is missing"),
])
def test_bad_list_fails(flow_home, message):
    with pytest.raises(sequencer_sim.BenchError, match=message):
        sequencer_sim.dont_use_cells(os.path.join(CASES, flow_home))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_netlist_before_the_list_is_caught():
    found = netlist(os.path.join(NETLISTS, "yosys_without_dont_use.v"))
    assert sequencer_sim.misplaced_cells(found, sequencer_sim.dont_use_cells()) == ["_10_"]


def test_yosys_netlist_of_make_rtl_uses_no_listed_cell():
    found = netlist(os.path.join(BUILD, "sequencer_synth.v"))
    assert sequencer_sim.misplaced_cells(found, sequencer_sim.dont_use_cells()) == []


def test_mapping_commands_leave_out_every_listed_cell():
    with open(os.path.join(BUILD, "map_cells.ys")) as script:
        commands = [line.split() for line in script if line.strip() and not line.startswith("#")]
    assert [words[0] for words in commands] == ["dfflibmap", "abc"]
    for words in commands:
        listed = {words[index + 1] for index, word in enumerate(words) if word == "-dont_use"}
        assert listed == sequencer_sim.dont_use_cells()


def test_missing_netlist_fails():
    with pytest.raises(sequencer_sim.NetlistError, match="is missing"):
        netlist(os.path.join(NETLISTS, "absent.v"))
