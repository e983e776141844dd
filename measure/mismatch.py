# ---------------------------------------------------------------- #
# mismatch.py  mismatch sample headers from a corner header        #
# ---------------------------------------------------------------- #
import re
from numbers import Integral
from pathlib import Path

from .checks import MeasureError

LIB_LINE = re.compile(r"^(\.lib\s+)(\S+)(\s+)(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\d+", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def lib_sections(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no model library {path}")
    return {name.casefold() for name in SECTION.findall(path.read_text())}


def mismatch_header(header, seed):
    """The header with each kit section swapped for its _mismatch twin and the seed replaced.

    Sections without such a twin (the kit's diodes) stay as they are. The header must switch at
    least one MOS section and hold exactly one seed option.
    """
    if isinstance(seed, bool) or not isinstance(seed, Integral) or seed < 1:
        raise MeasureError(f"seed {seed!r} is not a positive integer")

    lines = []
    mos = 0
    seeds = 0
    for line in header.splitlines():
        match = LIB_LINE.match(line.strip())
        if match:
            path, section = match[2], match[4]
            sections = lib_sections(path.strip("\"'"))
            if section.casefold() not in sections:
                raise MeasureError(f"{path} has no section {section}")
            twin = f"{section}_mismatch"
            if twin.casefold() in sections:
                line = f"{match[1]}{path}{match[3]}{twin}"
                mos += section.casefold().startswith("mos_")
        elif line.lstrip().lower().startswith(".option"):
            line, count = SEED.subn(f"seed={int(seed)}", line)
            seeds += count
        lines.append(line)

    if mos == 0:
        raise MeasureError("the header has no MOS section with a mismatch twin")
    if seeds != 1:
        raise MeasureError(f"the header holds {seeds} seed options, not one")
    return "\n".join(lines) + "\n"
