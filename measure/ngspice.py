# ---------------------------------------------------------------- #
# ngspice.py  readers for wrdata files and printed values          #
# ---------------------------------------------------------------- #
import math
import re
from pathlib import Path

import numpy as np

from .checks import MeasureError

PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(header, path):
    if not header or any(_is_number(name) for name in header):
        raise MeasureError(f"{path} has no header of vector names")
    columns = {header[0].casefold(): (0, 1)}
    index = 1
    while index < len(header):
        key = header[index].casefold()
        # ngspice writes a complex vector as two columns under one name
        pair = index + 1 < len(header) and header[index + 1].casefold() == key
        if key in columns:
            raise MeasureError(f"{path} names {header[index]} more than once")
        columns[key] = (index, 2 if pair else 1)
        index += 2 if pair else 1
    return columns


def _row(line, width, path, number):
    fields = line.split()
    if len(fields) != width:
        raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header {width}")
    try:
        row = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path} line {number} is not numeric") from error
    if not all(math.isfinite(value) for value in row):
        raise MeasureError(f"{path} line {number} holds a non-finite value")
    return row


def read_wrdata(path, names):
    if isinstance(names, str):
        raise MeasureError("names must be a list of vector names")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    header = lines[0].split()
    columns = _columns(header, path)
    rows = [_row(line, len(header), path, number)
            for number, line in enumerate(lines[1:], start=2)]
    table = np.array(rows)

    vectors = {}
    for name in names:
        if name.casefold() not in columns:
            raise MeasureError(f"{path} has no vector {name}")
        first, width = columns[name.casefold()]
        if width == 2:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()
    return table[:, 0].copy(), vectors


def read_values(text):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and _is_number(match[2]):
            found[match[1]] = float(match[2])
    return found


def values(text, wanted):
    if isinstance(wanted, str):
        raise MeasureError("wanted must be a list of names")
    printed = {}
    failed = set()
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed.setdefault(match[1].casefold(), []).append(match[2])
        match = FAILED.match(line)
        if match:
            failed.add(match[1].casefold())

    result = {}
    for name in wanted:
        key = name.casefold()
        # a failed meas keeps its old value, so a later print of it is stale
        if key in failed:
            raise MeasureError(f"measure {name} failed")
        if key not in printed:
            raise MeasureError(f"{name} was not printed")
        numbers = set()
        for field in printed[key]:
            if not _is_number(field) or not math.isfinite(float(field)):
                raise MeasureError(f"{name} = {field!r} is not a finite number")
            numbers.add(float(field))
        if len(numbers) > 1:
            raise MeasureError(f"{name} was printed with different values")
        result[name] = numbers.pop()
    return result
