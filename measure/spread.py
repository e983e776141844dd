# ---------------------------------------------------------------- #
# spread.py  distribution of a figure over samples                 #
# ---------------------------------------------------------------- #
from collections import namedtuple

import numpy as np

from .checks import MeasureError, finite_array
from .kick import worst

Spread = namedtuple("Spread", "median p90 max index")


def spread(values):
    """Median, 90th percentile (linear between ranks), and the largest value with its index."""
    array = finite_array(values, "values")
    if array.ndim != 1:
        raise MeasureError("values must be a 1-D list")
    largest, index = worst(array)
    return Spread(float(np.median(array)), float(np.percentile(array, 90)), largest, index)
