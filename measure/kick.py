# ---------------------------------------------------------------- #
# kick.py  ring-down ratio after a current kick                    #
# ---------------------------------------------------------------- #
import numpy as np

from .checks import MeasureError, finite_array, finite_number, series


def _peak(time, deviation, start, stop, label):
    # A window edge such as t_kick + 20 ns can round a few ulp past a record that
    # ends right there, so allow the edges a hair of slack.
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasureError(f"{label} window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"{label} window holds no sample")
    return np.abs(deviation[inside]).max()


def kick_decay(time, v, t_kick, early=(0.0, 2e-9), late=(18e-9, 20e-9)):
    time, v = series(time, v, "time", "v", strict=False)
    t_kick = finite_number(t_kick, "t_kick")
    if not time[0] <= t_kick <= time[-1]:
        raise MeasureError(f"kick at {t_kick:.4g} s lies outside the data")

    deviation = v - np.interp(t_kick, time, v)
    first = _peak(time, deviation, t_kick + early[0], t_kick + early[1], "early")
    if first == 0:
        raise MeasureError("no response in the early window")
    return float(_peak(time, deviation, t_kick + late[0], t_kick + late[1], "late") / first)


def worst(values):
    array = finite_array(values, "values")
    if array.ndim != 1:
        raise MeasureError("values must be a 1-D list")
    index = int(np.argmax(array))
    return float(array[index]), index
