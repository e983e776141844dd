# ---------------------------------------------------------------- #
# netcap.py  wiring capacitance per net of an extraction           #
# ---------------------------------------------------------------- #

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum])?f?", re.IGNORECASE)


class NetcapError(Exception):
    pass


def farads(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetcapError(f"not a capacitance: {text!r}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def per_net(text):
    """{net: fF} summed over every capacitor that touches the net, both ends counted."""
    totals, seen = {}, 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line[0] in "*+.":
            continue
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetcapError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
        _, first, second, size = words
        femto = farads(size) * 1e15
        if femto < 0:
            raise NetcapError(f"line {number}: negative capacitance: {line!r}")
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + femto
        seen += 1
    if not seen:
        raise NetcapError("no capacitors in the netlist")
    return totals


# ---------------------------------------------------------------- report
def main(arguments):
    path = Path(arguments[0]) if arguments else EXTRACTED
    if not path.exists():
        sys.exit(f"{path} is missing; run signoff extract signoff/lna_core.toml")
    totals = per_net(path.read_text())
    for net in sorted(totals, key=lambda net: (net.startswith("net_"), net)):
        print(f"{net:24s} {totals[net]:8.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
