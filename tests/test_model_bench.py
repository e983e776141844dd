# ---------------------------------------------------------------- #
# test_model_bench.py  block look-up of the model bench            #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model
from measure.checks import MeasureError


def test_inductors_follow_the_stages():
    first, second = model.inductor_parameters((CASES / "model_core.spice").read_text())
    assert first == "wtune=3u wgyr=6u wcouple=1u"
    assert second == "wtune=4u wgyr=8u wcouple=15u"


def test_inductors_swapped_in_the_netlist():
    text = (CASES / "model_core.spice").read_text()
    swapped = text.replace("xstage1 inp inn mid_p mid_n", "xstage1 inp inn outp outn").replace(
        "xstage2 mid_p mid_n outp outn", "xstage2 outp outn mid_p mid_n")
    first, second = model.inductor_parameters(swapped)
    assert first.startswith("wtune=4u")
    assert second.startswith("wtune=3u")


def test_extracted_core_fails():
    with pytest.raises(MeasureError, match="extracted"):
        model.inductor_parameters((CASES / "model_core_flat.spice").read_text())


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no lna_core"):
        model.inductor_parameters("* empty\n.subckt other a b\n.ends other\n")


def test_flat_core_takes_blocks_from_spice():
    flat = (CASES / "model_core_flat.spice").read_text()
    names = [path.name for path in model.missing_blocks(flat)]
    assert names == ["lna_input_stage.sp", "active_inductor.sp", "lna_gain_stage.sp"]


def test_hierarchical_core_needs_no_blocks():
    text = (CASES / "model_core.spice").read_text()
    text += "\n.subckt lna_input_stage a b\n.ends\n.subckt active_inductor a b\n.ends\n.subckt lna_gain_stage a b\n.ends\n"
    assert model.missing_blocks(text) == []


def test_schematic_core_has_two_inductors():
    first, second = model.inductor_parameters((ROOT / "spice" / "lna_core.sp").read_text())
    assert "wcouple=20u" in first
    assert "wcouple=40u" in second
