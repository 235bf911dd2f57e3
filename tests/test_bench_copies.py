# ==============================================================================
# test_bench_copies.py          Lumped bench devices match their blocks
# ==============================================================================
"""The hold, sleep and column benches repeat devices of bitcell10t and row_driver
as lumped kit devices. A resize of a block must reach every copy."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def devices(path):
    """{instance: (model, w, l)} of every kit MOS line in a file."""
    found = {}
    with open(os.path.join(ROOT, path)) as source:
        for line in source:
            words = line.split()
            if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sky130_fd_pr__"):
                sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
                found[words[0]] = (words[5], float(sizes["w"]), float(sizes["l"]))
    return found


CELL = devices("cells/bitcell10t.spice")
ROW = devices("cells/row_driver.spice")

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
]


@pytest.mark.parametrize("bench, expected", COPIES, ids=[f"{bench}:{index}" for index, (bench, _) in enumerate(COPIES)])
def test_lumped_copies_match_the_block(bench, expected):
    found = devices(bench)
    for name, size in expected.items():
        assert name in found, f"{bench}: {name} is missing"
        assert found[name] == size, f"{bench}: {name} is {found[name]}, the block has {size}"
