# ---------------------------------------------------------------- #
# datasheet_runs.py  drawn areas and trim input into the datasheet #
# ---------------------------------------------------------------- #

import json
import math
import re
import sys
import textwrap
from pathlib import Path

from measure import datasheet, ngspice
from measure.checks import MeasureError

ROOT        = Path(__file__).resolve().parent.parent
DATASHEET   = ROOT / "doc" / "datasheet.rst"
DRAWN       = ("lna_core", "output_buffer", "tune_dac", "bias_gen")
REPORTS     = {cell: ROOT / "build" / "signoff" / cell / "report.json" for cell in DRAWN}
SPARAMS_RUN = ROOT / "build" / "main" / "spec" / "sparams" / "typ"
CODES       = range(16)
WIDTH       = 96


# ---------------------------------------------------------------- drawn areas
def cell_area(cell, path):
    """Area, verdict, signoff version and layout digest from one cell's report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not isinstance(report, dict) or report.get("name") != cell:
        raise MeasureError(f"{path} is not the report of {cell}")
    figures = report.get("figures")
    area = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise MeasureError(f"{path} holds no area for {cell}")
    inputs = report.get("inputs")
    layouts = [digest for name, digest in inputs.items() if Path(name).name == f"{cell}.gds"] if isinstance(inputs, dict) else []
    if len(layouts) != 1 or not re.fullmatch(r"[0-9a-f]{64}", str(layouts[0])):
        raise MeasureError(f"{path} names no single layout of {cell}")
    for key in ("verdict", "version"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise MeasureError(f"{path} has no {key}")
    return {"area": float(area), "verdict": report["verdict"], "version": report["version"], "layout": layouts[0]}


def area_section(areas):
    """The rst of the area table, areas mapping each cell to cell_area's result."""
    if not areas:
        raise MeasureError("no drawn cell to tabulate")
    lines = [
        "The table below gives the area of each drawn cell from its own sign-off run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 16 22 40",
        "",
        "   * - Cell",
        "     - Area (um2)",
        "     - Sign-off verdict",
        "     - Layout SHA-256, first 16 digits",
    ]
    for cell, found in areas.items():
        lines += [f"   * - {cell}", f"     - {found['area']:,.0f}", f"     - {found['verdict']}", f"     - {found['layout'][:16]}"]
    versions = sorted({found["version"] for found in areas.values()})
    runs = [f"``signoff run signoff/{cell}.toml``" for cell in areas]
    runs = runs[0] if len(runs) == 1 else ", ".join(runs[:-1]) + " and " + runs[-1]
    note = (f"The areas were copied by ``make datasheet-area`` from the report.json of {runs} "
            f"(signoff {', '.join(versions)}), run on the layouts whose digests are given.")
    return lines + [""] + textwrap.wrap(note, WIDTH, break_on_hyphens=False)


# ---------------------------------------------------------------- trim input
def trim_input(folder):
    """Edge differences at every code, the picked code and the netlist views of a sparams run."""
    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text()
        netlist = (folder / "cells.spice").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read the sparams run in {folder}: {error}") from error
    names = [f"edge_difference_db_code_{code}" for code in CODES]
    found = ngspice.values(log, names + ["code", "extracted_cells"])
    code = found["code"]
    if code not in CODES:
        raise MeasureError(f"picked code {code} is not 0 to 15")
    views = datasheet.netlist_views(netlist)
    if sum(view == "extracted" for view in views.values()) != found["extracted_cells"]:
        raise MeasureError(f"the log and cells.spice of {folder} disagree on the extracted cells")
    return {"differences": [found[name] for name in names], "code": int(code), "views": views}


def trim_section(found, corner, run):
    """The rst of the trim input table, codes 0 to 7 beside 8 to 15."""
    differences = found["differences"]
    if len(differences) != len(CODES):
        raise MeasureError(f"{len(differences)} edge differences, not {len(CODES)}")
    half = len(CODES) // 2
    intro = (f"The table below gives the picker's input from the sparams run at {corner} in {run} "
             f"({datasheet.views_note(found['views'])}), where it picked code {found['code']}.")
    lines = textwrap.wrap(intro, WIDTH, break_on_hyphens=False) + [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 30 20 30",
        "",
        "   * - Code",
        "     - Edge difference (dB)",
        "     - Code",
        "     - Edge difference (dB)",
    ]
    for low in range(half):
        high = low + half
        lines += [f"   * - {low}", f"     - {differences[low]:.2f}", f"     - {high}", f"     - {differences[high]:.2f}"]
    return lines


# ---------------------------------------------------------------- datasheet
def replace_between(text, marker, lines):
    """text with the lines between the comments '.. MARKER begin' and '.. MARKER end' replaced."""
    source = text.split("\n")
    begins = [index for index, line in enumerate(source) if line.rstrip() == f".. {marker} begin"]
    ends = [index for index, line in enumerate(source) if line.rstrip() == f".. {marker} end"]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise MeasureError(f"the datasheet needs exactly one '.. {marker} begin' before one '.. {marker} end'")
    return "\n".join(source[:begins[0] + 1] + [""] + lines + [""] + source[ends[0]:])


def run_source(run):
    """How the datasheet names the run that a sparams folder came from."""
    if Path(run) == SPARAMS_RUN:
        return "``make main``"
    if "build/signoff/gonpeak/spec/sparams/" in Path(run).as_posix():
        return "``signoff run signoff/gonpeak.toml``"
    return f"``{run}``"


def main(argv):
    if not (argv[1:2] == ["area"] and len(argv) == 2 or argv[1:2] == ["trim"] and len(argv) in (2, 3)):
        sys.exit("usage: datasheet_runs.py area | trim [SPARAMS_RUN_FOLDER]")
    try:
        if argv[1] == "area":
            marker, lines = "drawn-cell areas", area_section({cell: cell_area(cell, path) for cell, path in REPORTS.items()})
        else:
            run = Path(argv[2]) if len(argv) == 3 else SPARAMS_RUN
            marker, lines = "trim input", trim_section(trim_input(run), run.name, run_source(run))
        DATASHEET.write_text(replace_between(DATASHEET.read_text(), marker, lines))
    except MeasureError as error:
        sys.exit(f"error: {error}")
    print(f"{DATASHEET.relative_to(ROOT)}: {marker} written")


if __name__ == "__main__":
    main(sys.argv)
