# ---------------------------------------------------------------- #
# trim.py  production tune code pick                               #
# ---------------------------------------------------------------- #
from collections.abc import Mapping
from numbers import Integral

from .checks import MeasureError, finite_number

CODES = range(16)
TIE_DB = 1e-9


def _code(code):
    if isinstance(code, bool) or not isinstance(code, Integral) or int(code) not in CODES:
        raise MeasureError(f"code {code!r} is not an integer 0 to 15")
    return int(code)


def _pairs(differences):
    items = differences.items() if isinstance(differences, Mapping) else differences
    try:
        return [(_code(code), finite_number(value, f"difference at code {code}"))
                for code, value in items]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"differences are not code, dB pairs ({error})") from error


def pick_code(differences):
    pairs = _pairs(differences)
    if sorted(code for code, _ in pairs) != list(CODES):
        raise MeasureError("every code 0 to 15 must appear exactly once")

    size = {code: abs(value) for code, value in pairs}
    least = min(size.values())
    return min(code for code in CODES if size[code] <= least + TIE_DB)


def code_bits(code):
    code = _code(code)
    return tuple((code >> bit) & 1 for bit in range(4))
