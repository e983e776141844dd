# ---------------------------------------------------------------- #
# test_measure_ngspice.py  wrdata files and printed values         #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.ngspice import read_values, read_wrdata, values

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "measure_values.log").read_text()


# ---------------------------------------------------------------- read_wrdata
def test_real_columns():
    time, vectors = read_wrdata(CASES / "measure_tran.txt", ["v(b)", "v(a)"])
    assert time.tolist() == [0.0, 1e-9, 2.05e-9, 5e-9]
    assert vectors["v(a)"].tolist() == [0.0, 1.0, 1.0, 1.0]
    assert vectors["v(b)"][2] == 7.78869992e-01
    assert vectors["v(b)"].dtype == float


def test_complex_columns():
    freq, vectors = read_wrdata(str(CASES / "measure_sp.txt"), ["S_2_1", "S_1_1"])
    assert freq.tolist() == [1e9, 2e9, 3e9]
    assert vectors["S_1_1"][0] == complex(6.92981378e-02, -1.26114634e-01)
    assert vectors["S_2_1"][2] == complex(7.19059907e-01, -3.69653452e-01)


def test_names_ignore_case():
    _, vectors = read_wrdata(CASES / "measure_tran.txt", ["V(A)"])
    assert vectors["V(A)"].tolist() == [0.0, 1.0, 1.0, 1.0]


def test_scale_by_name():
    time, vectors = read_wrdata(CASES / "measure_tran.txt", ["time"])
    assert np.array_equal(vectors["time"], time)


@pytest.mark.parametrize("case, message", [
    ("measure_missing.txt", "no wrdata file"),
    ("measure_empty.txt", "no data rows"),
    ("measure_noheader.txt", "no header"),
    ("measure_text.txt", "not numeric"),
    ("measure_ragged.txt", "fields"),
    ("measure_nan.txt", "non-finite"),
    ("measure_twice.txt", "more than once"),
    ("measure_gap.txt", "fields"),
])
def test_garbled_files(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, ["v(a)"])


def test_unknown_vector():
    with pytest.raises(MeasureError, match="no vector v\\(c\\)"):
        read_wrdata(CASES / "measure_tran.txt", ["v(a)", "v(c)"])


def test_names_as_string():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_tran.txt", "v(a)")


# ---------------------------------------------------------------- read_values
def test_read_values_known():
    found = read_values(LOG)
    assert found["tr"] == 1.234478e-09
    assert found["pk"] == 9.957487e-01
    assert found["avg"] == 8.446837e-01
    assert found["sdd21"] == 12.34
    assert found["tilt"] == -1e-30


def test_read_values_skips_garbled():
    found = read_values(LOG)
    assert "vb1" not in found and "empty" not in found
    assert read_values("") == {}


# ---------------------------------------------------------------- values
def test_values_known():
    found = values(LOG, ["tr", "PK", "avg", "sdd21", "tilt"])
    assert found == {"tr": 1.234478e-09, "PK": 9.957487e-01, "avg": 8.446837e-01,
                     "sdd21": 12.34, "tilt": -1e-30}


@pytest.mark.parametrize("name, message", [
    ("nev", "failed"),
    ("vb1", "not a finite number"),
    ("gmax", "not a finite number"),
    ("empty", "not a finite number"),
    ("twice", "different values"),
    ("missing", "not printed"),
])
def test_values_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        values(LOG, ["tr", name])


def test_values_failed_in_control():
    # the failed line without the dot, as a meas in a control block prints it
    text = "nev = 2.234478e-09\n meas tran nev when v(b)=5 rise=1 failed!\nnev = 2.234478e-09\n"
    with pytest.raises(MeasureError, match="failed"):
        values(text, ["nev"])


def test_values_wanted_as_string():
    with pytest.raises(MeasureError):
        values(LOG, "tr")
