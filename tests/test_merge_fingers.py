# ---------------------------------------------------------------- #
# test_merge_fingers.py  parallel MOS fingers of an extraction     #
# ---------------------------------------------------------------- #

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers
from spice_netlist import NetlistError

CASE = ROOT / "tests" / "cases" / "merge_fingers_extracted.spice"


def instances(lines):
    found = {}
    for line in lines:
        if line.startswith("X") and "sg13_lv" in line:
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


# ---------------------------------------------------------------- known answers
def test_fingers_merge_by_nets_and_length():
    lines, fingers, devices = merge_fingers.merge(CASE.read_text())
    found = instances(lines)
    assert (fingers, devices) == (7, 4)
    assert sorted(found) == ["X0", "X2", "X3", "X4"]
    nodes, params = found["X0"]
    assert nodes == ["out", "a", "tail", "vss", "sg13_lv_nmos"]
    assert (params["w"], params["ng"], params["l"]) == ("4u", "2", "0.13u")


def test_finger_drawn_the_other_way_adds_its_source_to_the_drain():
    found = instances(merge_fingers.merge(CASE.read_text())[0])
    _, params = found["X0"]
    # X1 has its drain on tail, so its 0.1p source area lies on out
    assert (params["ad"], params["as"]) == ("0.5p", "0.5p")
    assert (params["pd"], params["ps"]) == ("3.5u", "3.5u")
    _, params = found["X4"]
    assert (params["w"], params["ng"], params["ad"], params["as"]) == ("4.5u", "3", "1.25p", "0.75p")


def test_other_cards_stay_in_place():
    lines = merge_fingers.merge(CASE.read_text())[0]
    assert lines[0].startswith(".subckt pair")
    assert lines[-3:] == ["X6 tail vss vss rppd w=1u l=2u", "C0 out vss 1.5f", ".ends"]


# ---------------------------------------------------------------- refused input
@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" w=2u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"),
    lambda text: text.replace("ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.26u", "ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.26u m=2"),
    lambda text: text.replace("w=3u", "w=3x"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("X2 out b tail vss", "X2 out b tail"),
    lambda text: "\n".join(line for line in text.splitlines() if "sg13_lv" not in line),
])
def test_garbled_extraction_fails(edit):
    with pytest.raises(NetlistError):
        merge_fingers.merge(edit(CASE.read_text()))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
