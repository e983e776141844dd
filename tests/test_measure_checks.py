# ---------------------------------------------------------------- #
# test_measure_checks.py  input checks of the measure package      #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError, finite_array, finite_number, positive_number, series


# ---------------------------------------------------------------- finite_array
def test_finite_array_known():
    assert finite_array([1, 2, 3], "x").dtype == float
    assert finite_array([1 + 2j], "s", complex_ok=True)[0] == 1 + 2j


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf], ["1.0", "2.0"], [True, False],
                                    [1.0, None], [[1.0, 2.0], [3.0]]])
def test_finite_array_garbled(values):
    with pytest.raises(MeasureError):
        finite_array(values, "x")


def test_complex_only_when_allowed():
    with pytest.raises(MeasureError, match="real"):
        finite_array([1 + 1j], "x")
    with pytest.raises(MeasureError):
        finite_array([1 + 1j, complex(np.nan, 0)], "s", complex_ok=True)


# ---------------------------------------------------------------- numbers
def test_numbers_known():
    assert finite_number(-2.5, "x") == -2.5
    assert positive_number(3, "x") == 3.0


@pytest.mark.parametrize("value", [0, -1e-12, np.nan, [1.0, 2.0], "1"])
def test_positive_number_garbled(value):
    with pytest.raises(MeasureError):
        positive_number(value, "x")


# ---------------------------------------------------------------- series
def test_series_known():
    x, y = series([0, 1, 1, 2], [5, 6, 7, 8], "t", "v", strict=False)
    assert x.tolist() == [0, 1, 1, 2] and y.tolist() == [5, 6, 7, 8]


@pytest.mark.parametrize("x, y", [
    ([0, 1, 2], [1, 2]),
    ([0, 1], [[1, 2], [3, 4]]),
    ([0], [1]),
    ([0, 2, 1], [1, 2, 3]),
    ([0, 1, 1], [1, 2, 3]),
    ([1, 1], [1, 2]),
])
def test_series_garbled(x, y):
    with pytest.raises(MeasureError):
        series(x, y, "t", "v")


def test_series_flat_scale_fails_without_strict():
    with pytest.raises(MeasureError, match="increasing"):
        series([1, 1, 1], [1, 2, 3], "t", "v", strict=False)
