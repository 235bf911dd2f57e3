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
    with open(os.path.join(CASES, "column_patterns", case)) as text:
        return text.read()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Pattern b has the lower margin and the slower read of 0, pattern a the
# slower read of 1 and precharge, and the swapped log exchanges them.
@pytest.mark.parametrize("case", ["good.log", "good_swapped.log"])
def test_worst_of_the_patterns(case):
    found = column.figures(log(case))
    assert found["read1_margin_mv"] == pytest.approx(391.5)
    assert found["trip_mv"] == pytest.approx(1090.5)
    assert found["rbl1_mv"] == pytest.approx(1482)
    assert found["t_read1_ns"] == pytest.approx(-0.543)
    assert found["t_read0_ns"] == pytest.approx(1.6195)
    assert found["t_precharge_ns"] == pytest.approx(2.7427)
    assert found["t_access_ns"] == pytest.approx(1.6195)
    assert found["errors"] == 0


def test_only_the_bench_figures_are_kept():
    found = column.figures(log("good.log"))
    assert set(found) == set(column.FIGURES)


def test_access_is_the_slower_read():
    text = log("good.log").replace("t_read1_a_ns = -0.543", "t_read1_a_ns = 2.25")
    assert column.figures(text)["t_access_ns"] == pytest.approx(2.25)


def test_pattern_names():
    assert column.pattern_name("read1_margin_mv", "a") == "read1_margin_a_mv"
    assert column.pattern_name("t_precharge_ns", "b") == "t_precharge_b_ns"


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
    ("garbled.log", "read1_margin_b_mv = 'nan' is not a number"),
    ("missing.log", "printed no t_precharge_b_ns"),
    ("failed_measure.log", "measure pch90b failed"),
    ("fast_ramp.log", "slewed at 17.63 mV/ns"),
    ("early_precharge.log", "pattern a reached 90% of VDDP 0.25 ns before PCH_B fell"),
    ("old_format.log", "printed no read1_margin_a_mv"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(column.BenchError, match=message):
        column.figures(log(case))


def test_schematic_tile_fails():
    with open(os.path.join(CASES, "capacitance", "schematic.spice")) as tile:
        with pytest.raises(column.capacitance.NetlistError, match="holds no capacitor"):
            column.loads(tile.read())
