# ==============================================================================
# test_implant_check.py          Implant enclosure check on small drawn cases
# ==============================================================================

import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import bitcell_tile  # noqa: E402
import implant_check  # noqa: E402

LAYERS = bitcell_tile.LAYERS


# ------------------------------------------------------------------------------
# Cases drawn here, boxes in um
# ------------------------------------------------------------------------------
def draw(path, boxes, cells=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def counts(path):
    _, found = implant_check.violations(path)
    return {rule: len(places) for rule, places in found.items()}


def p_tap(enclosure_left, enclosure_right=0.125):
    return [("tap", (1.0, 1.0, 2.0, 1.25)),
            ("psdm", (1.0 - enclosure_left, 0.875, 2.0 + enclosure_right, 1.375))]


def n_diff(enclosure_bottom):
    return [("diff", (4.0, 1.0, 4.5, 1.5)),
            ("nsdm", (3.875, 1.0 - enclosure_bottom, 4.625, 1.625))]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_rule_enclosure_passes(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(0.125) + n_diff(0.125))
    assert counts(path) == {"implant": 0, "nsd.5a": 0, "psd.5a": 0}


@pytest.mark.parametrize("enclosure", [0.12, 0.0625, 0.0])
def test_short_psdm_enclosure_counted_once(tmp_path, enclosure):
    path = draw(tmp_path / "c.gds", p_tap(enclosure) + n_diff(0.125))
    assert counts(path) == {"implant": 0, "nsd.5a": 0, "psd.5a": 1}


def test_place_is_the_short_side(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(0.125, enclosure_right=0.1))
    _, found = implant_check.violations(path)
    assert found["psd.5a"] == [pytest.approx((2.0, 1.125))]


def test_short_nsdm_enclosure_is_nsd_5a(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(0.125) + n_diff(0.1))
    assert counts(path) == {"implant": 0, "nsd.5a": 1, "psd.5a": 0}


def test_tap_sticking_out_of_psdm_counted(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(-0.1))
    _, found = implant_check.violations(path)
    assert found["psd.5a"] == [pytest.approx((1.05, 1.125))]


def test_bare_diffusion_counted(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(0.125) + [("diff", (6.0, 1.0, 6.5, 1.5))])
    assert counts(path) == {"implant": 1, "nsd.5a": 0, "psd.5a": 0}


def test_report_lines_and_exit_codes(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", p_tap(0.125))
    short = draw(tmp_path / "short.gds", p_tap(0.0))
    assert implant_check.main([good]) == 0
    assert implant_check.main([good, short]) == 1
    out = capsys.readouterr().out
    assert "case/psd.5a: 1 of 'min. enclosure of diffusion or tap by psdm: 0.125 um' at (1, 1.125)" in out
    assert out.strip().endswith("implant_check: 1 violations")


# ------------------------------------------------------------------------------
# The drawn cell with its p-tap strip run to the sides
# ------------------------------------------------------------------------------
def test_strip_to_the_sides_fails_at_every_end(tmp_path, monkeypatch):
    monkeypatch.setattr(bitcell_tile, "TAP_INSET", 0.0)
    bitcell_tile.main(tmp_path)
    _, cell = implant_check.violations(tmp_path / "bitcell10t.gds")
    _, tile = implant_check.violations(tmp_path / "bitcell_tile.gds")
    assert sorted(cell["psd.5a"]) == [pytest.approx((0, 4.505)), pytest.approx((3.525, 4.505))]
    assert len(tile["psd.5a"]) == 8
    assert cell["nsd.5a"] == tile["nsd.5a"] == []


def test_drawn_cells_pass(tmp_path):
    bitcell_tile.main(tmp_path)
    for name in ("bitcell10t", "bitcell_tile"):
        assert counts(tmp_path / f"{name}.gds") == {"implant": 0, "nsd.5a": 0, "psd.5a": 0}


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(implant_check.ImplantCheckError, match="unreadable"):
        implant_check.violations(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream")
    with pytest.raises(implant_check.ImplantCheckError):
        implant_check.violations(path)


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "c.gds", p_tap(0.125), cells=("one", "two"))
    with pytest.raises(implant_check.ImplantCheckError, match="2 top cells"):
        implant_check.violations(path)


def test_no_active_fails(tmp_path):
    path = draw(tmp_path / "c.gds", [("psdm", (0, 0, 1, 1))])
    with pytest.raises(implant_check.ImplantCheckError, match="no diffusion"):
        implant_check.violations(path)


def test_butted_junction_refused(tmp_path):
    boxes = [("tap", (1.0, 1.0, 1.5, 1.5)), ("diff", (1.5, 1.0, 2.0, 1.5)),
             ("psdm", (0.875, 0.875, 1.5, 1.625)), ("nsdm", (1.5, 0.875, 2.125, 1.625))]
    path = draw(tmp_path / "c.gds", boxes)
    with pytest.raises(implant_check.ImplantCheckError, match="both nsdm and psdm"):
        implant_check.violations(path)


def test_no_gds_given_fails():
    assert implant_check.main([]) == 2
