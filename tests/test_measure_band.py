# ---------------------------------------------------------------- #
# test_measure_band.py  in-band gain, ripple and edge tilt         #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.band import band_max_db, band_min_db, db, edge_difference_db, ripple_db
from measure.checks import MeasureError

FUNCTIONS = [band_min_db, band_max_db, ripple_db, edge_difference_db]


def s21_from_db(freq, gain_db):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * freq / 1e9)


def bowl():
    """15 dB at 4 GHz rising as 4 dB/GHz^2, a notch at 2.5 GHz and a peak at 5.5 GHz."""
    freq = np.linspace(2e9, 6e9, 41)
    gain = 15 + 4 * ((freq - 4e9) / 1e9) ** 2
    gain[np.isclose(freq, 2.5e9)] = -10
    gain[np.isclose(freq, 5.5e9)] = 40
    return freq, s21_from_db(freq, gain)


def tilt(slope_db_per_ghz):
    """Straight gain in dB on a 0.2 GHz grid that puts neither band edge on a point."""
    freq = np.arange(2.05, 6.0, 0.2) * 1e9
    return freq, s21_from_db(freq, 10 + slope_db_per_ghz * (freq - 3.1e9) / 1e9)


# ---------------------------------------------------------------- known answers
def test_db():
    assert db([10, 0.5j])[0] == pytest.approx(20)
    assert db([10, 0.5j])[1] == pytest.approx(-6.0206, abs=1e-4)


def test_bowl():
    freq, s21 = bowl()
    assert band_min_db(freq, s21) == pytest.approx(15)
    assert band_max_db(freq, s21) == pytest.approx(15 + 4 * 0.9 ** 2)
    assert ripple_db(freq, s21) == pytest.approx(4 * 0.9 ** 2)
    assert edge_difference_db(freq, s21) == pytest.approx(4 * 0.8 ** 2 - 4 * 0.9 ** 2)


def test_edges_between_points():
    # gain at 3.05 and 4.85 GHz lies outside the band and must not count
    freq, s21 = tilt(2.0)
    assert band_min_db(freq, s21) == pytest.approx(10)
    assert band_max_db(freq, s21) == pytest.approx(10 + 2.0 * 1.7)
    assert ripple_db(freq, s21) == pytest.approx(3.4)


@pytest.mark.parametrize("slope", [2.0, -1.5])
def test_edge_difference_is_high_minus_low(slope):
    freq, s21 = tilt(slope)
    assert edge_difference_db(freq, s21) == pytest.approx(slope * 1.7)


def test_own_band():
    freq, s21 = bowl()
    assert band_min_db(freq, s21, 4.5e9, 5e9) == pytest.approx(16)
    assert edge_difference_db(freq, s21, 4.5e9, 5e9) == pytest.approx(3)


def test_band_exactly_covered():
    freq = np.linspace(3.1e9, 4.8e9, 18)
    gain = np.linspace(12, 14, 18)
    assert ripple_db(freq, s21_from_db(freq, gain)) == pytest.approx(2)
    assert edge_difference_db(freq, s21_from_db(freq, gain)) == pytest.approx(2)


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("freq, s21", [
    (np.linspace(2e9, 4.5e9, 11), np.ones(11)),
    (np.linspace(3.5e9, 6e9, 11), np.ones(11)),
    (np.linspace(2e9, 6e9, 11), np.ones(10)),
    (np.linspace(6e9, 2e9, 11), np.ones(11)),
    (np.array([2e9, 4e9, 4e9, 6e9]), np.ones(4)),
    (np.linspace(2e9, 6e9, 11), np.r_[np.ones(5), np.nan, np.ones(5)]),
    (np.linspace(2e9, 6e9, 11), np.r_[np.ones(5), 0.0, np.ones(5)]),
    (np.array([]), np.array([])),
])
def test_garbled_sweep(function, freq, s21):
    with pytest.raises(MeasureError):
        function(freq, s21)


@pytest.mark.parametrize("f_lo, f_hi", [(4.8e9, 3.1e9), (4e9, 4e9), (-1e9, 4e9), (3.1e9, np.nan)])
def test_garbled_band(f_lo, f_hi):
    freq, s21 = bowl()
    with pytest.raises(MeasureError):
        ripple_db(freq, s21, f_lo, f_hi)
