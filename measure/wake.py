# ---------------------------------------------------------------- #
# wake.py  tone envelope, wake time and sequencer counts           #
# ---------------------------------------------------------------- #
import math

import numpy as np

from .band import db
from .checks import MeasureError, finite_number, positive_number, series

SAMPLES_PER_PERIOD = 32
SETTLED_S = 50e-9
MARGIN_S = 100e-9
FLAT_DB = 0.2


def _resample(time, v, f_tone, start, periods):
    # whole periods on a uniform grid, so the projection rejects DC exactly
    step = 1 / (f_tone * SAMPLES_PER_PERIOD)
    grid = start + step * np.arange(periods * SAMPLES_PER_PERIOD)
    return grid, np.interp(grid, time, v)


def envelope(time, v, f_tone, periods=4):
    time, v = series(time, v, "time", "v", strict=False)
    f_tone = positive_number(f_tone, "f_tone")
    count = math.floor((time[-1] - time[0]) * f_tone + 1e-9)
    if periods < 1 or count < periods:
        raise MeasureError(f"the record holds {count} periods, fewer than one window")

    grid, samples = _resample(time, v, f_tone, time[0], count)
    phase = 2 * np.pi * f_tone * grid
    in_phase = np.concatenate(([0.0], np.cumsum(samples * np.cos(phase))))
    quadrature = np.concatenate(([0.0], np.cumsum(samples * np.sin(phase))))

    width = periods * SAMPLES_PER_PERIOD
    starts = np.arange(count - periods + 1) * SAMPLES_PER_PERIOD
    i = (in_phase[starts + width] - in_phase[starts]) * 2 / width
    q = (quadrature[starts + width] - quadrature[starts]) * 2 / width
    return grid[starts] + periods / (2 * f_tone), np.hypot(i, q)


def wake_time(time, v_diff, t_enable, f_tone, tolerance_db=1.0, periods=4):
    centres, amplitude = envelope(time, v_diff, f_tone, periods)
    end = float(np.max(time))
    half_window = periods / (2 * positive_number(f_tone, "f_tone"))
    tolerance_db = positive_number(tolerance_db, "tolerance_db")

    tail = centres - half_window >= end - SETTLED_S
    if not tail.any():
        raise MeasureError("the record is shorter than the settling window")
    settled = amplitude[tail].mean()
    if settled <= 0:
        raise MeasureError("settled amplitude is zero")

    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitude / settled))
    outside = np.flatnonzero(error_db > tolerance_db)
    if outside.size == 0:
        raise MeasureError("the envelope is within tolerance from the start, so no wake-up is seen")
    last = outside[-1]
    if last == centres.size - 1:
        raise MeasureError("the output never settles")
    if end - centres[last + 1] < MARGIN_S:
        raise MeasureError("the record ends less than 100 ns after the output settles")

    # A slow rise that is still climbing at the end would make the settled level too low and
    # the wake time early, so the last 100 ns must be flat to a fifth of the tolerance.
    last_part = amplitude[centres - half_window >= end - MARGIN_S]
    if last_part.min() <= 0 or 20 * np.log10(last_part.max() / last_part.min()) > FLAT_DB:
        raise MeasureError("the output is still moving in the last 100 ns of the record")
    return float(centres[last] - finite_number(t_enable, "t_enable"))


def _tone_amplitude(time, v, f_tone, t_from, t_to, name):
    time, v = series(time, v, "time", name, strict=False)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the data")
    periods = math.floor((t_to - t_from) * f_tone + 1e-9)
    if periods < 1:
        raise MeasureError("the window is shorter than one period")

    grid, samples = _resample(time, v, f_tone, t_from, periods)
    phasor = samples @ np.exp(-2j * np.pi * f_tone * grid) * 2 / grid.size
    return abs(phasor)


def tone_gain_db(time, v_out_diff, v_in_diff, f_tone, t_from, t_to):
    f_tone = positive_number(f_tone, "f_tone")
    t_from = finite_number(t_from, "t_from")
    t_to = finite_number(t_to, "t_to")
    output = _tone_amplitude(time, v_out_diff, f_tone, t_from, t_to, "v_out_diff")
    source = _tone_amplitude(time, v_in_diff, f_tone, t_from, t_to, "v_in_diff")
    if source == 0:
        raise MeasureError("no input tone")
    return float(db(output / source))


def _rising(time, signal, threshold, name):
    time, signal = series(time, signal, "time", name, strict=False)
    above = signal >= threshold
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        raise MeasureError(f"{name} never rises through {threshold:.4g} V")
    k = edges[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def sequencer_periods(time, bias_en, core_en, ready, vdd, period):
    threshold = positive_number(vdd, "vdd") / 2
    period = positive_number(period, "period")
    t_bias = _rising(time, bias_en, threshold, "bias_en")
    t_core = _rising(time, core_en, threshold, "core_en")
    t_ready = _rising(time, ready, threshold, "ready")
    return round((t_core - t_bias) / period, 2), round((t_ready - t_core) / period, 2)
