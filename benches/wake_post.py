#!/usr/bin/env python3
# ---------------------------------------------------------------- #
# wake_post.py  wake-up figures from the wake bench               #
# ---------------------------------------------------------------- #

import os
import sys

import numpy as np

from measure import ngspice, wake

DATA_FILE = "wake.txt"
CLOCK_PERIOD = 31.25e-9
TONE_HZ = 4e9
CORE_PERIODS = 4
READY_PERIODS = 6
PERIOD_TOLERANCE = 0.1

COLUMNS = [
    "v(tone_p)", "v(tone_n)", "v(outp)", "v(outn)", "v(en)",
    "v(xdut.bias_en)", "v(xdut.core_en)", "v(ready)", "i(vsupply)",
]


class BenchError(Exception):
    pass


def rising_time(time, wave, level):
    above = wave >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        raise BenchError(f"no rising edge through {level:.3f} V")
    i = edges[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def figures(time, waves, vdd):
    half = vdd / 2

    # edges
    t_enable = rising_time(time, waves["v(en)"], half)
    t_ready = rising_time(time, waves["v(ready)"], half)
    if time[-1] - t_ready < 20 / TONE_HZ:
        raise BenchError("ready rose too late to measure the tone")

    # sequencer spacing
    # The bridges must not pass X, or the RTL sees two posedges per clock
    # edge and the spacing halves, so a wrong count fails the run.
    core_periods, ready_periods = wake.sequencer_periods(
        time, waves["v(xdut.bias_en)"], waves["v(xdut.core_en)"], waves["v(ready)"],
        vdd, CLOCK_PERIOD)
    if not (abs(core_periods - CORE_PERIODS) <= PERIOD_TOLERANCE
            and abs(ready_periods - READY_PERIODS) <= PERIOD_TOLERANCE):
        raise BenchError(
            f"sequencer spacing {core_periods:.3f} and {ready_periods:.3f} periods, "
            f"expected {CORE_PERIODS} and {READY_PERIODS}")

    # tone
    # Gain is taken against half the source's open-circuit voltage, the voltage a matched
    # input would see, so it reads as Sdd21 does and a poor match costs gain.
    output = waves["v(outp)"] - waves["v(outn)"]
    source = (waves["v(tone_p)"] - waves["v(tone_n)"]) / 2
    wake_s = wake.wake_time(time, output, t_enable, TONE_HZ, tolerance_db=1.0)
    gain_db = wake.tone_gain_db(time, output, source, TONE_HZ, t_ready, time[-1])

    # supply power after ready
    after = time >= t_ready
    power = -vdd * waves["i(vsupply)"][after]
    mean_power = np.trapezoid(power, time[after]) / (time[after][-1] - time[after][0])

    result = {
        "wake_ns": wake_s * 1e9,
        "tone_gain_db": gain_db,
        "power_mw": mean_power * 1e3,
        "ready_ns": (t_ready - t_enable) * 1e9,
    }
    for name, value in result.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return result


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"wake_post: no run folder or supply in the environment ({error})", file=sys.stderr)
        return 1

    try:
        time, waves = ngspice.read_wrdata(os.path.join(run_dir, DATA_FILE), COLUMNS)
        result = figures(np.asarray(time, dtype=float),
                         {name: np.asarray(waves[name], dtype=float) for name in COLUMNS}, vdd)
    except Exception as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
