# ---------------------------------------------------------------- #
# band.py  in-band gain, ripple and edge tilt                      #
# ---------------------------------------------------------------- #
import numpy as np

from .checks import MeasureError, finite_array, positive_number, series

F_LO = 3.1e9
F_HI = 4.8e9


def db(x):
    magnitude = np.abs(finite_array(x, "x", complex_ok=True))
    if (magnitude == 0).any():
        raise MeasureError("zero has no value in dB")
    return 20 * np.log10(magnitude)


def _band_db(freq, s21, f_lo, f_hi):
    freq, s21 = series(freq, s21, "freq", "s21", complex_ok=True)
    f_lo = positive_number(f_lo, "f_lo")
    f_hi = positive_number(f_hi, "f_hi")
    if f_lo >= f_hi:
        raise MeasureError(f"band edges {f_lo} and {f_hi} Hz are not in order")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise MeasureError(f"data cover {freq[0]:.4g} to {freq[-1]:.4g} Hz, not the band")

    gain = db(s21)
    inside = gain[(freq > f_lo) & (freq < f_hi)]
    return np.concatenate(([np.interp(f_lo, freq, gain)], inside, [np.interp(f_hi, freq, gain)]))


def band_min_db(freq, s21, f_lo=F_LO, f_hi=F_HI):
    return float(_band_db(freq, s21, f_lo, f_hi).min())


def band_max_db(freq, s21, f_lo=F_LO, f_hi=F_HI):
    return float(_band_db(freq, s21, f_lo, f_hi).max())


def ripple_db(freq, s21, f_lo=F_LO, f_hi=F_HI):
    gain = _band_db(freq, s21, f_lo, f_hi)
    return float(gain.max() - gain.min())


def edge_difference_db(freq, s21, f_lo=F_LO, f_hi=F_HI):
    gain = _band_db(freq, s21, f_lo, f_hi)
    return float(gain[-1] - gain[0])
