# ==============================================================================
# test_macro_parts.py          Committed generated files match their generators
# ==============================================================================

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARTS = ("macro_stimulus.inc", "macro_slice.inc", "macro_expected.csv")


def test_committed_parts_are_regenerated_unchanged(tmp_path):
    outputs = [str(tmp_path / name) for name in PARTS]
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_parts.py"), *outputs],
                   check=True, cwd=ROOT)
    for name in PARTS:
        with open(os.path.join(ROOT, "benches", name)) as committed:
            assert (tmp_path / name).read_text() == committed.read(), name


def test_expected_words_cover_both_scenarios_and_every_kind():
    with open(os.path.join(ROOT, "benches", "macro_expected.csv")) as source:
        rows = [line.split(",") for line in source if not line.startswith(("#", "scenario"))]
    assert {(row[0], row[1]) for row in rows} >= {("1", "read"), ("1", "wake"), ("1", "energy"),
                                                  ("2", "read"), ("2", "wake")}


def test_committed_row_decoder_is_regenerated_unchanged(tmp_path):
    output = tmp_path / "row_decoder.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "row_decoder.py"), str(output)], check=True)
    with open(os.path.join(ROOT, "cells", "row_decoder.spice")) as committed:
        assert output.read_text() == committed.read()
