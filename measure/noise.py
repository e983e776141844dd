# ---------------------------------------------------------------- #
# noise.py  noise figure from output noise and gain                #
# ---------------------------------------------------------------- #
import numpy as np

from .checks import MeasureError, finite_array, positive_number

BOLTZMANN = 1.380649e-23


def noise_figure_db(onoise_v2, gain, source_ohms=100.0, temp_k=290.0):
    noise = finite_array(onoise_v2, "onoise_v2")
    magnitude = np.abs(finite_array(gain, "gain", complex_ok=True))
    if magnitude.shape not in (noise.shape, ()):
        raise MeasureError(f"gain has shape {magnitude.shape}, onoise_v2 {noise.shape}")
    if (noise <= 0).any():
        raise MeasureError("output noise must be positive")
    if (magnitude == 0).any():
        raise MeasureError("gain is zero")

    source = 4 * BOLTZMANN * positive_number(temp_k, "temp_k") * positive_number(source_ohms, "source_ohms")
    return 10 * np.log10(noise / (magnitude ** 2 * source))


def noise_figure_db_from_spectrum(onoise_v_per_rthz, gain, source_ohms=100.0, temp_k=290.0):
    spectrum = finite_array(onoise_v_per_rthz, "onoise_v_per_rthz")
    if (spectrum < 0).any():
        raise MeasureError("a noise spectrum in V/sqrt(Hz) cannot be negative")
    return noise_figure_db(spectrum ** 2, gain, source_ohms, temp_k)
