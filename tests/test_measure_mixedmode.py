# ---------------------------------------------------------------- #
# test_measure_mixedmode.py  mixed-mode S, Rollett K and mu        #
# ---------------------------------------------------------------- #

import pathlib
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.mixedmode import mixed_mode, mu, network_from_sp, rollett_k
from measure.ngspice import read_wrdata

CASES = ROOT / "tests" / "cases"
FREQ = np.array([1e9, 4e9])


def lines(t_p, t_n, reflection=0.0):
    """Two through lines, inp to outp and inn to outn, one row per frequency."""
    s = np.zeros((len(t_p), 4, 4), complex)
    s[:, [0, 1, 2, 3], [0, 1, 2, 3]] = reflection
    s[:, 2, 0] = s[:, 0, 2] = t_p
    s[:, 3, 1] = s[:, 1, 3] = t_n
    return s


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], complex)


# ---------------------------------------------------------------- mixed_mode
def test_matched_pair_of_lines():
    t = 0.7 * np.exp(-1j * np.array([0.3, 1.2]))
    modes = mixed_mode(network_from_sp(FREQ, lines(t, t)))
    assert np.allclose(modes["dd"][:, 1, 0], t)
    assert np.allclose(modes["cc"][:, 1, 0], t)
    assert np.allclose(modes["dd"][:, 0, 0], 0)
    assert np.allclose(modes["dc"], 0) and np.allclose(modes["cd"], 0)


def test_crossed_lines_invert():
    s = np.zeros((2, 4, 4), complex)
    s[:, 3, 0] = s[:, 0, 3] = 0.5
    s[:, 2, 1] = s[:, 1, 2] = 0.5
    modes = mixed_mode(network_from_sp(FREQ, s))
    assert np.allclose(modes["dd"][:, 1, 0], -0.5)
    assert np.allclose(modes["cc"][:, 1, 0], 0.5)


def test_unequal_lines_convert():
    t_p = np.array([0.9, 0.9j])
    t_n = np.array([0.8, -0.5])
    modes = mixed_mode(network_from_sp(FREQ, lines(t_p, t_n)))
    assert np.allclose(modes["dd"][:, 1, 0], (t_p + t_n) / 2)
    assert np.allclose(modes["cd"][:, 1, 0], (t_p - t_n) / 2)
    assert np.allclose(modes["dc"][:, 1, 0], (t_p - t_n) / 2)


def test_hand_formulas():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    modes = mixed_mode(network_from_sp([1e9, 2e9, 3e9], s))
    S = {(row + 1, column + 1): s[:, row, column] for row in range(4) for column in range(4)}

    assert np.allclose(modes["dd"][:, 0, 0], (S[1, 1] - S[1, 2] - S[2, 1] + S[2, 2]) / 2)
    assert np.allclose(modes["dd"][:, 1, 0], (S[3, 1] - S[3, 2] - S[4, 1] + S[4, 2]) / 2)
    assert np.allclose(modes["dd"][:, 0, 1], (S[1, 3] - S[1, 4] - S[2, 3] + S[2, 4]) / 2)
    assert np.allclose(modes["dc"][:, 1, 0], (S[3, 1] + S[3, 2] - S[4, 1] - S[4, 2]) / 2)
    assert np.allclose(modes["cd"][:, 1, 0], (S[3, 1] - S[3, 2] + S[4, 1] - S[4, 2]) / 2)
    assert np.allclose(modes["cc"][:, 1, 1], (S[3, 3] + S[3, 4] + S[4, 3] + S[4, 4]) / 2)


def test_agrees_with_skrf():
    rng = np.random.default_rng(11)
    s = rng.normal(size=(2, 4, 4)) + 1j * rng.normal(size=(2, 4, 4))
    network = network_from_sp(FREQ, s)
    modes = mixed_mode(network)
    reference = network.copy()
    reference.se2gmm(p=2)
    assert np.allclose(reference.s, np.block([[modes["dd"], modes["dc"]], [modes["cd"], modes["cc"]]]))


def test_wrdata_round_trip():
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    freq, vectors = read_wrdata(CASES / "measure_sp4.txt", names)
    s = np.array([[vectors[f"S_{row}_{column}"] for column in range(1, 5)]
                  for row in range(1, 5)]).transpose(2, 0, 1)
    dd = mixed_mode(network_from_sp(freq, s))["dd"]

    t_p = 0.9 * np.exp(-1j * np.radians([30, 120]))
    t_n = 0.8 * np.exp(-1j * np.radians([40, 160]))
    assert np.allclose(dd[:, 1, 0], (t_p + t_n) / 2, atol=1e-8)
    assert np.allclose(dd[:, 0, 0], 0.1, atol=1e-8)


# ---------------------------------------------------------------- network_from_sp
@pytest.mark.parametrize("freq, s", [
    ([1e9, 2e9], np.zeros((2, 2, 2))),
    ([1e9, 2e9, 3e9], np.zeros((2, 4, 4))),
    ([0.0, 1e9], np.zeros((2, 4, 4))),
    ([-1e9, 1e9], np.zeros((2, 4, 4))),
    ([2e9, 1e9], np.zeros((2, 4, 4))),
    ([1e9, 1e9], np.zeros((2, 4, 4))),
    ([], np.zeros((0, 4, 4))),
    ([1e9, np.nan], np.zeros((2, 4, 4))),
    ([1e9, 2e9], np.full((2, 4, 4), np.nan)),
])
def test_network_garbled(freq, s):
    with pytest.raises(MeasureError):
        network_from_sp(freq, s)


def test_mixed_mode_needs_four_ports_at_50_ohm():
    two = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=np.zeros((2, 2, 2)), z0=50)
    with pytest.raises(MeasureError):
        mixed_mode(two)
    network = network_from_sp(FREQ, lines([0.5, 0.5], [0.5, 0.5]))
    network.z0 = 75
    with pytest.raises(MeasureError):
        mixed_mode(network)


# ---------------------------------------------------------------- rollett_k and mu
def test_matched_attenuator():
    # 3 dB: delta = -a^2, so K = (1 + a^4) / (2 a^2) and mu = 1 / a^2
    a = 10 ** (-3 / 20)
    s2 = two_port(0, a, a, 0)
    assert rollett_k(s2)[0] == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-12)
    assert mu(s2)[0] == pytest.approx(1 / a ** 2, rel=1e-12)

    # 20 dB
    assert rollett_k(two_port(0, 0.1, 0.1, 0))[0] == pytest.approx(50.005, rel=1e-12)


def test_hand_cases():
    # delta = 0.25 - 0.2 = 0.05: K = 0.5025 / 0.4, mu = 0.75 / (0.475 + 0.2)
    assert rollett_k(two_port(0.5, 0.1, 2, 0.5))[0] == pytest.approx(1.25625)
    assert mu(two_port(0.5, 0.1, 2, 0.5))[0] == pytest.approx(0.75 / 0.675)

    # S12 negated: delta = 0.45, K = 0.7025 / 0.4, mu = 0.75 / (0.275 + 0.2)
    assert rollett_k(two_port(0.5, -0.1, 2, 0.5))[0] == pytest.approx(1.75625)
    assert mu(two_port(0.5, -0.1, 2, 0.5))[0] == pytest.approx(0.75 / 0.475)

    # imaginary reflections: mu needs the conjugate of S11, or it reads 0.75 / 0.925
    assert mu(two_port(0.5j, 0.1, 2, 0.5j))[0] == pytest.approx(0.75 / 0.475)


def test_potentially_unstable():
    # GaAs FET with large reflections: |delta| = 0.696, so K = 0.0758 / 0.1249
    s2 = two_port(0.894 * np.exp(-1j * np.radians(60.6)), 0.02 * np.exp(1j * np.radians(62.4)),
                  3.122 * np.exp(1j * np.radians(123.6)), 0.781 * np.exp(-1j * np.radians(27.6)))
    assert rollett_k(s2)[0] == pytest.approx(0.607, abs=0.002)
    assert mu(s2)[0] < 1


def test_frequency_rows_kept_apart():
    s2 = np.concatenate([two_port(0, 0.1, 0.1, 0), two_port(0.5, 0.1, 2, 0.5)])
    assert np.allclose(rollett_k(s2), [50.005, 1.25625])


def test_unilateral_amplifier():
    s2 = two_port(0.3, 0, 4, 0.5)
    with pytest.raises(MeasureError, match="undefined"):
        rollett_k(s2)
    # delta = S11 S22, so mu = 1 / |S22|
    assert mu(s2)[0] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        mu(two_port(0.3, 0, 4, 0))


@pytest.mark.parametrize("s2", [
    np.zeros((2, 4, 4)),
    np.zeros((2, 2)),
    np.zeros((0, 2, 2)),
    np.full((1, 2, 2), np.nan),
    [[["a", "b"], ["c", "d"]]],
])
def test_two_port_garbled(s2):
    with pytest.raises(MeasureError):
        rollett_k(s2)
    with pytest.raises(MeasureError):
        mu(s2)
