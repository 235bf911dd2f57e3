# ==============================================================================
# test_capacitance.py          Extracted capacitance reader on small tiles
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "capacitance")

spec = importlib.util.spec_from_file_location("capacitance", os.path.join(ROOT, "scripts", "capacitance.py"))
capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capacitance)

FEMTO = 1e-15


def text(case):
    with open(os.path.join(CASES, case)) as netlist:
        return netlist.read()


def slice_loads(case):
    netlist = text(case)
    pairs = capacitance.pair_capacitance(netlist, "bitcell_tile")
    return capacitance.column_slice(pairs, *capacitance.tile_size(netlist))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("word, farads", [("1.5e-16", 1.5e-16), ("0.15f", 1.5e-16), ("150a", 1.5e-16),
                                          ("0.15fF", 1.5e-16), ("2p", 2e-12), ("3meg", 3e6)])
def test_values_with_and_without_suffix(word, farads):
    assert capacitance.value(word) == pytest.approx(farads, rel=1e-12)


def test_pairs_are_summed_in_both_orders_and_self_loops_dropped():
    pairs = capacitance.pair_capacitance(text("tile.spice"), "bitcell_tile")
    assert pairs[("RBL2", "VSS")] == pytest.approx(0.6 * FEMTO, rel=1e-9)
    assert pairs[("RBL2", "WBL2")] == pytest.approx(1.0 * FEMTO, rel=1e-9)
    assert ("RWL1", "RWL1") not in pairs
    assert ("RBL2", "VSS") in pairs and ("VSS", "RBL2") not in pairs


def test_the_named_subcircuit_is_read_and_not_the_decoy():
    pairs = capacitance.pair_capacitance(text("tile.spice"), "bitcell_tile_decoy")
    assert pairs == {("RBL2", "WBL2"): pytest.approx(9 * FEMTO), ("RBL2", "VSS"): pytest.approx(9 * FEMTO)}


def test_slice_loads_per_cell():
    loads = slice_loads("tile.spice")
    expected = {"rbl_lv": 0.03, "rbl_vr": 0.01,
                "rbl_l_gnd": 0.45, "rbl_l_wbl": 0.4, "rbl_l_wblb": 0.2,
                "rbl_v_gnd": 0.47, "rbl_v_wbl": 0.5, "rbl_v_wblb": 0.3,
                "rbl_r_gnd": 0.39, "rbl_r_wbl": 0.45, "rbl_r_wblb": 0.25,
                "wbl_l_gnd": 0.2, "wblb_l_gnd": 0.15, "wbl_v_gnd": 0.3,
                "wblb_v_gnd": 0.1, "wbl_r_gnd": 0.225, "wblb_r_gnd": 0.175,
                "rwl": 0.48, "rwlb": 0.28, "wwl": 0.3}
    assert loads.keys() == expected.keys()
    for name, femtofarads in expected.items():
        assert loads[name] == pytest.approx(femtofarads * FEMTO, rel=1e-9), name


def test_scaled_to_a_column_and_a_row():
    loads = capacitance.scaled(slice_loads("tile.spice"))
    assert loads["c_rbl_v_wbl"] == pytest.approx(0.5 * 127 * FEMTO, rel=1e-9)
    assert loads["c_rbl_lv"] == pytest.approx(0.03 * 127 * FEMTO, rel=1e-9)
    assert loads["c_rwl"] == pytest.approx(0.48 * 16 * FEMTO, rel=1e-9)


def test_tile_size_from_ports():
    assert capacitance.tile_size(text("tile.spice")) == (5, 2)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_subcircuit_fails():
    with pytest.raises(capacitance.NetlistError, match="no .subckt bitcell_tile"):
        capacitance.pair_capacitance(text("tile.spice").replace("bitcell_tile", "other_tile"), "bitcell_tile")


def test_schematic_without_capacitors_fails():
    with pytest.raises(capacitance.NetlistError, match="holds no capacitor"):
        capacitance.pair_capacitance(text("schematic.spice"), "bitcell_tile")


@pytest.mark.parametrize("case, message", [("garbled.spice", "is not NAME NET NET VALUE"),
                                           ("bad_value.spice", "is not a number"),
                                           ("unended.spice", "has no .ends")])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(capacitance.NetlistError, match=message):
        capacitance.pair_capacitance(text(case), "bitcell_tile")


def test_net_without_capacitance_fails():
    with pytest.raises(capacitance.NetlistError, match="no capacitance on WBLB2"):
        slice_loads("missing_net.spice")


def test_tile_too_narrow_fails():
    with pytest.raises(capacitance.NetlistError, match="needs 5 columns"):
        capacitance.tile_size(text("garbled.spice"))
