# ---------------------------------------------------------------- #
# test_measure_mismatch.py  mismatch headers and sample spread     #
# ---------------------------------------------------------------- #

import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError
from measure.mismatch import mismatch_header
from measure.spread import spread

LIBRARY = ROOT / "tests" / "cases" / "mismatch_corner.lib"


def header(mos="mos_tt", res="res_typ", options=".option seed=1 reltol=1e-4", library=LIBRARY):
    return "\n".join([
        "* typ",
        f".lib {library} {mos}",
        f".lib {library} {res}",
        f".lib {library} dio_tt",
        options,
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n"


# ---------------------------------------------------------------- mismatch_header
def test_twins_and_seed():
    lines = mismatch_header(header(), 1003).splitlines()
    assert lines == [
        "* typ",
        f".lib {LIBRARY} mos_tt_mismatch",
        f".lib {LIBRARY} res_typ_mismatch",
        f".lib {LIBRARY} dio_tt",
        ".option seed=1003 reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]


def test_seeds_differ_only_in_seed():
    first = mismatch_header(header(), 1001).splitlines()
    second = mismatch_header(header(), 1002).splitlines()
    changed = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    assert changed == [4]


def test_kit_typical_sections():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (f".lib {kit}/cornerMOSlv.lib mos_tt\n.lib {kit}/cornerMOShv.lib mos_tt\n"
            f".lib {kit}/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-4\n")
    lines = mismatch_header(text, 1001).splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert lines[1].endswith("cornerMOShv.lib mos_tt_mismatch")
    assert lines[2].endswith("cornerDIO.lib dio_tt")


@pytest.mark.parametrize("text, match", [
    (header(options=".option reltol=1e-4"), "0 seed"),
    (header(options=".option seed=1 reltol=1e-4\n.options seed=2"), "2 seed"),
    (header(mos="mos_ss"), "no section mos_ss"),
    (header(mos="mos_tt_mismatch"), "no MOS section"),
    (header(library=LIBRARY.with_name("missing.lib")), "no model library"),
    ("* typ\n.option seed=1\n", "no MOS section"),
])
def test_garbled_header(text, match):
    with pytest.raises(MeasureError, match=match):
        mismatch_header(text, 1001)


@pytest.mark.parametrize("seed", [0, -3, True, "5", 2.5, None])
def test_bad_seed(seed):
    with pytest.raises(MeasureError):
        mismatch_header(header(), seed)


# ---------------------------------------------------------------- spread
def test_spread_known_answer():
    values = [0.04, 0.10, 0.02, 0.07, 0.01, 0.09, 0.03, 0.06, 0.08, 0.05]
    result = spread(values)
    assert result.median == pytest.approx(0.055, abs=1e-12)
    assert result.p90 == pytest.approx(0.091, abs=1e-12)
    assert result.max == pytest.approx(0.10, abs=1e-12)
    assert result.index == 1


@pytest.mark.parametrize("values, index", [([0.3, 0.05, 0.2], 0), ([0.2, 0.05, 0.3], 2)])
def test_spread_both_orders(values, index):
    result = spread(values)
    assert result.max == 0.3
    assert result.index == index
    assert result.median == 0.2


def test_single_sample():
    assert tuple(spread([0.004])) == (0.004, 0.004, 0.004, 0)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]], ["0.1"], None])
def test_garbled_spread(values):
    with pytest.raises(MeasureError):
        spread(values)
