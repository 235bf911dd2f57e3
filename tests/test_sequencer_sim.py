# ==============================================================================
# test_sequencer_sim.py          Sequencer bench runs and their figures
# ==============================================================================

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_sim")
SCRIPT = os.path.join(ROOT, "benches", "sequencer_sim.py")

spec = importlib.util.spec_from_file_location("sequencer_sim", SCRIPT)
sequencer_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_sim)


def log(case):
    with open(os.path.join(CASES, case)) as text:
        return text.read()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_failures_of_a_failed_bench():
    assert sequencer_sim.figure(log("bench_failed.log"), "failures") == 12


def test_unknown_outputs_of_a_reset_test():
    assert sequencer_sim.figure(log("reset_unknown.log"), "unknown_outputs") == 2


def test_one_figure_is_not_read_as_the_other():
    with pytest.raises(sequencer_sim.BenchError, match="printed no unknown_outputs"):
        sequencer_sim.figure(log("bench_failed.log"), "unknown_outputs")


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("missing.log",   "printed no failures"),
    ("garbled.log",   "'1x' is not a count"),
    ("negative.log",  "'-3' is not a count"),
    ("twice.log",     "printed failures 2 times"),
    ("no_finish.log", "ended before"),
    ("no_checks.log", "checked nothing"),
    ("error.log",     "reported 'ERROR: benches/sequencer_tb.sv:120"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(sequencer_sim.BenchError, match=message):
        sequencer_sim.figure(log(case), "failures")


def test_compile_log_of_the_sequencer_is_accepted():
    assert sequencer_sim.compile_problem(log("compile_clean.log")) is None


@pytest.mark.parametrize("case, line", [
    ("compile_warning.log", "rtl/sequencer.sv:88: warning: implicit definition of wire 'power_onn'."),
    ("compile_sorry.log",   "rtl/sequencer.sv:61: sorry: constant selects"),
])
def test_other_compile_messages_fail(case, line):
    assert sequencer_sim.compile_problem(log(case)).startswith(line)


def test_empty_log_fails():
    with pytest.raises(sequencer_sim.BenchError):
        sequencer_sim.figure("", "failures")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer_sim, "COMPILE", ["no-such-iverilog"] + sequencer_sim.COMPILE[1:])
    with pytest.raises(sequencer_sim.BenchError, match="no-such-iverilog is not installed"):
        sequencer_sim.simulate(str(tmp_path), "sequencer_tb", [sequencer_sim.BENCHES[0][1], sequencer_sim.RTL])


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "sequencer.sv"
    with open(sequencer_sim.RTL) as source:
        broken.write_text(source.read().replace("endmodule", ""))
    with pytest.raises(sequencer_sim.BenchError, match="iverilog exited"):
        sequencer_sim.simulate(str(tmp_path), "sequencer_tb", [sequencer_sim.BENCHES[0][1], str(broken)])


# ------------------------------------------------------------------------------
# Whole runs in Icarus
# ------------------------------------------------------------------------------
def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    with open(sequencer_sim.RTL) as source:
        text = source.read()
    line = "            iso    <= 1'b1;\n"
    assert text.count(line) == 1
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text(text.replace(line, ""))
    top, bench, name = sequencer_sim.BENCHES[1]
    found = sequencer_sim.figure(sequencer_sim.simulate(str(tmp_path), top, [bench, str(rtl)]), name)
    assert found == 1


def test_script_prints_every_figure(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "failures = 0",
        "unknown_outputs = 0",
        "failures_rtl = 0",
        "failures_yosys = 0",
        "flip_flops_yosys = 8",
        "dont_use_cells_yosys = 0",
        "upsets_rtl = 1024",
        "upsets_yosys = 512",
    ]


def test_script_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
