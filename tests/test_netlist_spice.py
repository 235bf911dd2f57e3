# ==============================================================================
# test_netlist_spice.py          Gate-level netlister against a two-cell design
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netlist_spice")

spec = importlib.util.spec_from_file_location("netlist_spice", os.path.join(ROOT, "scripts", "netlist_spice.py"))
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)


def netlist(design, tmp_path):
    output = tmp_path / "top.spice"
    netlist_spice.main([os.path.join(CASES, design), os.path.join(CASES, "kit.spice"), "top", str(output)])
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_instances_follow_the_kit_port_order(tmp_path):
    lines = netlist("design.json", tmp_path)
    assert lines[0] == ".subckt top CLK D Q VDD VSS"
    assert "Xabc_1 D VSS VSS VDD VDD n_abc_inv_out sky130_fd_sc_hd__inv_1" in lines
    assert "Xu_flop CLK n_abc_inv_out VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1" in lines
    assert lines[-1] == ".ends top"


# ------------------------------------------------------------------------------
# Sequencer of make rtl
# ------------------------------------------------------------------------------
# The macro bench probes these flip-flop outputs inside the sequencer.
PROBED = ("n_reset_meta", "n_reset_n", "n_step_0_", "n_power_on")


def test_sequencer_keeps_the_probed_nets():
    with open(os.path.join(ROOT, "build", "rtl", "sequencer.spice")) as spice:
        instances = [line.split() for line in spice if line.startswith("X")]
    nodes = {node for words in instances for node in words[1:-1]}
    assert set(PROBED) <= nodes
    power = [words for words in instances if words[-1] == "sky130_fd_sc_hd__dfbbp_1"]
    assert len(power) == 1 and power[0][9] == "n_power_on"
    buffers = {words[6]: words[1] for words in instances if words[-1] == "sky130_fd_sc_hd__buf_2"}
    assert buffers["HDR_EN"] == buffers["FTR_EN"] == "n_power_on"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_unconnected_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="leaves input D"):
        netlist("open_input.json", tmp_path)


def test_cell_missing_from_kit_fails(tmp_path):
    with pytest.raises(SystemExit, match="not in the kit"):
        netlist("unknown_cell.json", tmp_path)


def test_missing_module_fails(tmp_path):
    with pytest.raises(SystemExit, match="no module"):
        netlist_spice.main([os.path.join(CASES, "design.json"), os.path.join(CASES, "kit.spice"), "other",
                            str(tmp_path / "x.spice")])
