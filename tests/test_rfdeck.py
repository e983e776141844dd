# ---------------------------------------------------------------- #
# test_rfdeck.py  one-thread decks of the RF command benches       #
# ---------------------------------------------------------------- #

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rfdeck

DECK = """* divider
vin in 0 dc 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def test_deck_runs_on_one_thread(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    log = rfdeck.run(tmp_path, "divider", DECK)
    assert "v(out) = 7.500000e-01" in log
    written = (tmp_path / "divider.sp").read_text().splitlines()
    assert written[written.index(".control") + 1] == "set num_threads=1"
    assert sum(line == "set num_threads=1" for line in written) == 1


def test_deck_without_control_fails(tmp_path):
    with pytest.raises(SystemExit):
        rfdeck.run(tmp_path, "bare", DECK.replace(".control\n", "").replace(".endc\n", ""))


@pytest.mark.parametrize("text", [
    "* " + "-" * 64 + " *\n" + DECK,
    DECK.replace("* divider\n", ""),
    "\n" + DECK,
])
def test_deck_without_title_fails(tmp_path, text):
    with pytest.raises(SystemExit, match="title"):
        rfdeck.run(tmp_path, "untitled", text)
    assert not (tmp_path / "untitled.sp").exists()


def test_failed_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        rfdeck.run(tmp_path, "broken", DECK.replace("vin in 0 dc 1", ".include no_such_file.sp\nvin in 0 dc 1"))


def test_side_by_side_deck_runs_at_low_priority(tmp_path, monkeypatch):
    seen = []
    real = rfdeck.subprocess.run

    def spy(command, **kwargs):
        seen.append(command)
        return real(command, **kwargs)
    monkeypatch.setattr(rfdeck.subprocess, "run", spy)
    log = rfdeck.run(tmp_path, "divider", DECK, side_by_side=True)
    assert "v(out) = 7.500000e-01" in log
    assert seen == [["nice", "-n", "19", "ngspice", "-b", "divider.sp"]]
    rfdeck.run(tmp_path, "divider", DECK)
    assert seen[-1] == ["ngspice", "-b", "divider.sp"]


@pytest.mark.parametrize("items, decks", [(range(16), 8), (range(16), 2), ((0, 3, 6, 9, 12, 15), 3), (range(8), 4), (range(5), 3)])
def test_deck_groups_hold_each_item_once(items, decks):
    groups = rfdeck.deck_groups(items, decks)
    assert len(groups) == decks
    assert sorted(item for group in groups for item in group) == sorted(items)


def test_deck_groups_known_answer():
    assert [list(group) for group in rfdeck.deck_groups(range(8), 4)] == [[0, 4], [1, 5], [2, 6], [3, 7]]
    assert [list(group) for group in rfdeck.deck_groups((0, 3, 6, 9, 12, 15), 3)] == [[0, 9], [3, 12], [6, 15]]
