# ---------------------------------------------------------------- #
# test_measure_wake.py  tone envelope, wake time and sequencer     #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.wake import envelope, sequencer_periods, tone_gain_db, wake_time

TONE       = 4e9
STEP       = 2e-12
ENABLE     = 20e-9
TONE_START = 100e-9
TAU        = 10e-9
VDD        = 1.2
PERIOD     = 31.25e-9


def grid(stop):
    return np.arange(0, round(stop / STEP) + 1) * STEP


def tone(time, amplitude, level=0.0):
    return level + amplitude * np.sin(2 * np.pi * TONE * time + 0.4)


def rising(time, tau=TAU):
    """A tone switched on at TONE_START, its amplitude rising as 1 - exp(-t / tau)."""
    after = np.clip(time - TONE_START, 0, None)
    return tone(time, 0.2 * (1 - np.exp(-after / tau)), level=0.3)


def step(time, at, rise=0.1e-9):
    return VDD * np.clip((time - at) / rise + 0.5, 0, 1)


# ---------------------------------------------------------------- envelope
def test_envelope_of_steady_tone():
    time = grid(20e-9)
    centres, amplitude = envelope(time, tone(time, 0.25, level=0.6), TONE)
    assert np.allclose(amplitude, 0.25, rtol=1e-3)
    assert centres[0] == pytest.approx(4 / (2 * TONE))
    assert np.allclose(np.diff(centres), 1 / TONE)
    assert centres.size == 80 - 4 + 1


def test_envelope_follows_slow_rise():
    time = grid(200e-9)
    centres, amplitude = envelope(time, rising(time), TONE)
    expected = 0.2 * (1 - np.exp(-np.clip(centres - TONE_START, 0, None) / TAU))
    # A moving amplitude leaks a little of the 2f product through the window, about
    # the slope over 2 omega, so allow 1e-3 against a 0.2 tone.
    late = centres > TONE_START + 1e-9
    assert np.allclose(amplitude[late], expected[late], atol=1e-3)


def test_envelope_too_short():
    time = grid(0.9e-9)
    with pytest.raises(MeasureError, match="periods"):
        envelope(time, tone(time, 0.1), TONE)


# ---------------------------------------------------------------- wake_time
@pytest.mark.parametrize("tolerance_db", [1.0, 3.0])
def test_wake_of_exponential_rise(tolerance_db):
    time = grid(400e-9)
    settle = TONE_START - TAU * np.log(1 - 10 ** (-tolerance_db / 20))
    measured = wake_time(time, rising(time), ENABLE, TONE, tolerance_db)
    assert measured == pytest.approx(settle - ENABLE, abs=0.3e-9)


def test_wake_of_overshoot():
    # 1.5 times the final amplitude decaying into it: within 1 dB once 1 + 0.5 exp(-t / tau) is 10^(1/20)
    time = grid(400e-9)
    after = np.clip(time - TONE_START, 0, None)
    amplitude = np.where(time > TONE_START, 0.1 * (1 + 0.5 * np.exp(-after / TAU)), 0)
    settle = TONE_START - TAU * np.log((10 ** (1 / 20) - 1) / 0.5)
    assert wake_time(time, tone(time, amplitude), ENABLE, TONE) == pytest.approx(settle - ENABLE, abs=0.3e-9)


def test_wake_never_changes():
    time = grid(300e-9)
    with pytest.raises(MeasureError, match="within tolerance"):
        wake_time(time, tone(time, 0.1), ENABLE, TONE)


def test_wake_settles_too_late():
    time = grid(400e-9)
    v = tone(time, np.where(time < 320e-9, 0.1, 0.2))
    with pytest.raises(MeasureError, match="less than 100 ns"):
        wake_time(time, v, ENABLE, TONE)


def test_wake_slow_rise_not_settled():
    # tau 100 ns: the last 50 ns still climb 0.3 dB, so no settled level can be read
    time = grid(400e-9)
    with pytest.raises(MeasureError, match="still moving"):
        wake_time(time, rising(time, tau=100e-9), ENABLE, TONE)


def test_wake_never_settles():
    time = grid(300e-9)
    v = rising(time)
    v[time > 280e-9] = 0.3
    with pytest.raises(MeasureError, match="never settles"):
        wake_time(time, v, ENABLE, TONE)


def test_wake_record_too_short():
    time = grid(40e-9)
    after = np.clip(time - 10e-9, 0, None)
    with pytest.raises(MeasureError):
        wake_time(time, tone(time, 0.2 * (1 - np.exp(-after / 2e-9))), 0, TONE)


@pytest.mark.parametrize("f_tone, tolerance_db", [(0, 1.0), (-TONE, 1.0), (TONE, 0), (TONE, -1.0), (np.nan, 1.0)])
def test_wake_garbled_arguments(f_tone, tolerance_db):
    time = grid(400e-9)
    with pytest.raises(MeasureError):
        wake_time(time, rising(time), ENABLE, f_tone, tolerance_db)


def test_wake_garbled_waves():
    time = grid(400e-9)
    v = rising(time)
    bad = v.copy()
    bad[1000] = np.nan
    for args in [(time, bad), (time, v[:-1]), (time[::-1], v), ([], [])]:
        with pytest.raises(MeasureError):
            wake_time(*args, ENABLE, TONE)


# ---------------------------------------------------------------- tone_gain_db
def test_tone_gain_known_pair():
    time = grid(50e-9)
    source = tone(time, 3e-3)
    output = 0.3 + 10 * 3e-3 * np.sin(2 * np.pi * TONE * time - 1.1) + 0.05 * np.sin(6 * np.pi * TONE * time)
    assert tone_gain_db(time, output, source, TONE, 10e-9, 50e-9) == pytest.approx(20, abs=1e-3)
    assert tone_gain_db(time, source, output, TONE, 10e-9, 50e-9) == pytest.approx(-20, abs=1e-3)


def test_tone_gain_window_only():
    time = grid(60e-9)
    source = tone(time, 3e-3)
    output = np.where(time < 20e-9, 1, 0.5) * source
    assert tone_gain_db(time, output, source, TONE, 20e-9, 60e-9) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 20e-9), (10e-9, 70e-9), (30e-9, 20e-9), (20e-9, 20.1e-9),
                                          (np.nan, 20e-9)])
def test_tone_gain_bad_window(t_from, t_to):
    time = grid(60e-9)
    source = tone(time, 3e-3)
    with pytest.raises(MeasureError):
        tone_gain_db(time, 2 * source, source, TONE, t_from, t_to)


def test_tone_gain_missing_tone():
    time = grid(60e-9)
    source = tone(time, 3e-3)
    with pytest.raises(MeasureError, match="no input tone"):
        tone_gain_db(time, source, np.zeros_like(time), TONE, 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        tone_gain_db(time, np.zeros_like(time), source, TONE, 10e-9, 50e-9)


def test_tone_gain_garbled():
    time = grid(60e-9)
    source = tone(time, 3e-3)
    bad = source.copy()
    bad[100] = np.inf
    for output, f_tone in [(bad, TONE), (source[:-1], TONE), (source, 0), (source, -TONE)]:
        with pytest.raises(MeasureError):
            tone_gain_db(time, output, source, f_tone, 10e-9, 50e-9)


# ---------------------------------------------------------------- sequencer_periods
@pytest.mark.parametrize("core_periods, ready_periods", [(4, 6), (7, 2)])
def test_sequencer_spacing(core_periods, ready_periods):
    time = grid(800e-9)
    bias = 62.5e-9 + 0.7 * STEP
    core = bias + core_periods * PERIOD
    ready = core + ready_periods * PERIOD
    counted = sequencer_periods(time, step(time, bias), step(time, core), step(time, ready), VDD, PERIOD)
    assert counted == (core_periods, ready_periods)


def test_sequencer_takes_first_edge():
    time = grid(800e-9)
    ready = step(time, 62.5e-9 + 10 * PERIOD) - step(time, 500e-9) + step(time, 600e-9)
    counted = sequencer_periods(time, step(time, 62.5e-9), step(time, 62.5e-9 + 4 * PERIOD), ready, VDD, PERIOD)
    assert counted == (4, 6)


def test_sequencer_edge_between_samples():
    # half VDD at 15, 25 and 37 ns on an uneven grid
    time = np.array([0, 10e-9, 20e-9, 30e-9, 44e-9])
    bias = np.array([0, 0, VDD, VDD, VDD])
    core = np.array([0, 0, 0.3 * VDD, 0.7 * VDD, VDD])
    ready = np.array([0, 0, 0, 0, VDD])
    assert sequencer_periods(time, bias, core, ready, VDD, 10e-9) == (1.0, 1.2)


def test_sequencer_no_ready():
    time = grid(800e-9)
    with pytest.raises(MeasureError, match="ready never rises"):
        sequencer_periods(time, step(time, 62.5e-9), step(time, 200e-9), np.zeros_like(time), VDD, PERIOD)


@pytest.mark.parametrize("vdd, period", [(0, PERIOD), (-VDD, PERIOD), (VDD, 0), (VDD, -PERIOD), (np.nan, PERIOD)])
def test_sequencer_garbled_arguments(vdd, period):
    time = grid(800e-9)
    with pytest.raises(MeasureError):
        sequencer_periods(time, step(time, 62.5e-9), step(time, 200e-9), step(time, 400e-9), vdd, period)


def test_sequencer_garbled_waves():
    time = grid(800e-9)
    bias = step(time, 62.5e-9)
    with pytest.raises(MeasureError):
        sequencer_periods(time, bias[:-1], bias, bias, VDD, PERIOD)
    bias[10] = np.nan
    with pytest.raises(MeasureError):
        sequencer_periods(time, bias, step(time, 200e-9), step(time, 400e-9), VDD, PERIOD)
