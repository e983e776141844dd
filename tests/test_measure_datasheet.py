# ---------------------------------------------------------------- #
# test_measure_datasheet.py  tables, netlist views, worst corner   #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.datasheet import extracted_count, lowest_band_corner, netlist_views, views_note, write_table
from measure.ngspice import read_wrdata

CASES = ROOT / "tests" / "cases"
FREQ = np.linspace(2e9, 6e9, 81)


def curve(base_db, dips=()):
    """Gain of base_db with narrow dips, each (centre Hz, depth dB), as complex S21."""
    gain = np.full(FREQ.size, float(base_db))
    for centre, depth in dips:
        gain[np.isclose(FREQ, centre)] -= depth
    return FREQ, 10 ** (gain / 20) * np.exp(-1j * FREQ / 1e9)


# ---------------------------------------------------------------- write_table
def test_table_reads_back(tmp_path):
    s21 = np.array([0.5 - 0.25j, -3.0 + 1e-6j, 4.5j])
    k = np.array([70.25, 1.5, 1e3])
    write_table(tmp_path / "t.txt", "frequency", [1e8, 2e9, 2e10], {"code_0": s21, "dd_0": k})
    freq, vectors = read_wrdata(tmp_path / "t.txt", ["code_0", "dd_0"])
    assert freq.tolist() == [1e8, 2e9, 2e10]
    assert vectors["code_0"] == pytest.approx(s21, rel=1e-9)
    assert vectors["dd_0"] == pytest.approx(k, rel=1e-9)
    assert vectors["dd_0"].dtype == float


@pytest.mark.parametrize("columns", [
    {},
    {"code_0": [1.0, 2.0]},
    {"code_0": [1.0, np.nan, 2.0]},
    {"code 0": [1.0, 2.0, 3.0]},
    {"frequency": [1.0, 2.0, 3.0]},
    {"code_0": ["a", "b", "c"]},
])
def test_table_refuses(tmp_path, columns):
    with pytest.raises(MeasureError):
        write_table(tmp_path / "t.txt", "frequency", [1e9, 2e9, 3e9], columns)


# ---------------------------------------------------------------- netlist views
def test_views_of_a_netlist():
    views = netlist_views((CASES / "datasheet_cells.spice").read_text())
    assert views == {"lna_core": "extracted", "output_buffer": "schematic", "tune_dac": "schematic"}
    assert views_note(views) == "extracted lna_core, other blocks schematic"


def test_views_of_a_netlist_that_the_project_extracted():
    text = ("* The cells of bench sparams\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends lna_core\n"
            "* bias_gen, extracted by the project\n* bias_gen\n.subckt bias_gen a b\n.ends\n"
            "* tune_dac\n.subckt tune_dac a b\n.ends\n")
    assert netlist_views(text) == {"lna_core": "extracted", "bias_gen": "extracted", "tune_dac": "schematic"}
    assert extracted_count(text) == 2


def test_views_note():
    assert views_note({"lna_core": "schematic", "bias_gen": "schematic"}) == "schematic"
    assert views_note({"lna_core": "extracted"}) == "extracted layout"
    assert views_note({"bias_gen": "schematic", "lna_core": "extracted", "tune_dac": "extracted"}) == \
        "extracted lna_core, tune_dac, other blocks schematic"


@pytest.mark.parametrize("text", [
    (CASES / "datasheet_cells_garbled.spice").read_text(),
    "* The cells of bench curves\n.subckt lna_core a b\n.ends\n",
    "",
    "* lna_core\n.subckt lna_core a b\n.ends\n* lna_core\n.subckt lna_core a b\n.ends\n",
    "* bias_gen, extracted by the project\n* tune_dac\n.subckt bias_gen a b\n.ends\n",
])
def test_views_refuse_garbled(text):
    with pytest.raises(MeasureError):
        netlist_views(text)


def test_extracted_count():
    assert extracted_count((CASES / "netlist_two_extracted.spice").read_text()) == 2
    assert extracted_count((CASES / "netlist_none_extracted.spice").read_text()) == 0
    assert extracted_count((CASES / "datasheet_cells.spice").read_text()) == 1
    with pytest.raises(MeasureError):
        extracted_count((CASES / "netlist_extracted_garbled.spice").read_text())


def test_views_note_refuses():
    with pytest.raises(MeasureError):
        views_note({})
    with pytest.raises(MeasureError):
        views_note({"lna_core": "drawn"})


# ---------------------------------------------------------------- worst corner
def corners():
    return {
        "flat": curve(13.0),
        "dip": curve(13.0, [(4.0e9, 4.0)]),
        # deeper dips, but only outside 3.1 to 4.8 GHz
        "outside": curve(14.0, [(3.0e9, 9.0), (4.9e9, 9.0), (5.5e9, 12.0)]),
    }


def test_lowest_corner():
    corner, lowest = lowest_band_corner(corners())
    assert corner == "dip"
    assert lowest == pytest.approx(9.0)


def test_lowest_corner_either_order():
    ordered = corners()
    assert lowest_band_corner(dict(reversed(list(ordered.items()))))[0] == "dip"
    two = {"high": curve(12.5), "low": curve(12.0)}
    assert lowest_band_corner(two) == ("low", pytest.approx(12.0))
    assert lowest_band_corner(dict(reversed(list(two.items())))) == ("low", pytest.approx(12.0))


def test_lowest_corner_band_edges():
    # a dip just inside each edge counts, with the band given explicitly too
    inside = {"lo": curve(13.0, [(3.15e9, 2.0)]), "hi": curve(13.0, [(4.75e9, 3.0)])}
    assert lowest_band_corner(inside) == ("hi", pytest.approx(10.0))
    assert lowest_band_corner(inside, 3.0e9, 4.5e9) == ("lo", pytest.approx(11.0))


def test_lowest_corner_tie_goes_first():
    assert lowest_band_corner({"a": curve(12.0), "b": curve(12.0)})[0] == "a"
    assert lowest_band_corner({"b": curve(12.0), "a": curve(12.0)})[0] == "b"


@pytest.mark.parametrize("curves", [
    {},
    [("flat", curve(13.0))],
    {"flat": curve(13.0), "short": (FREQ[:30], curve(13.0)[1][:30])},
    {"flat": curve(13.0), "nan": (FREQ, np.where(FREQ > 4e9, np.nan, 1.0))},
    {"flat": curve(13.0), "single": curve(13.0)[1]},
    {"flat": curve(13.0), "ragged": (FREQ, curve(13.0)[1][:-1])},
])
def test_lowest_corner_refuses(curves):
    with pytest.raises(MeasureError):
        lowest_band_corner(curves)
