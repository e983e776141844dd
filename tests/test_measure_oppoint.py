# ---------------------------------------------------------------- #
# test_measure_oppoint.py  netlist reading and tank arithmetic     #
# ---------------------------------------------------------------- #

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import oppoint
from measure.checks import MeasureError
from measure.ngspice import values

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "oppoint_cells.sp").read_text()
SIGMAS = oppoint.kit_mismatch((CASES / "oppoint_mismatch.lib").read_text())
NOISE = (CASES / "oppoint_noise.log").read_text()


# ---------------------------------------------------------------- netlists
def test_subcircuits():
    found = oppoint.subcircuits(CELLS)
    assert list(found) == ["tank", "pair"]
    tank = found["tank"]
    assert tank.ports == ("p", "n", "vtune", "vdd", "vss")
    assert list(tank.instances) == ["xcouple_p", "xcouple_n", "xtune_p", "xtune_n", "xbias"]
    assert tank.instances["xcouple_n"].params == {"w": "{wcouple}", "l": "{wcouple}"}
    assert tank.instances["xtune_p"].nodes == ("x_p", "vtune", "vdd", "vdd")
    assert tank.instances["xtune_p"].model == "sg13_lv_pmos"
    assert tank.instances["xtune_p"].params["w"] == "{wtune * 2}"
    assert tank.instances["xtune_n"].params["ng"] == "2"
    assert found["pair"].instances["xload"].params == {"wcouple": "40u", "wtune": "8u"}


def test_resolve():
    found = oppoint.subcircuits(CELLS)
    assert oppoint.resolve(found, "pair", "xload.xtune_n").model == "sg13_lv_pmos"
    assert oppoint.resolve(found, "pair", "xload").model == "tank"
    with pytest.raises(MeasureError, match="no instance xcs_p"):
        oppoint.resolve(found, "pair", "xload.xcs_p")
    with pytest.raises(MeasureError, match="not a subcircuit"):
        oppoint.resolve(found, "pair", "xload.xtune_p.inner")
    with pytest.raises(MeasureError, match="no subcircuit"):
        oppoint.resolve(found, "top", "xload")


def test_without_instances_drops_continuations():
    text = oppoint.without_instances(CELLS, "tank", ["xcouple_p", "xcouple_n"])
    tank = oppoint.subcircuit(text, "tank")
    assert list(tank.instances) == ["xtune_p", "xtune_n", "xbias"]
    assert "$ continued" not in text
    assert oppoint.subcircuit(text, "pair").instances["xload"].params["wtune"] == "8u"
    with pytest.raises(MeasureError, match="no instance xcouple_q"):
        oppoint.without_instances(CELLS, "tank", ["xcouple_p", "xcouple_q"])
    with pytest.raises(MeasureError):
        oppoint.without_instances(CELLS, "tank", [])


def test_couplings():
    tank = oppoint.subcircuit(CELLS, "tank")
    found = oppoint.couplings(tank)
    assert found["p"].name == "xcouple_p"
    assert found["n"].name == "xcouple_n"
    resistor = CELLS.replace("xbias       vtune gate vss", "xbias       p gate vss")
    with pytest.raises(MeasureError, match="touch ports"):
        oppoint.couplings(oppoint.subcircuit(resistor, "tank"))
    swapped = CELLS.replace("xcouple_p   p port_p cap_cmim", "xcouple_p   p port_p rppd")
    with pytest.raises(MeasureError, match="not cap_cmim"):
        oppoint.couplings(oppoint.subcircuit(swapped, "tank"))


@pytest.mark.parametrize("broken, message", [
    (CELLS.replace(".ends tank", ""), "no .ends"),
    (CELLS.replace("w={wtune * 2} l=0.2u ng=2  ;", "w={wtune * 2 l=0.2u ng=2  ;"), "unbalanced"),
    (CELLS.replace("xtune_n     x_n", "xtune_p     x_n"), "appears twice"),
    (CELLS.replace("xbias       vtune gate vss rppd w=0.5u l=30u", "xbias       vtune gate w=0.5u vss rppd"), "positional"),
    ("+ w=1u\n", "continues nothing"),
    (".ends\n", ".ends without"),
])
def test_garbled_netlists(broken, message):
    with pytest.raises(MeasureError, match=message):
        oppoint.subcircuits(broken)


# ---------------------------------------------------------------- arithmetic
def test_margin():
    assert oppoint.margin_mv(0.5, 0.2) == pytest.approx(300)
    assert oppoint.margin_mv(0.2, 0.5) == pytest.approx(-300)
    with pytest.raises(MeasureError, match="negative"):
        oppoint.margin_mv(0.5, -0.1)
    with pytest.raises(MeasureError):
        oppoint.margin_mv(float("nan"), 0.1)


def test_deviation_and_ratio():
    assert oppoint.deviation_pct(105, 100) == pytest.approx(5)
    assert oppoint.deviation_pct(95, 100) == pytest.approx(-5)
    with pytest.raises(MeasureError, match="zero"):
        oppoint.deviation_pct(1, 0)
    assert oppoint.cancellation_ratio(2e-3, 1e-3, 1e-3) == pytest.approx(1.0)
    assert oppoint.cancellation_ratio(1e-3, 3e-3, 1e-3) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        oppoint.cancellation_ratio(1e-3, -1e-3, 1e-3)
    with pytest.raises(MeasureError):
        oppoint.cancellation_ratio(1e-3, 1e-3, "x")


def test_inductor_per_side():
    freq, inductance = 4e9, 5e-9
    omega = 2 * math.pi * freq
    # 0.5 V on plus and -0.5 V on minus across 2 L in series
    current = 1 / (2j * omega * inductance)
    side = oppoint.side_impedance(0.5, -0.5, current)
    assert oppoint.inductance_h(side, freq) == pytest.approx(inductance)
    assert oppoint.inductance_h(oppoint.side_impedance(0.5, -0.5, -current), freq) == pytest.approx(-inductance)
    assert oppoint.phase_deg(side) == pytest.approx(90)
    assert oppoint.phase_deg(1 / (1j * omega * 1e-12)) == pytest.approx(-90)
    assert oppoint.phase_deg(10 + 10j) == pytest.approx(45)
    with pytest.raises(MeasureError, match="no drive"):
        oppoint.side_impedance(0.5, -0.5, 0)
    with pytest.raises(MeasureError):
        oppoint.inductance_h(float("inf"), freq)


def test_shunt_capacitance():
    freq, capacitance = 4e9, 0.4e-12
    admittance = 2j * math.pi * freq * capacitance
    assert oppoint.shunt_capacitance_f(admittance * 0.3, admittance * -0.3, 0.3, -0.3, freq) == pytest.approx(capacitance)
    # a single-ended drive reads the same per side
    assert oppoint.shunt_capacitance_f(admittance * 0.3, 0, 0.3, 0, freq) == pytest.approx(capacitance)
    with pytest.raises(MeasureError, match="no differential"):
        oppoint.shunt_capacitance_f(1j, -1j, 0.2, 0.2, freq)


def test_worst_both_orders():
    assert oppoint.worst({"p": 0.3, "n": 0.5}) == ("n", 0.5)
    assert oppoint.worst({"p": 0.5, "n": 0.3}) == ("p", 0.5)
    assert oppoint.worst({"p": 0.3, "n": 0.5}, larger_is_worse=False) == ("p", 0.3)
    assert oppoint.worst({"p": 0.5, "n": 0.3}, larger_is_worse=False) == ("n", 0.3)
    with pytest.raises(MeasureError):
        oppoint.worst({})
    with pytest.raises(MeasureError):
        oppoint.worst({"p": float("nan"), "n": 0.3})


def test_ideal_tank_from_ngspice(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "oppoint_ideal_tank.cir")], cwd=tmp_path,
                          capture_output=True, text=True, check=True, timeout=60)
    found = values(done.stdout, [f"z_{index}" for index in range(10)])
    node_p, node_n, port_p, port_n, current = [complex(found[f"z_{2 * index}"], found[f"z_{2 * index + 1}"]) for index in range(5)]
    port = oppoint.side_impedance(port_p, port_n, current)
    assert oppoint.inductance_h(port, 4e9) == pytest.approx(5e-9, rel=1e-4)
    assert port.real == pytest.approx(10, rel=1e-4)
    # 5 nH against 1 pF at 4 GHz: 125.7 ohm less 39.8 ohm
    node = oppoint.side_impedance(node_p, node_n, current)
    assert node.imag == pytest.approx(2 * math.pi * 4e9 * 5e-9 - 1 / (2 * math.pi * 4e9 * 1e-12), rel=1e-4)
    assert oppoint.phase_deg(node) > 0


# ---------------------------------------------------------------- mismatch
def test_kit_mismatch():
    assert SIGMAS[("pmos", "delvto")] == 0.0022
    assert SIGMAS[("nmos", "factuo")] == 0.005
    assert SIGMAS[("nmos", "dl")] == 2e-9
    assert len(SIGMAS) == 8


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""), "lacks pmos dl"),
    (lambda text: text.replace("0.0039", "abc"), "not a number"),
    (lambda text: text.replace("0.0039", "-0.0039"), "positive"),
    (lambda text: "", "lacks"),
])
def test_garbled_mismatch(edit, message):
    with pytest.raises(MeasureError, match=message):
        oppoint.kit_mismatch(edit((CASES / "oppoint_mismatch.lib").read_text()))


def test_three_sigma():
    stronger = oppoint.three_sigma(SIGMAS, "pmos", 20e-6, 0.2e-6, 1, stronger=True)
    assert stronger["delvto"] == pytest.approx(-3.3e-3)
    assert stronger["factuo"] == pytest.approx(1.00495)
    assert stronger["w"] == pytest.approx(20.012e-6)
    assert stronger["l"] == pytest.approx(0.194e-6)
    weaker = oppoint.three_sigma(SIGMAS, "pmos", 20e-6, 0.2e-6, 1, stronger=False)
    assert weaker["delvto"] == pytest.approx(3.3e-3)
    assert weaker["factuo"] == pytest.approx(0.99505)
    assert weaker["l"] == pytest.approx(0.206e-6)
    # four times the area halves the area-scaled terms only
    quad = oppoint.three_sigma(SIGMAS, "nmos", 20e-6, 0.2e-6, 4, stronger=True)
    assert quad["delvto"] == pytest.approx(-3 * 0.0039 / 4)
    assert quad["l"] == pytest.approx(0.194e-6)
    with pytest.raises(MeasureError):
        oppoint.three_sigma(SIGMAS, "npn", 20e-6, 0.2e-6, 1, stronger=True)
    with pytest.raises(MeasureError):
        oppoint.three_sigma(SIGMAS, "pmos", 0, 0.2e-6, 1, stronger=True)


# ---------------------------------------------------------------- noise
def test_noise_split():
    contributions = oppoint.noise_contributions(NOISE)
    assert contributions["onoise_spectrum"] == 5e-9
    assert contributions["onoise_n.xdut.xcore.xpeak1.xcg_p.nsg13_lv_nmos_flicker"] == pytest.approx(1e-12)
    devices = oppoint.device_totals(contributions)
    assert sorted(devices) == sorted([
        "onoise_n.xdut.xcore.xpeak1.xcg_p.nsg13_lv_nmos", "onoise_n.xdut.xcore.xpeak10.xcg_p.nsg13_lv_nmos",
        "onoise_n.xdut.xcore.xstage1.xfb_p.nr1", "onoise_r.xdut.xcore.xpeak1.xcouple_p.r1",
        "onoise_rsource_p", "onoise_rsource_n"])
    # 3 and 1 nV of 5 nV, and xpeak10 is not under xpeak1
    assert oppoint.noise_fraction(devices, 5e-9, "xdut.xcore.xpeak1") == pytest.approx(0.4)
    assert oppoint.noise_fraction(devices, 5e-9, "xdut.xcore.xstage1.xfb_p") == pytest.approx(0.36)
    with pytest.raises(MeasureError, match="no noise contribution"):
        oppoint.noise_fraction(devices, 5e-9, "xdut.xcore.xpeak2")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("onoise_spectrum = 5.000000e-09", ""), "no onoise_spectrum"),
    (lambda text: text.replace("onoise_spectrum = 5.000000e-09", "onoise_spectrum = 6.000000e-09"), "add to"),
    (lambda text: text.replace("onoise_rsource_n = 1.000000e-09", "onoise_rsource_n = nan"), "finite"),
    (lambda text: text.replace("onoise_rsource_n = 1.000000e-09", "onoise_rsource_n = 1.0e-09x"), "not numeric"),
    (lambda text: text.replace("onoise_rsource_n = 1.000000e-09", "onoise_rsource_n = -1.0e-09"), "finite"),
])
def test_garbled_noise(edit, message):
    with pytest.raises(MeasureError, match=message):
        oppoint.device_totals(oppoint.noise_contributions(edit(NOISE)))


def test_copy_error():
    # 3 x 3.9 mV / sqrt(1 um2) x 8 per volt = 9.36 %
    sigmas = {("nmos", "delvto"): 3.9e-3, ("pmos", "delvto"): 2.2e-3}
    assert oppoint.copy_error_pct(sigmas, "nmos", 1.0, 8.0) == pytest.approx(9.36, rel=1e-6)
    assert oppoint.copy_error_pct(sigmas, "nmos", 4.0, 8.0) == pytest.approx(4.68, rel=1e-6)
    assert oppoint.copy_error_pct(sigmas, "pmos", 1.0, 8.0) == pytest.approx(5.28, rel=1e-6)
    for area, ratio in ((0.0, 8.0), (1.0, -8.0), (float("nan"), 8.0)):
        with pytest.raises(MeasureError):
            oppoint.copy_error_pct(sigmas, "nmos", area, ratio)
    with pytest.raises(MeasureError):
        oppoint.copy_error_pct(sigmas, "nokit", 1.0, 8.0)
