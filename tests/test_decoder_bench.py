# ==============================================================================
# test_decoder_bench.py          Lumped loads of the decoder bench
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("macro_parts", os.path.join(ROOT, "benches", "macro_parts.py"))
macro_parts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_parts)


def sizes(model, parameters):
    pairs = dict(word.split("=", 1) for word in parameters.split())
    pairs.pop("m", None)
    return model, pairs


def block(name):
    path = os.path.join(ROOT, "cells", f"{name}.spice")
    return {f"X{instance}": sizes(model, parameters)
            for instance, _, model, parameters in macro_parts.subcircuit_devices(path, name)}


def deck_devices():
    found = {}
    with open(os.path.join(ROOT, "benches", "decoder.sp")) as source:
        for line in source:
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sky130_fd_pr__"):
                found[words[0]] = sizes(words[5], " ".join(words[6:]))
    return found


ROW = block("row_driver")
CELL = block("bitcell10t")
PRECHARGE = block("rbl_precharge")
SENSE = block("sense_skewed")
WRITE = block("write_driver")

COPIES = {
    "Xload_wlen_r_p": ROW["XRP3"], "Xload_wlen_r_n": ROW["XRN3"],
    "Xload_wlen_w_p": ROW["XWP3"], "Xload_wlen_w_n": ROW["XWN3"],
    "Xload_clamp": ROW["XCLW"],
    "XRP": ROW["XRP1"], "XRN": ROW["XRN1"], "XWP": ROW["XWP1"], "XWN": ROW["XWN1"],
    "Xgate_wwl_126": CELL["XAX_Q"], "Xgate_rwl_126": CELL["XMR1"], "Xgate_rwlb_126": CELL["XMR4"],
    "Xgate_wwl_127": CELL["XAX_Q"], "Xgate_rwl_127": CELL["XMR1"], "Xgate_rwlb_127": CELL["XMR4"],
    "Xload_pch_b": PRECHARGE["XPCH"],
    "Xload_sae_p": SENSE["XEP"], "Xload_sae_n": SENSE["XEN"],
    "Xload_iso_p": SENSE["XOP1"], "Xload_iso_q": SENSE["XFP2"], "Xload_iso_n": SENSE["XON1"],
    "Xload_we_p": WRITE["XHP0"], "Xload_we_n": WRITE["XW0E"],
    "Xload_lat_p": WRITE["XAP"], "Xload_lat_n": WRITE["XAN"],
}


@pytest.mark.parametrize("name", sorted(COPIES))
def test_lumped_load_matches_its_block(name):
    found = deck_devices()
    assert name in found, f"benches/decoder.sp: {name} is missing"
    assert found[name] == COPIES[name], f"{name} is {found[name]}, the block has {COPIES[name]}"


def test_the_other_gates_of_each_copy_are_the_same_size():
    assert ROW["XCLW"] == ROW["XCLR"]
    assert CELL["XMR1"] == CELL["XMR3"] and CELL["XAX_Q"] == CELL["XAX_QB"]
    assert SENSE["XEP"] == SENSE["XFP3"] and SENSE["XEN"] == SENSE["XTN2"]
    assert WRITE["XHP0"] == WRITE["XHP1"] and WRITE["XW0E"] == WRITE["XW1E"]
    assert WRITE["XAP"] == WRITE["XKP2"] and WRITE["XAN"] == WRITE["XIN2"]
