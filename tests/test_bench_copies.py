# ==============================================================================
# test_bench_copies.py          Lumped bench devices match their blocks
# ==============================================================================
"""The hold, sleep, column, decoder and model benches repeat devices of the
blocks as kit devices. A resize of a block must reach every copy."""

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

spec = importlib.util.spec_from_file_location("macro_parts", os.path.join(ROOT, "benches", "macro_parts.py"))
macro_parts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_parts)

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def sizes(model, parameters):
    """Model and every instance parameter but m, which only the lumped copy carries."""
    pairs = dict(word.split("=", 1) for word in parameters.split())
    pairs.pop("m", None)
    return model, pairs


def block(name):
    path = os.path.join(ROOT, "cells", f"{name}.spice")
    return {f"X{instance}": sizes(model, parameters)
            for instance, _, model, parameters in macro_parts.subcircuit_devices(path, name)}


def deck_devices(text):
    """{instance: sizes} of every kit device line in a deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sky130_fd_pr__"):
            found[words[0]] = sizes(words[5], " ".join(words[6:]))
    return found


def bench_devices(path):
    with open(os.path.join(ROOT, path)) as source:
        return deck_devices(source.read())


CELL = block("bitcell10t")
ROW = block("row_driver")
PRECHARGE = block("rbl_precharge")
SENSE = block("sense_skewed")
WRITE = block("write_driver")

ARRAY_ROLES = {"PUQ": "XPU_Q", "PUQB": "XPU_QB", "PDQ": "XPD_Q", "PDQB": "XPD_QB", "AXQ": "XAX_Q",
               "AXQB": "XAX_QB", "MR1": "XMR1", "MR2": "XMR2", "MR3": "XMR3", "MR4": "XMR4"}

COPIES = [
    ("benches/hold.sp", {name: CELL[name] for name in ("XPU_Q", "XPU_QB", "XPD_Q", "XPD_QB", "XAX_Q", "XAX_QB")}),
    ("benches/hold.sp", {f"XARR_{role}": CELL[ARRAY_ROLES[role]] for role in ("PUQ", "PUQB", "PDQ", "PDQB")}),
    ("benches/sleep.sp", {f"X{group}_{role}": CELL[cell] for group in ("COL", "ROW", "REST")
                          for role, cell in ARRAY_ROLES.items()}),
    ("benches/sleep.sp", {f"XREST_{name[1:]}": size for name, size in ROW.items()}),
    ("benches/column.sp", {f"XU{column}{role}": CELL[cell] for column in "LVR"
                           for role, cell in (("1", "XMR1"), ("2", "XMR2"), ("3", "XMR3"), ("4", "XMR4"),
                                              ("A", "XAX_Q"), ("B", "XAX_QB"))}),
    # The decoder bench's lumped loads: far-end row drivers, the new and old
    # rows' cell gates and one of each block on the enables.
    ("benches/decoder.sp", {
        "Xload_wlen_r_p": ROW["XRP3"], "Xload_wlen_r_n": ROW["XRN3"],
        "Xload_wlen_w_p": ROW["XWP3"], "Xload_wlen_w_n": ROW["XWN3"],
        "Xload_clamp": ROW["XCLW"],
        "XRP": ROW["XRP1"], "XRN": ROW["XRN1"], "XWP": ROW["XWP1"], "XWN": ROW["XWN1"],
        **{f"Xgate_{line}_{row}": CELL[cell] for row in (126, 127)
           for line, cell in (("wwl", "XAX_Q"), ("rwl", "XMR1"), ("rwlb", "XMR4"))},
        "Xload_pch_b": PRECHARGE["XPCH"],
        "Xload_sae_p": SENSE["XEP"], "Xload_sae_n": SENSE["XEN"],
        "Xload_iso_p": SENSE["XOP1"], "Xload_iso_q": SENSE["XFP2"], "Xload_iso_n": SENSE["XON1"],
        "Xload_we_p": WRITE["XHP0"], "Xload_we_n": WRITE["XW0E"],
        "Xload_lat_p": WRITE["XAP"], "Xload_lat_n": WRITE["XAN"],
    }),
]


def test_the_other_gates_of_each_decoder_load_are_the_same_size():
    """One device stands for each pair of equal gates on a line."""
    assert ROW["XCLW"] == ROW["XCLR"]
    assert CELL["XMR1"] == CELL["XMR3"] and CELL["XAX_Q"] == CELL["XAX_QB"]
    assert SENSE["XEP"] == SENSE["XFP3"] and SENSE["XEN"] == SENSE["XTN2"]
    assert WRITE["XHP0"] == WRITE["XHP1"] and WRITE["XW0E"] == WRITE["XW1E"]
    assert WRITE["XAP"] == WRITE["XKP2"] and WRITE["XAN"] == WRITE["XIN2"]


@pytest.mark.parametrize("bench, expected", COPIES, ids=[f"{bench}:{index}" for index, (bench, _) in enumerate(COPIES)])
def test_lumped_copies_match_the_block(bench, expected):
    found = bench_devices(bench)
    for name, size in expected.items():
        assert name in found, f"{bench}: {name} is missing"
        assert found[name] == size, f"{bench}: {name} is {found[name]}, the block has {size}"


CORE = ("XPU_Q", "XPU_QB", "XPD_Q", "XPD_QB", "XAX_Q", "XAX_QB")
MODEL_COPIES = [
    ("sleep", model_bench.sleep_deck(), {f"XARR_{role}": CELL[ARRAY_ROLES[role]]
                                         for role in ("PUQ", "PUQB", "PDQ", "PDQB")}),
    ("hold", model_bench.hold_deck(2, 0.3), {f"{name}{k}": CELL[name] for name in CORE for k in range(2)}),
]


@pytest.mark.parametrize("deck, text, expected", MODEL_COPIES, ids=[deck for deck, _, _ in MODEL_COPIES])
def test_model_bench_copies_match_the_block(deck, text, expected):
    found = deck_devices(text)
    for name, size in expected.items():
        assert name in found, f"model {deck} deck: {name} is missing"
        assert found[name] == size, f"model {deck} deck: {name} is {found[name]}, the block has {size}"
