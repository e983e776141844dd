# ---------------------------------------------------------------- #
# test_measure_trim.py  tune code pick and trim pin bits           #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.trim import code_bits, pick_code


def sloped(best, step_db=0.3, offset_db=0.05):
    """Edge differences falling through zero just past the best code."""
    return {code: step_db * (best - code) + offset_db for code in range(16)}


# ---------------------------------------------------------------- pick_code
@pytest.mark.parametrize("best", [2, 13])
def test_least_difference(best):
    assert pick_code(sloped(best)) == best
    assert pick_code(list(reversed(sloped(best).items()))) == best


def test_sign_does_not_count():
    # the most negative difference is the worst tilt, not the best
    differences = {code: 1.0 for code in range(16)}
    differences[3] = -2.0
    differences[9] = -0.2
    differences[12] = 0.25
    assert pick_code(differences) == 9


def test_tie_goes_to_lower_code():
    differences = {code: 0.5 + code / 10 for code in range(16)}
    differences[11] = 0.15
    differences[6] = -0.15
    assert pick_code(differences) == 6
    assert pick_code(list(reversed(differences.items()))) == 6


def test_near_tie_within_rounding():
    differences = {code: 1.0 for code in range(16)}
    differences[4] = 0.1 + 5e-10
    differences[14] = 0.1
    assert pick_code(differences) == 4


def test_numpy_codes():
    codes = np.arange(16)
    assert pick_code(zip(codes, np.abs(codes - 7.2))) == 7


@pytest.mark.parametrize("differences", [
    {code: 0.1 for code in range(15)},
    [(code, 0.1) for code in range(16)] + [(3, 0.0)],
    {**{code: 0.1 for code in range(15)}, 16: 0.0},
    {**{code: 0.1 for code in range(1, 16)}, -1: 0.0},
    {**{code: 0.1 for code in range(1, 16)}, 0.0: 0.0},
    {**{code: 0.1 for code in range(1, 16)}, "0": 0.0},
    {**{code: 0.1 for code in range(16)}, 5: np.nan},
    {**{code: 0.1 for code in range(16)}, 5: "low"},
    [0.1] * 16,
    {},
])
def test_garbled_differences(differences):
    with pytest.raises(MeasureError):
        pick_code(differences)


# ---------------------------------------------------------------- code_bits
@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0)), (1, (1, 0, 0, 0)), (8, (0, 0, 0, 1)),
                                        (11, (1, 1, 0, 1)), (15, (1, 1, 1, 1))])
def test_bits_lsb_first(code, bits):
    assert code_bits(code) == bits


@pytest.mark.parametrize("code", [16, -1, 2.0, True, "3", None])
def test_garbled_code(code):
    with pytest.raises(MeasureError):
        code_bits(code)
