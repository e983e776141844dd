# ---------------------------------------------------------------- #
# mixedmode.py  mixed-mode S-parameters and stability factors      #
# ---------------------------------------------------------------- #
import numpy as np
import skrf

from .checks import MeasureError, finite_array

Z0 = 50.0

# rows d1 d2 c1 c2, columns inp inn outp outn
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


def network_from_sp(freq, s):
    freq = finite_array(freq, "freq")
    s = finite_array(s, "s", complex_ok=True)
    if freq.ndim != 1 or s.shape != (freq.size, 4, 4):
        raise MeasureError(f"s has shape {s.shape}, not ({freq.size}, 4, 4)")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasureError("freq is not positive and increasing")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


def mixed_mode(network):
    if network.nports != 4 or not np.allclose(network.z0, Z0):
        raise MeasureError("mixed_mode needs a 4-port referred to 50 ohm")
    s = finite_array(network.s, "S-parameters", complex_ok=True)
    # MODES is orthogonal, so its inverse is its transpose
    modes = MODES @ s @ MODES.T
    return {"dd": modes[:, :2, :2], "dc": modes[:, :2, 2:],
            "cd": modes[:, 2:, :2], "cc": modes[:, 2:, 2:]}


def _two_port(s2):
    s2 = finite_array(s2, "two-port S", complex_ok=True)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise MeasureError(f"two-port S has shape {s2.shape}, not (N, 2, 2)")
    return s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]


def rollett_k(s2):
    s11, s12, s21, s22 = _two_port(s2)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if (loop == 0).any():
        raise MeasureError("S12 S21 is zero, so K is undefined")
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)


def mu(s2):
    s11, s12, s21, s22 = _two_port(s2)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if (denominator == 0).any():
        raise MeasureError("mu is undefined where S22 and S12 S21 are both zero")
    return (1 - abs(s11) ** 2) / denominator
