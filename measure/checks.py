# ---------------------------------------------------------------- #
# checks.py  input checks shared by the measurement scripts        #
# ---------------------------------------------------------------- #
import numpy as np


class MeasureError(ValueError):
    pass


def finite_array(values, name, complex_ok=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{name} is not a {'' if complex_ok else 'real '}number array")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if not np.isfinite(array).all():
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def finite_number(value, name):
    number = finite_array(value, name)
    if number.ndim != 0:
        raise MeasureError(f"{name} is not a single number")
    return float(number)


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {number}")
    return number


def series(x, y, x_name, y_name, complex_ok=False, strict=True):
    x = finite_array(x, x_name)
    y = finite_array(y, y_name, complex_ok)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{x_name} and {y_name} are not 1-D arrays of one length")
    if x.size < 2:
        raise MeasureError(f"{x_name} holds fewer than two points")
    steps = np.diff(x)
    if (steps < 0).any() or (strict and (steps == 0).any()) or x[-1] == x[0]:
        raise MeasureError(f"{x_name} is not increasing")
    return x, y
