# ---------------------------------------------------------------- #
# test_measure_kick.py  ring-down ratio after a current kick       #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.kick import kick_decay, worst

RING_HZ = 4e9
KICK_AT = 0.5e-9
STEP    = 1e-12


def ring(q=None, kick_at=KICK_AT, level=0.6, stop=None):
    """Tank ringing from the kick on; q None is a lossless tank."""
    stop = kick_at + 20e-9 if stop is None else stop
    time = np.arange(0, round(stop / STEP) + 1) * STEP
    after = np.clip(time - kick_at, 0, None)
    decay = 1.0 if q is None else np.exp(-np.pi * RING_HZ * after / q)
    return time, level + 1e-3 * decay * np.sin(2 * np.pi * RING_HZ * after)


# ---------------------------------------------------------------- known answers
def test_lossless_ring():
    assert kick_decay(*ring(), KICK_AT) == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("q", [20, 200])
def test_damped_ring(q):
    # peaks 72 periods apart, one early and one late, so the ratio is the envelope's
    expected = np.exp(-np.pi * RING_HZ * 18e-9 / q)
    ratio = kick_decay(*ring(q), KICK_AT)
    assert ratio == pytest.approx(expected, rel=1e-3)
    if q == 20:
        assert ratio < 0.1


def test_level_before_kick_removed():
    time, v = ring(200, level=0.0)
    assert kick_decay(time, v + 0.9, KICK_AT) == pytest.approx(kick_decay(time, v, KICK_AT), rel=1e-9)


def test_own_windows():
    # early window 2 to 4 ns, so the peaks fall 16 ns apart
    ratio = kick_decay(*ring(200), KICK_AT, early=(2e-9, 4e-9), late=(18e-9, 20e-9))
    assert ratio == pytest.approx(np.exp(-np.pi * RING_HZ * 16e-9 / 200), rel=1e-3)


def test_record_ends_on_window():
    # 0.9 ns + 20 ns lands one ulp past the 20.9 ns the file holds
    time, v = ring(200, kick_at=0.9e-9, stop=20.9e-9)
    time[-1] = float(f"{time[-1]:.8e}")
    assert time[-1] < 0.9e-9 + 20e-9
    assert kick_decay(time, v, 0.9e-9) == pytest.approx(np.exp(-np.pi * RING_HZ * 18e-9 / 200), rel=1e-3)


# ---------------------------------------------------------------- worst of several
@pytest.mark.parametrize("order", [[20, 200, 100], [100, 200, 20]])
def test_worst_kick(order):
    ratios = [kick_decay(*ring(q), KICK_AT) for q in order]
    value, index = worst(ratios)
    assert order[index] == 200
    assert value == pytest.approx(np.exp(-np.pi * RING_HZ * 18e-9 / 200), rel=1e-3)


@pytest.mark.parametrize("ratios, expected", [([0.5, 0.1, 0.2], (0.5, 0)), ([0.1, 0.2, 0.5], (0.5, 2)),
                                              ([0.3, 0.05, 0.3], (0.3, 0))])
def test_worst_order(ratios, expected):
    assert worst(ratios) == expected


@pytest.mark.parametrize("ratios", [[], [0.1, np.nan], [[0.1, 0.2]], ["0.1"]])
def test_garbled_worst(ratios):
    with pytest.raises(MeasureError):
        worst(ratios)


# ---------------------------------------------------------------- garbled input
def test_no_response():
    time = np.linspace(0, 21e-9, 2101)
    with pytest.raises(MeasureError, match="no response"):
        kick_decay(time, np.full_like(time, 0.6), KICK_AT)


@pytest.mark.parametrize("kick_at", [-1e-9, 30e-9, 5e-9, np.nan])
def test_kick_outside_record(kick_at):
    with pytest.raises(MeasureError):
        kick_decay(*ring(200), kick_at)


def test_short_record():
    time, v = ring(200, stop=15e-9)
    with pytest.raises(MeasureError, match="late"):
        kick_decay(time, v, KICK_AT)


def test_garbled_waves():
    time, v = ring(200)
    bad = v.copy()
    bad[5000] = np.nan
    for args in [(time, bad), (time, v[:-1]), (time[::-1], v), ([], [])]:
        with pytest.raises(MeasureError):
            kick_decay(*args, KICK_AT)
