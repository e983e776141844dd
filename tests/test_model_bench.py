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
