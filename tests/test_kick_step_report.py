# ---------------------------------------------------------------- #
# test_kick_step_report.py  the page of the kick-step runs         #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import kick_step_report
from measure.checks import MeasureError


def log(change, step=8, scale=1.0):
    lines = []
    for outputs in ("loads", "mixer"):
        for code in (0, 15):
            lines += [f"ratio_{outputs}_{code}_fine = {0.002 * scale:.6f}", f"ratio_{outputs}_{code}_bench = {0.00201 * scale:.6f}"]
    lines += [f"bench_step_ps = {step}", f"max_change_pct = {change}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(kick_step_report, "RUNS", tmp_path)

    def write(corner, text):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(text)
    return write


def page(corners):
    return kick_step_report.report(corners, {corner: kick_step_report.figures(corner) for corner in corners})


def test_known_answer(runs):
    runs("typ", log(0.5))
    text = page(["typ"])
    assert "at the bench's\nstep of 8 ps" in text
    assert "The largest is 0.500 % at typ." in text
    assert "typ        loads         0.002000       0.002010" in text


def test_worst_corner_in_both_orders(runs):
    runs("typ", log(0.2))
    runs("slow_hot", log(0.4))
    assert "The largest is 0.400 % at slow_hot." in page(["typ", "slow_hot"])
    assert "The largest is 0.400 % at slow_hot." in page(["slow_hot", "typ"])


def test_missing_run_fails(runs):
    with pytest.raises(MeasureError, match="missing"):
        page(["typ"])


def test_garbled_log_fails(runs):
    runs("typ", log(0.5).replace("max_change_pct = 0.5", "max_change_pct = n/a"))
    with pytest.raises(MeasureError):
        page(["typ"])


def test_mixed_steps_fail(runs):
    runs("typ", log(0.5, step=8))
    runs("slow_hot", log(0.5, step=4))
    with pytest.raises(MeasureError, match="different steps"):
        page(["typ", "slow_hot"])
