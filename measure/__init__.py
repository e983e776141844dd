# ---------------------------------------------------------------- #
# __init__.py  measurement functions for the RF benches            #
# ---------------------------------------------------------------- #
from .band import band_max_db, band_min_db, db, edge_difference_db, ripple_db
from .checks import MeasureError
from .kick import kick_decay, worst
from .mismatch import mismatch_header
from .mixedmode import mixed_mode, mu, network_from_sp, rollett_k
from .ngspice import read_values, read_wrdata, values
from .noise import noise_figure_db, noise_figure_db_from_spectrum
from .spread import Spread, spread
from .trim import code_bits, pick_code
from .wake import envelope, sequencer_periods, tone_gain_db, wake_time

__all__ = [
    "MeasureError", "Spread",
    "band_max_db", "band_min_db", "code_bits", "db", "edge_difference_db",
    "envelope", "kick_decay", "mismatch_header", "mixed_mode", "mu", "network_from_sp",
    "noise_figure_db", "noise_figure_db_from_spectrum", "pick_code",
    "read_values", "read_wrdata", "ripple_db", "rollett_k", "spread",
    "sequencer_periods", "tone_gain_db", "values", "wake_time", "worst",
]
