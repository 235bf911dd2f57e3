# ==============================================================================
# test_column_bench.py          Column bench deck, loads and figures
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("column", os.path.join(ROOT, "benches", "column.py"))
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)


def log(case):
    with open(os.path.join(CASES, "column", case)) as text:
        return text.read()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_figures_of_a_good_run():
    found = column.figures(log("good.log"))
    assert found["t_access_ns"] == pytest.approx(1.6195)
    assert found["read1_margin_mv"] == pytest.approx(778.84)
    assert found["t_read1_ns"] == pytest.approx(-0.543)
    assert found["errors"] == 0
    assert "clkfall" not in found and "wl1a" not in found


def test_wrong_bit_leaves_out_the_access_time():
    found = column.figures(log("wrong_bit.log"))
    assert found["errors"] == 2
    assert "t_access_ns" not in found


def test_loads_from_a_tile():
    with open(os.path.join(CASES, "capacitance", "tile.spice")) as tile:
        lines = column.loads(tile.read()).splitlines()
    params = dict(line.split()[1::2] for line in lines)
    assert float(params["c_rbl_v_wbl"]) == pytest.approx(0.5e-15 * 127, rel=1e-5)
    assert float(params["c_rbl_v_wblb"]) == pytest.approx(0.3e-15 * 127, rel=1e-5)
    assert float(params["c_rbl_lv"]) == pytest.approx(0.03e-15 * 127, rel=1e-5)
    assert float(params["c_rwl"]) == pytest.approx(0.48e-15 * 16, rel=1e-5)


def test_deck_keeps_its_title_first():
    text = column.deck("Title line\n* body\n.end\n", ["/a/header.spice", "/b/cells.spice"])
    assert text.splitlines() == ["Title line", '.include "/a/header.spice"', '.include "/b/cells.spice"', "* body", ".end"]


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("no_access.log", "printed no t_access_ns"),
    ("access_with_wrong_bit.log", "with bits read wrong"),
    ("garbled.log", "is not a number"),
    ("missing.log", "printed no trip_mv"),
    ("failed_measure.log", "measure q1a failed"),
    ("ngspice_error.log", "ngspice: Error: no such vector"),
    ("fast_ramp.log", "slewed at 17.63 mV/ns"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(column.BenchError, match=message):
        column.figures(log(case))


def test_schematic_tile_fails():
    with open(os.path.join(CASES, "capacitance", "schematic.spice")) as tile:
        with pytest.raises(column.capacitance.NetlistError, match="holds no capacitor"):
            column.loads(tile.read())
