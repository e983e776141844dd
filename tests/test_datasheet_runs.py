# ---------------------------------------------------------------- #
# test_datasheet_runs.py  areas and trim input for the datasheet   #
# ---------------------------------------------------------------- #

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_runs
from measure.checks import MeasureError

CASES = ROOT / "tests" / "cases"
CORE = CASES / "datasheet_area_lna_core.json"
BUFFER = CASES / "datasheet_area_output_buffer.json"
SPARAMS = CASES / "datasheet_sparams_typ"


def edited(tmp_path, source, change):
    report = json.loads(source.read_text())
    change(report)
    path = tmp_path / source.name
    path.write_text(json.dumps(report))
    return path


# ---------------------------------------------------------------- drawn areas
def test_area_known_answer():
    found = datasheet_runs.cell_area("lna_core", CORE)
    assert found["area"] == pytest.approx(70770.132)
    assert found["verdict"] == "PASS"
    assert found["version"] == "1.6c"
    assert found["layout"].startswith("445ada92d6b1116c")


def test_area_table_keeps_each_cell_with_its_own_figures():
    areas = {"lna_core": datasheet_runs.cell_area("lna_core", CORE),
             "output_buffer": datasheet_runs.cell_area("output_buffer", BUFFER)}
    for ordered in (areas, dict(reversed(list(areas.items())))):
        text = "\n".join(datasheet_runs.area_section(ordered))
        core = text.index("   * - lna_core\n     - 70,770\n     - PASS\n     - 445ada92d6b1116c")
        buffer = text.index("   * - output_buffer\n     - 12,312\n     - FAIL\n     - 0f1e2d3c4b5a6978")
        assert (core < buffer) == (list(ordered)[0] == "lna_core")
        assert "(signoff 1.6c)" in " ".join(text.split())


def test_area_note_names_every_run():
    core = datasheet_runs.cell_area("lna_core", CORE)
    for cells, runs in ((["lna_core"], "``signoff run signoff/lna_core.toml`` (signoff"),
                        (["lna_core", "tune_dac", "bias_gen"],
                         "``signoff run signoff/lna_core.toml``, ``signoff run signoff/tune_dac.toml`` and "
                         "``signoff run signoff/bias_gen.toml`` (signoff")):
        text = " ".join(" ".join(datasheet_runs.area_section({cell: core for cell in cells})).split())
        assert runs in text


def test_report_of_another_cell_fails():
    with pytest.raises(MeasureError, match="not the report of lna_core"):
        datasheet_runs.cell_area("lna_core", BUFFER)


@pytest.mark.parametrize("change", [
    lambda report: report["figures"].pop("lna_core.area_um2"),
    lambda report: report["figures"].update({"lna_core.area_um2": -70770.0}),
    lambda report: report["figures"].update({"lna_core.area_um2": "70770"}),
    lambda report: report.pop("figures"),
    lambda report: report["inputs"].pop("build/layout/lna_core.gds"),
    lambda report: report["inputs"].update({"build/layout/lna_core.gds": "445ada92"}),
    lambda report: report.pop("verdict"),
])
def test_incomplete_report_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        datasheet_runs.cell_area("lna_core", edited(tmp_path, CORE, change))


@pytest.mark.parametrize("path", [CASES / "datasheet_area_garbled.json", CASES / "no_such_report.json"])
def test_unreadable_report_fails(path):
    with pytest.raises(MeasureError, match="can't read"):
        datasheet_runs.cell_area("lna_core", path)


# ---------------------------------------------------------------- trim input
def test_trim_known_answer():
    found = datasheet_runs.trim_input(SPARAMS)
    assert found["code"] == 7
    assert found["differences"][0] == pytest.approx(-4.1120)
    assert found["differences"][15] == pytest.approx(5.4119)
    text = "\n".join(datasheet_runs.trim_section(found, "typ", "``make main``"))
    assert "   * - 0\n     - -4.11\n     - 8\n     - 0.72" in text
    assert "   * - 7\n     - -0.04\n     - 15\n     - 5.41" in text
    words = " ".join(text.split())
    assert "picked code 7" in words
    assert "extracted lna_core, output_buffer, other blocks schematic" in words


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("edge_difference_db_code_9 = 1.4843\n", ""),
    lambda log: log.replace("code = 7\n", ""),
    lambda log: log.replace("code = 7", "code = 16"),
    lambda log: log.replace("edge_difference_db_code_3 = -2.7636", "edge_difference_db_code_3 = nan"),
    lambda log: log.replace("extracted_cells = 2", "extracted_cells = 0"),
])
def test_incomplete_sparams_run_fails(tmp_path, edit):
    shutil.copytree(SPARAMS, tmp_path / "typ")
    log = tmp_path / "typ" / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(MeasureError):
        datasheet_runs.trim_input(tmp_path / "typ")


def test_sparams_run_without_netlist_fails(tmp_path):
    shutil.copytree(SPARAMS, tmp_path / "typ")
    (tmp_path / "typ" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="can't read"):
        datasheet_runs.trim_input(tmp_path / "typ")


# ---------------------------------------------------------------- markers
def test_replace_between_markers():
    text = (CASES / "datasheet_markers.rst").read_text()
    written = datasheet_runs.replace_between(text, "drawn-cell areas", ["New table."])
    assert "An old table." not in written
    assert ".. drawn-cell areas begin\n\nNew table.\n\n.. drawn-cell areas end\n" in written
    assert written.startswith("7 Layout\n")
    assert written.endswith("   Figure 7. lna_core layout\n")
    assert datasheet_runs.replace_between(written, "drawn-cell areas", ["New table."]) == written


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".. drawn-cell areas end\n", ""),
    lambda text: text.replace(".. drawn-cell areas begin\n", ""),
    lambda text: text + "\n.. drawn-cell areas begin\n",
    lambda text: text.replace(".. drawn-cell areas begin", "@").replace(".. drawn-cell areas end", ".. drawn-cell areas begin")
                     .replace("@", ".. drawn-cell areas end"),
])
def test_replace_between_bad_markers_fails(edit):
    text = edit((CASES / "datasheet_markers.rst").read_text())
    with pytest.raises(MeasureError):
        datasheet_runs.replace_between(text, "drawn-cell areas", ["New table."])


# ---------------------------------------------------------------- run names
def test_run_source_names_each_origin():
    assert datasheet_runs.run_source(datasheet_runs.SPARAMS_RUN) == "``make main``"
    ci = pathlib.Path("/tmp/clone/build/signoff/gonpeak/spec/sparams/typ")
    assert datasheet_runs.run_source(ci) == "``signoff run signoff/gonpeak.toml``"
    other = pathlib.Path("/tmp/elsewhere/typ")
    assert datasheet_runs.run_source(other) == "``/tmp/elsewhere/typ``"
