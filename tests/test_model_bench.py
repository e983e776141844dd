# ---------------------------------------------------------------- #
# test_model_bench.py  probed core of the model bench              #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model
from measure.checks import MeasureError


def header(text):
    return text.splitlines()[0].split()


def test_hierarchical_core_gains_two_ports():
    probed = model.probed_core((CASES / "model_core.spice").read_text())
    assert header(probed) == [".subckt", "lna_core_probed", "inp", "inn", "outp", "outn", "vtune", "vbp", "vb",
                              "pd", "vdd", "vss", "mid_p", "mid_n"]
    assert "+ wtune=4u wgyr=8u wcouple=15u" in probed
    assert probed.rstrip().endswith(".ends lna_core_probed")
    assert ".ends lna_core\n" not in probed


def test_flat_core_keeps_its_devices():
    probed = model.probed_core((CASES / "model_core_flat.spice").read_text())
    assert header(probed)[-2:] == ["mid_p", "mid_n"]
    assert "xm2 outp mid_p vss vss sg13_lv_nmos w=52u l=0.13u ng=20" in probed


def test_continued_header():
    text = (CASES / "model_core_flat.spice").read_text().replace("vtune vbp vb pd vdd vss", "vtune vbp vb\n+ pd vdd vss")
    assert header(model.probed_core(text))[2:] == ["inp", "inn", "outp", "outn", "vtune", "vbp", "vb", "pd", "vdd",
                                                   "vss", "mid_p", "mid_n"]


def test_schematic_core_probes():
    probed = model.probed_core((ROOT / "spice" / "lna_core.sp").read_text())
    assert header(probed)[-2:] == ["mid_p", "mid_n"]


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no lna_core"):
        model.probed_core("* empty\n.subckt other a b\n.ends other\n")


def test_missing_net_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace("mid_p", "stage_p")
    with pytest.raises(MeasureError, match="no net mid_p"):
        model.probed_core(text)


def test_unterminated_core_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace(".ends lna_core", "")
    with pytest.raises(MeasureError, match="no .ends"):
        model.probed_core(text)


def test_probe_already_a_port_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace("vdd vss\n", "vdd vss mid_p\n", 1)
    with pytest.raises(MeasureError, match="already a port"):
        model.probed_core(text)


def test_comments_and_continuations_read_as_cards():
    text = (CASES / "model_core.spice").read_text().replace(
        "xstage2 mid_p", "* stage 2\nxstage2 mid_p").replace("wcouple=1u", "wcouple=1u $ inline note")
    probed = model.probed_core(text)
    assert "* stage 2" not in probed
    assert "xpeak2 outp outn vtune pd vdd vss active_inductor\n+ wtune=4u wgyr=8u wcouple=15u\n" in probed
    assert len(probed.splitlines()) == 7


def test_net_named_only_in_a_parameter_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace("mid_n inn", "stage_n inn").replace(
        "ng=16\n.ends", "ng=16 tag=mid_n\n.ends")
    with pytest.raises(MeasureError, match="no net mid_n"):
        model.probed_core(text)


def test_core_with_parameters_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace("vdd vss\n", "vdd vss wide=2u\n", 1)
    with pytest.raises(MeasureError, match="takes no parameters"):
        model.probed_core(text)


def test_garbled_card_fails():
    text = (CASES / "model_core_flat.spice").read_text().replace("w=52u", "w={52u")
    with pytest.raises(MeasureError, match="cannot be read"):
        model.probed_core(text)
