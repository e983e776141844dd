# ---------------------------------------------------------------- #
# test_layout_schematic.py  sizes and nets read by the layout      #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import schematic
from schematic import SchematicError

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "layout_schematic.sp"


# ---------------------------------------------------------------- numbers
@pytest.mark.parametrize("text, expected", [("0.13u", 0.13e-6), ("2meg", 2e6), ("4", 4.0), ("1.5e-6", 1.5e-6),
                                            ("10f", 10e-15), ("3M", 3e-3), ("12um", 12e-6)])
def test_number_known(text, expected):
    assert schematic.number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "abc", "1..2u", "{wn}"])
def test_number_garbled(text):
    with pytest.raises(SchematicError):
        schematic.number(text)


# ---------------------------------------------------------------- flattening
def test_sizes_from_defaults_and_overrides():
    ports, devices = schematic.read([GOOD], "pair_top")
    assert ports == ["a", "b", "bias", "vdd", "vss"]
    left, right = devices["xleft.xdrive"], devices["xright.xdrive"]
    assert (left.w, left.ng) == (pytest.approx(2.0), 2)
    assert (right.w, right.ng) == (pytest.approx(6.0), 3)
    assert left.l == pytest.approx(0.13)
    assert devices["xleft.xload"].w == pytest.approx(1.5)
    assert devices["xright.xres"].l == pytest.approx(12.0)
    assert len(devices) == 8


def test_nets_follow_the_ports():
    _, devices = schematic.read([GOOD], "pair_top")
    assert devices["xleft.xdrive"].nets == {"d": "b", "g": "a", "s": "vss", "b": "vss"}
    assert devices["xright.xdrive"].nets == {"d": "a", "g": "b", "s": "vss", "b": "vss"}
    assert devices["xleft.xres"].nets["b"] == "xleft.mid"
    assert devices["xright.xcap"].nets == {"top": "xright.mid", "bottom": "vss"}


# ---------------------------------------------------------------- bad input
def test_missing_ends():
    with pytest.raises(SchematicError):
        schematic.read([CASES / "layout_schematic_garbled.sp"], "broken")


def test_unknown_top():
    with pytest.raises(SchematicError):
        schematic.read([GOOD], "no_such_cell")


@pytest.mark.parametrize("line", ["xbad out in vss sg13_lv_nmos w={wx} l=0.13u",
                                  "xbad out in vss sg13_lv_nmos l=0.13u",
                                  "xbad out vss sg13_lv_nmos w=1u l=0.13u",
                                  "xbad out in vss vss unknown_cell w=1u"])
def test_bad_instance(line):
    text = f".subckt bad in out vss\n{line}\n.ends bad\n"
    with pytest.raises(SchematicError):
        schematic.flatten(schematic.read_subcircuits([text]), "bad")


def test_core_reads():
    """The core's own files read, with every port of lna_core present."""
    files = [ROOT / "spice" / name for name in ("lna_core.sp", "lna_input_stage.sp", "lna_gain_stage.sp", "active_inductor.sp")]
    ports, devices = schematic.read(files, "lna_core")
    assert ports == ["inp", "inn", "outp", "outn", "vtune", "vbp", "vb", "pd", "vdd", "vss"]
    assert all(device.w > 0 and device.l > 0 for device in devices.values())
