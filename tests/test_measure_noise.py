# ---------------------------------------------------------------- #
# test_measure_noise.py  noise figure of resistive pads            #
# ---------------------------------------------------------------- #

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.ngspice import read_wrdata
from measure.noise import BOLTZMANN, noise_figure_db, noise_figure_db_from_spectrum

T_SOURCE = 290.0
T_HOT    = 358.15
R_SOURCE = 100.0


def pad(loss_db, temp_k):
    """Open-circuit gain and output noise of a differential matched T pad.

    The source is 50 ohm a side at 290 K; the pad resistors sit at temp_k.
    """
    k = 10 ** (loss_db / 20)
    series_ohms = 50 * (k - 1) / (k + 1)
    shunt_ohms = 100 * k / (k ** 2 - 1)

    gain = shunt_ohms / (50 + series_ohms + shunt_ohms)
    output_ohms = 2 * (series_ohms + shunt_ohms * (50 + series_ohms) / (50 + series_ohms + shunt_ohms))
    from_source = 4 * BOLTZMANN * T_SOURCE * R_SOURCE * gain ** 2
    from_pad = 4 * BOLTZMANN * temp_k * (output_ohms - R_SOURCE * gain ** 2)
    return from_source + from_pad, gain


# ---------------------------------------------------------------- known answers
def test_pad_at_290_k_is_its_loss():
    onoise, gain = pad(3.0, T_SOURCE)
    assert noise_figure_db(onoise, gain) == pytest.approx(3.0, abs=1e-9)

    # whole pad at 290 K: 4 k T of the 100 ohm seen at the output, half the power through
    assert noise_figure_db(4 * BOLTZMANN * T_SOURCE * R_SOURCE, np.sqrt(0.5)) == pytest.approx(3.0103, abs=1e-4)


def test_hot_pad():
    loss = 10 ** 0.3
    onoise, gain = pad(3.0, T_HOT)
    expected = 10 * np.log10(1 + (loss - 1) * T_HOT / T_SOURCE)
    assert expected == pytest.approx(3.4814, abs=1e-4)
    assert noise_figure_db(onoise, gain) == pytest.approx(expected, abs=1e-9)


def test_per_frequency_arrays():
    onoise, gain = pad(6.0, T_HOT)
    phase = np.exp(-1j * np.array([0.1, 1.0, 2.0]))
    figures = noise_figure_db(np.full(3, onoise), gain * phase)
    assert figures.shape == (3,)
    assert np.allclose(figures, 10 * np.log10(1 + (10 ** 0.6 - 1) * T_HOT / T_SOURCE))


def test_source_and_temperature_arguments():
    onoise, gain = pad(3.0, T_SOURCE)
    assert noise_figure_db(onoise, gain, source_ohms=50) == pytest.approx(3.0 + 10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(onoise, gain, temp_k=2 * T_SOURCE) == pytest.approx(3.0 - 10 * np.log10(2), abs=1e-9)


def test_spectrum_in_volts():
    onoise, gain = pad(3.0, T_HOT)
    assert noise_figure_db_from_spectrum(np.sqrt(onoise), gain) == pytest.approx(noise_figure_db(onoise, gain))


def test_pad_from_ngspice(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "measure_pad_noise.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "measure_pad_noise.cir"], cwd=tmp_path,
                   capture_output=True, check=True, timeout=60)
    _, gain = read_wrdata(tmp_path / "measure_pad_gain.txt", ["v(outp,outn)"])
    _, spectrum = read_wrdata(tmp_path / "measure_pad_noise.txt", ["onoise_spectrum"])

    figures = noise_figure_db_from_spectrum(spectrum["onoise_spectrum"], gain["v(outp,outn)"])
    assert np.allclose(figures, 10 * np.log10(1 + (10 ** 0.3 - 1) * T_HOT / T_SOURCE), atol=1e-3)


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("onoise, gain", [
    (0.0, 0.7),
    (-1e-18, 0.7),
    (1e-18, 0.0),
    (np.nan, 0.7),
    (1e-18, np.inf),
    ([], []),
    ("1e-18", 0.7),
    (np.full(3, 1e-18), np.full(2, 0.7)),
    (np.full(3, 1e-18), np.full((3, 1), 0.7)),
])
def test_garbled_noise(onoise, gain):
    with pytest.raises(MeasureError):
        noise_figure_db(onoise, gain)


@pytest.mark.parametrize("source_ohms, temp_k", [(0, 290), (-100, 290), (100, 0), (100, -290), (100, np.nan)])
def test_garbled_conditions(source_ohms, temp_k):
    with pytest.raises(MeasureError):
        noise_figure_db(1e-18, 0.7, source_ohms, temp_k)


def test_negative_spectrum():
    with pytest.raises(MeasureError):
        noise_figure_db_from_spectrum(-1e-9, 0.7)
