# ---------------------------------------------------------------- #
# test_layout_netcap.py  wiring capacitance summed per net         #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import netcap
from netcap import NetcapError

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- sums
def test_known_sums():
    totals = netcap.per_net((CASES / "layout_netcap.spice").read_text())
    assert totals["a"] == pytest.approx(2.75, abs=1e-9)
    assert totals["b"] == pytest.approx(2.0, abs=1e-9)
    assert totals["vss"] == pytest.approx(3.5, abs=1e-9)
    assert totals["net_1"] == pytest.approx(0.25, abs=1e-9)


def test_capacitor_to_itself_counts_once():
    assert netcap.per_net("C1 a a 1f\n") == {"a": pytest.approx(1.0)}


@pytest.mark.parametrize("text, femto", [("1f", 1.0), ("2e-15", 2.0), ("0.003p", 3.0), ("4fF", 4.0), ("5e-16", 0.5)])
def test_units(text, femto):
    assert netcap.farads(text) * 1e15 == pytest.approx(femto)


# ---------------------------------------------------------------- bad input
def test_garbled_line():
    with pytest.raises(NetcapError):
        netcap.per_net((CASES / "layout_netcap_garbled.spice").read_text())


@pytest.mark.parametrize("text", ["", "* nothing\n.ends\n", "C1 a b ten\n", "C1 a b -1f\n"])
def test_no_or_bad_capacitors(text):
    with pytest.raises(NetcapError):
        netcap.per_net(text)


# ---------------------------------------------------------------- wiring table
def test_breakdown_known_answer():
    text = (CASES / "layout_netcap.spice").read_text()
    assert netcap.breakdown(netcap.capacitors(text), "a") == pytest.approx({"vss": 2.0, "vdd": 0.0, "other": 0.75})
    assert netcap.breakdown(netcap.capacitors(text), "b") == pytest.approx({"vss": 1.5, "vdd": 0.0, "other": 0.5})


@pytest.mark.parametrize("text", ["C1 a vss 3f\nC2 vdd a 1f\n", "C2 vdd a 1f\nC1 vss a 3f\n"])
def test_breakdown_either_order(text):
    assert netcap.breakdown(netcap.capacitors(text), "a") == pytest.approx({"vss": 3.0, "vdd": 1.0, "other": 0.0})


def test_breakdown_missing_net():
    with pytest.raises(NetcapError):
        netcap.breakdown(netcap.capacitors("C1 a vss 3f\n"), "mid_n")


def test_routes_known_answer():
    text = "# net drawn longest\nmid_n 102.8 41.5\nmid_p 115.7 40.0\n"
    assert netcap.routes(text) == {"mid_n": (102.8, 41.5), "mid_p": (115.7, 40.0)}


@pytest.mark.parametrize("text", ["", "# header only\n", "mid_n 102.8\n", "mid_n long 4\n"])
def test_routes_garbled(text):
    with pytest.raises(NetcapError):
        netcap.routes(text)
