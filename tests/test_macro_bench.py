# ==============================================================================
# test_macro_bench.py          Macro bench decks, one a scenario
# ==============================================================================

import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("macro", os.path.join(ROOT, "benches", "macro.py"))
macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro)

with open(macro.DECK) as source:
    TEMPLATE = source.read()


def control(text):
    return text[text.index(".control"):text.index(".endc")].splitlines()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_each_deck_runs_its_own_scenario():
    first = macro.deck(TEMPLATE, ["/h.spice", "/n.spice"], 1)
    second = macro.deck(TEMPLATE, ["/h.spice", "/n.spice"], 2)
    assert re.findall(r"(?m)^\.param scenario\s*=\s*(\d+)", first) == ["1"]
    assert re.findall(r"(?m)^\.param scenario\s*=\s*(\d+)", second) == ["2"]
    assert [line for line in control(first) if line.startswith("tran")] == ["tran 1n $&stop_1"]
    assert [line for line in control(second) if line.startswith("tran")] == ["tran 1n $&stop_2 0 10m"]
    assert "option gmin=1e-16" in control(second) and "option gmin=1e-16" not in control(first)
    assert "option klu" in control(first) and "option klu" not in control(second)
    assert "option method=trap" in control(first) and "option method=gear" in control(second)
    # 15 digits resolve a 50 ps step at 300 ms; 10 digits read it to 10 ps
    assert "set numdgt=15" in control(first) and "set numdgt=15" in control(second)
    assert control(first)[-1].startswith("wrdata macro_1.txt ")
    assert control(second)[-1].startswith("wrdata macro_2.txt ")


def test_header_first_and_includes_absolute():
    text = macro.deck(TEMPLATE, ["/h.spice", "/n.spice"], 1)
    lines = text.splitlines()
    assert lines[0] == TEMPLATE.partition("\n")[0]
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    includes = re.findall(r'(?m)^\.include\s+"([^"]+)"', text)
    assert all(os.path.isabs(path) for path in includes)
    assert os.path.join(ROOT, "benches", "macro_stimulus.inc") in includes
    assert text.rstrip().endswith(".end") and len(re.findall(r"(?m)^\.end\s*$", text)) == 1


def test_written_vectors_are_the_saved_ones():
    vectors = macro.saved_vectors(TEMPLATE)
    assert vectors[:3] == ["v(clk)", "v(sleep)", "i(VDD)"]
    assert "@m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id]" in vectors
    assert vectors[-1] == "v(xcell_126_1.qb)"
    written = control(macro.deck(TEMPLATE, ["/h.spice"], 2))[-1].split()[2:]
    assert written == vectors
    checked = {"clk", "sleep", "vddp", "hdr_en", *(name.lower() for name in macro.macro_check.FLOPS)}
    assert checked <= {vector[2:-1].lower() for vector in vectors if vector.startswith("v(")}


def test_log_errors():
    assert macro.log_errors("Circuit: x\nError: unknown subckt foo\nmore\n") == "Error: unknown subckt foo"
    assert macro.log_errors("Circuit: x\nNo. of Data Rows : 10\n") is None


# ------------------------------------------------------------------------------
# Broken templates
# ------------------------------------------------------------------------------
def test_unknown_scenario_fails():
    with pytest.raises(macro.BenchError):
        macro.deck(TEMPLATE, [], 3)


def test_template_without_save_fails():
    with pytest.raises(macro.BenchError):
        macro.saved_vectors(re.sub(r"(?m)^\.save.*$", "", TEMPLATE))


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param scenario", "* .param scenario", 1),
    lambda text: text.replace(".param scenario  = 1", ".param scenario  = 1\n.param scenario = 2", 1),
    lambda text: text.replace("\n.end", "\n", 1),
])
def test_garbled_template_fails(change):
    broken = change(TEMPLATE)
    assert broken != TEMPLATE
    with pytest.raises(macro.BenchError):
        macro.deck(broken, [], 1)
