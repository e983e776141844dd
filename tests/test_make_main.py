# ---------------------------------------------------------------- #
# test_make_main.py  what make main builds before it simulates     #
# ---------------------------------------------------------------- #

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def planned(target):
    assert shutil.which("make"), "make is not installed"
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_main_draws_the_layouts_before_it_simulates():
    lines = planned("main")
    simulate = next(index for index, line in enumerate(lines) if " sim signoff/gonpeak.toml " in line)
    for step in ("iverilog", "layout/lna_core.py", "layout/output_buffer.py"):
        assert any(step in line for line in lines[:simulate]), step
    assert "sparams wake --corner typ --samples 0" in lines[simulate]
    assert lines[simulate].endswith("--out build/main")
