# ---------------------------------------------------------------- #
# test_layout_isolate.py  isolated p-well around a MOS block       #
# ---------------------------------------------------------------- #

import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pcell
from pcell import LayoutError


def drawn(name, terminals):
    """A stand-in for a MOS block: Activ 10 x 5 um under Metal1 1 um larger, outline 0.5 um wider still."""
    block = pcell.Block(name)
    pcell.box(block.cell, "Activ", 0, 0, 10, 5)
    pcell.box(block.cell, "Metal1", -1, -1, 11, 6)
    block.outline = db.DBox(-1.5, -2, 11.5, 7)
    block.terminals = list(terminals)
    return block


def region(block, layer):
    return db.Region(block.cell.begin_shapes_rec(pcell.layer_index[layer])).merged()


def boxes(*corners):
    return db.Region([db.DBox(*one).to_itype(pcell.layout.dbu) for one in corners]).merged()


def ring(outer, inner):
    return boxes(outer) - boxes(inner)


STUBS = [("vdd", 3.0, 2.0, "top"), ("gate", 8.0, 0.3, "top"), ("outp", 6.0, 2.0, "bottom")]


# ---------------------------------------------------------------- geometry
def test_ring_buried_layer_and_outline():
    block = pcell.isolate(drawn("known", STUBS))
    assert (region(block, "NWell") ^ ring((-3.4, -3.4, 13.4, 8.4), (-1.4, -1.4, 11.4, 6.4))).is_empty()
    assert (region(block, "nBuLay") ^ boxes((-2.8, -2.8, 12.8, 7.8))).is_empty()
    assert (region(block, "Activ") ^ (boxes((0, 0, 10, 5)) + ring((-2.7, -2.7, 12.7, 7.7), (-2.1, -2.1, 12.1, 7.1)))).is_empty()
    assert block.outline == db.DBox(-3.7, -3.7, 13.7, 8.7)


def test_contacts_lie_on_the_tap_strip():
    block = pcell.isolate(drawn("contacts", STUBS))
    cuts = region(block, "Cont")
    strip = ring((-2.7, -2.7, 12.7, 7.7), (-2.1, -2.1, 12.1, 7.1))
    assert cuts.count() >= 4 * 12
    assert (cuts - strip).is_empty()


def test_ring_tie_only_on_the_vdd_stub():
    block = pcell.isolate(drawn("tie", STUBS))
    cuts = [found.to_dtype(pcell.layout.dbu) for found in region(block, "Via1").each()]
    assert len(cuts) == 4
    assert all(2.0 <= cut.bbox().left and cut.bbox().right <= 4.0 for cut in cuts)
    assert all(7.15 <= cut.bbox().bottom and cut.bbox().top <= 7.65 for cut in cuts)


def test_stubs_reach_the_new_edges():
    block = pcell.isolate(drawn("stubs", STUBS))
    metal = region(block, "Metal2")
    assert (boxes((2.0, 7.0, 4.0, 8.7), (7.85, 7.0, 8.15, 8.7), (5.0, -3.7, 7.0, -2.0)) - metal).is_empty()


# ---------------------------------------------------------------- refused
@pytest.mark.parametrize("terminals", [[("gate", 8.0, 0.3, "top")], [("vdd", 3.0, 2.0, "bottom")], []])
def test_no_top_vdd_stub(terminals):
    with pytest.raises(LayoutError):
        pcell.isolate(drawn("untied", terminals))
