# ---------------------------------------------------------------- #
# test_sparams.py  extracted cell count and edge difference lines  #
# ---------------------------------------------------------------- #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sparams

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- extracted cells
def test_two_extracted_cells():
    assert sparams.extracted_cells(CASES / "netlist_two_extracted.spice") == 2


def test_no_extracted_cell():
    assert sparams.extracted_cells(CASES / "netlist_none_extracted.spice") == 0


@pytest.mark.parametrize("name", ["netlist_extracted_garbled.spice", "no_such_netlist.spice"])
def test_unreadable_netlist_fails(name):
    with pytest.raises(SystemExit, match="extracted cells"):
        sparams.extracted_cells(CASES / name)


def test_empty_netlist_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(SystemExit):
        sparams.extracted_cells(tmp_path / "empty.spice")


# ---------------------------------------------------------------- edge differences
def test_edge_lines_known_answer():
    differences = {code: 1.5 - 0.25 * code for code in range(16)}
    lines = sparams.edge_lines(differences)
    assert len(lines) == 16
    assert lines[0] == "edge_difference_db_code_0 = 1.5000"
    assert lines[6] == "edge_difference_db_code_6 = 0.0000"
    assert lines[15] == "edge_difference_db_code_15 = -2.2500"


def test_edge_lines_in_code_order_either_way():
    differences = {code: 0.125 * (code - 9) for code in range(16)}
    reversed_order = dict(reversed(list(differences.items())))
    assert sparams.edge_lines(reversed_order) == sparams.edge_lines(differences)
    assert sparams.edge_lines(differences)[8] == "edge_difference_db_code_8 = -0.1250"
