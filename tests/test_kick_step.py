# ---------------------------------------------------------------- #
# test_kick_step.py  the stability bench's kick method and step    #
# ---------------------------------------------------------------- #
# Ideal tanks kicked in ngspice as the stability bench kicks the macro: the same pulse, method
# trap and step, 20 ns after the kick. A lossless ring must keep its ratio near 1 and a growing
# one must grow, so the step cannot damp a ring into a pass; a Q = 20 tank must fall below the
# limit of 0.1.

import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rfdeck
import stability
from measure import kick, ngspice

INDUCTANCE = 1e-9
LIMIT = 0.1


def kicked_tank(folder, ring_hz, q=None):
    """kick_decay of a parallel LC at ring_hz; q None is lossless, a negative q grows."""
    capacitance = 1 / ((2 * math.pi * ring_hz) ** 2 * INDUCTANCE)
    loss = "" if q is None else f"rtank top 0 {q * math.sqrt(INDUCTANCE / capacitance):.6g}\n"
    deck = (f"* kicked tank\n"
            f"ikick 0 top pulse(0 50u {stability.KICK_AT:g} 1p 1p 100p 1)\n"
            f"ltank top 0 {INDUCTANCE:g}\n"
            f"ctank top 0 {capacitance:.6g}\n"
            f"{loss}"
            ".options method=trap\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {stability.KICK_STEP:g} {stability.KICK_AT + 20e-9:g} 0 {stability.KICK_STEP:g}\n"
            "wrdata tank.txt v(top)\n.endc\n.end\n")
    rfdeck.run(folder, "tank", deck)
    time, vectors = ngspice.read_wrdata(folder / "tank.txt", ["v(top)"])
    return kick.kick_decay(time, vectors["v(top)"], stability.KICK_AT)


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not installed"


def test_step_is_what_the_bench_uses(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    deck = stability.kick_deck(header, "netlist.spice", "loads", [8])
    assert f"tran {stability.KICK_STEP:g} " in deck
    assert ".options method=trap" in deck
    assert 0 < stability.KICK_STEP <= 8e-12


# 18 GHz has seven steps a period. Rings at 10 and 20 GHz are left out: the 100 ps pulse has
# no energy there, so even at 2 ps a lossless 20 GHz tank reads 0.06; Rollett K to 20 GHz
# covers those.
@pytest.mark.parametrize("ring_hz", [5e9, 15e9, 18e9])
def test_lossless_tank_keeps_ringing(tmp_path, ring_hz):
    assert kicked_tank(tmp_path, ring_hz) == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("ring_hz", [5e9, 18e9])
def test_growing_tank_grows(tmp_path, ring_hz):
    assert kicked_tank(tmp_path, ring_hz, q=-400) > 1.2


def test_lossy_tank_passes(tmp_path):
    # A Q of 20 at 5 GHz falls by exp(-pi f t / Q), about 1e-6 over 18 ns.
    assert kicked_tank(tmp_path, 5e9, q=20) < LIMIT


def test_tank_near_the_limit(tmp_path):
    # A Q of 400 at 2 GHz keeps exp(-pi * 2e9 * 18e-9 / 400) = 0.754 of the early peak, far
    # from both the limit and 1, so a factor of 2 either way in the decay shows.
    assert kicked_tank(tmp_path, 2e9, q=400) == pytest.approx(math.exp(-math.pi * 2e9 * 18e-9 / 400), rel=0.05)
