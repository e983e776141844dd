# ---------------------------------------------------------------- #
# test_decks.py  title lines and the shared macro fixture          #
# ---------------------------------------------------------------- #

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = sorted(ROOT.glob("signoff/*.toml")) + sorted(ROOT.glob("benches/*.toml"))
DECKS = sorted({ROOT / bench["deck"] for config in CONFIGS
                for bench in tomllib.loads(config.read_text()).get("bench", []) if "deck" in bench}
               | set(ROOT.glob("tests/cases/*.cir")))
RULE = "* " + "-" * 64 + " *"


def heading_problem(path):
    """What is wrong with a deck's first four lines, or None."""
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        return "shorter than a title and a banner"
    if not re.match(r"\*[ \t]*\w", lines[0]):
        return "first line is not a title"
    if lines[1] != RULE or lines[3] != RULE or not lines[2].startswith(f"* {path.name}  "):
        return "no banner below the title"
    return None


def test_decks_found():
    names = {deck.name for deck in DECKS}
    assert {"wake.sp", "pdown.sp", "startup.sp", "lna_core_gain.sp", "measure_pad_noise.cir"} <= names


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_opens_with_title_and_banner(deck):
    assert heading_problem(deck) is None


@pytest.mark.parametrize("text", [
    RULE + "\n* wake.sp  wake-up\n" + RULE + "\n\n.end\n",
    "* wake-up\n* wake.sp  wake-up\n.end\n",
    "* wake-up\n",
])
def test_heading_problem_found(tmp_path, text):
    (tmp_path / "wake.sp").write_text(text)
    assert heading_problem(tmp_path / "wake.sp") is not None


# ---------------------------------------------------------------- shared fixture
@pytest.mark.parametrize("name", ["wake.sp", "pdown.sp"])
def test_macro_benches_share_the_fixture(name):
    text = (ROOT / "benches" / name).read_text()
    assert ".include $ROOT/benches/macro_fixture.sp" in text.splitlines()
    assert not re.search(r"(?im)^\s*(xdut|vsupply|vclock|xmixer)\s", text)


def test_fixture_holds_the_macro():
    text = (ROOT / "benches" / "macro_fixture.sp").read_text()
    for element in ("xdut", "vsupply", "vclock", "renable", "xpad_p", "xpad_n", "xmixer"):
        assert re.search(rf"(?m)^{element}\s", text), element
    assert not re.search(r"(?m)^(venable|vtone_p|rsource_p)\s", text)
