# ---------------------------------------------------------------- #
# datasheet.py  curve tables, netlist views and worst corner       #
# ---------------------------------------------------------------- #
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from .band import F_HI, F_LO, band_min_db
from .checks import MeasureError, finite_array

CELL_TITLE = re.compile(r"^\*\s+(\w+)(,\s*extracted\b.*)?$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)", re.IGNORECASE)


# ---------------------------------------------------------------- curve tables
def write_table(path, scale_name, scale, columns):
    """A wrdata-style table: one scale column, then each column, complex ones as two."""
    scale = finite_array(scale, scale_name)
    if scale.ndim != 1:
        raise MeasureError(f"{scale_name} is not a 1-D array")
    if not columns:
        raise MeasureError("a table needs at least one column")
    names = [scale_name]
    fields = [scale]
    for name, values in columns.items():
        if not re.fullmatch(r"[^\s=]+", name) or name.casefold() == scale_name.casefold():
            raise MeasureError(f"column name {name!r} can't be written")
        values = finite_array(values, name, complex_ok=True)
        if values.shape != scale.shape:
            raise MeasureError(f"{name} has shape {values.shape}, {scale_name} {scale.shape}")
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    rows = np.column_stack(fields)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- netlist views
def netlist_views(text):
    """Each cell of a signoff netlist and its view, "extracted" or "schematic".

    signoff titles each cell with comment lines, "* NAME" or "* NAME, extracted by ...", right
    above the first of its subcircuits; a netlist that the project extracted gets both. A
    schematic cell may carry its children first, so the named subcircuit need only appear
    somewhere in the file.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    defined = {match[1].casefold() for line in lines if (match := SUBCIRCUIT.match(line))}
    views = {}
    for index, line in enumerate(lines):
        if not SUBCIRCUIT.match(line):
            continue
        titles, above = [], index - 1
        while above >= 0 and (match := CELL_TITLE.match(lines[above])):
            titles.append(match)
            above -= 1
        if not titles:
            continue
        names = {match[1] for match in titles}
        if len(names) != 1:
            raise MeasureError(f"title lines name {' and '.join(sorted(names))} above one subcircuit")
        name = names.pop()
        if name.casefold() not in defined:
            raise MeasureError(f"title line names {name}, which no subcircuit defines")
        if name in views:
            raise MeasureError(f"cell {name} is titled twice")
        views[name] = "extracted" if any(match[2] for match in titles) else "schematic"
    if not views:
        raise MeasureError("the netlist holds no titled cell")
    return views


def extracted_count(text):
    """How many cells of a signoff netlist are extracted layouts."""
    return sum(view == "extracted" for view in netlist_views(text).values())


def views_note(views):
    """Short wording of the views, such as "extracted lna_core, other blocks schematic"."""
    if not views:
        raise MeasureError("no cells to describe")
    unknown = set(views.values()) - {"extracted", "schematic"}
    if unknown:
        raise MeasureError(f"unknown view {sorted(unknown)[0]!r}")
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(views):
        return "extracted layout"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


# ---------------------------------------------------------------- worst corner
def lowest_band_corner(curves, f_lo=F_LO, f_hi=F_HI):
    """Corner whose curve has the lowest in-band gain, and that gain in dB.

    curves maps each corner to (freq, s21); ties go to the corner listed first.
    """
    if not isinstance(curves, Mapping) or not curves:
        raise MeasureError("curves must map at least one corner to (freq, s21)")
    lowest = {}
    for corner, pair in curves.items():
        try:
            freq, s21 = pair
        except (TypeError, ValueError) as error:
            raise MeasureError(f"curve of {corner} is not a (freq, s21) pair") from error
        lowest[corner] = band_min_db(freq, s21, f_lo, f_hi)
    corner = min(lowest, key=lowest.get)
    return corner, lowest[corner]
