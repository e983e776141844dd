# ---------------------------------------------------------------- #
# test_wake_post.py  known answers for the wake bench's figures   #
# ---------------------------------------------------------------- #

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("wake_post", ROOT / "benches" / "wake_post.py")
wake_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_post)

VDD = 1.2
PERIOD = 31.25e-9
TONE = 4e9
SOURCE_PEAK = 3e-3
GAIN = 10.0
ENABLE = 20.25e-9
BIAS = 62.5e-9
TONE_START = 100e-9
TONE_TAU = 10e-9
IDLE_CURRENT = 5e-3
ACTIVE_CURRENT = 20e-3


def step(time, at, rise=0.1e-9):
    return VDD * np.clip((time - at) / rise + 0.5, 0, 1)


def bench_waves(core_periods=4, ready_periods=6):
    time = np.arange(0, 850e-9 + 1e-15, 10e-12)
    core = BIAS + core_periods * PERIOD
    ready = core + ready_periods * PERIOD
    tone = SOURCE_PEAK * np.sin(2 * np.pi * TONE * time)
    settling = np.where(time > TONE_START, 1 - np.exp(-(time - TONE_START) / TONE_TAU), 0)
    output = GAIN * tone * settling
    waves = {
        "v(tone_p)": tone,
        "v(tone_n)": -tone,
        "v(outp)": 0.3 + output / 2,
        "v(outn)": 0.3 - output / 2,
        "v(en)": step(time, ENABLE, 0.5e-9),
        "v(xdut.bias_en)": step(time, BIAS),
        "v(xdut.core_en)": step(time, core),
        "v(ready)": step(time, ready),
        "i(vsupply)": np.where(time < ready, -IDLE_CURRENT, -ACTIVE_CURRENT),
    }
    return time, waves


def write_wrdata(path, time, waves):
    names = ["time"] + wake_post.COLUMNS
    data = np.column_stack([time] + [waves[name] for name in wake_post.COLUMNS])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .8e", header=header, comments="")


def test_known_answer():
    time, waves = bench_waves()
    result = wake_post.figures(time, waves, VDD)
    ready = BIAS + 10 * PERIOD
    settle = TONE_START - TONE_TAU * np.log(1 - 10 ** (-1 / 20))
    assert result["ready_ns"] == pytest.approx((ready - ENABLE) * 1e9, abs=0.05)
    assert result["power_mw"] == pytest.approx(VDD * ACTIVE_CURRENT * 1e3, rel=0.01)
    assert result["tone_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.2)
    assert result["wake_ns"] == pytest.approx((settle - ENABLE) * 1e9, abs=2)


@pytest.mark.parametrize("core_periods, ready_periods", [(2, 3), (6, 4), (4, 5), (5, 6)])
def test_wrong_spacing_fails(core_periods, ready_periods):
    time, waves = bench_waves(core_periods, ready_periods)
    with pytest.raises(wake_post.BenchError, match="spacing"):
        wake_post.figures(time, waves, VDD)


def test_no_ready_fails():
    time, waves = bench_waves()
    waves["v(ready)"] = np.zeros_like(time)
    with pytest.raises(wake_post.BenchError):
        wake_post.figures(time, waves, VDD)


def test_no_core_en_fails(tmp_path, monkeypatch):
    time, waves = bench_waves()
    waves["v(xdut.core_en)"] = np.zeros_like(time)
    write_wrdata(tmp_path / wake_post.DATA_FILE, time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake_post.main() == 1


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    time, waves = bench_waves()
    write_wrdata(tmp_path / wake_post.DATA_FILE, time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"wake_ns", "tone_gain_db", "power_mw", "ready_ns"}
    assert float(printed["power_mw"]) == pytest.approx(24, rel=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake_post.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / wake_post.DATA_FILE).write_text((ROOT / "tests/cases/wake_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert wake_post.main() == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert wake_post.main() == 1
