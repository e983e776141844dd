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


def capacitors(text):
    """[(first net, second net, fF)] of every capacitor card; a garbled or negative one fails."""
    found = []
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
        found.append((first, second, femto))
    if not found:
        raise NetcapError("no capacitors in the netlist")
    return found


def per_net(text):
    """{net: fF} summed over every capacitor that touches the net, both ends counted."""
    totals = {}
    for first, second, femto in capacitors(text):
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + femto
    return totals


def breakdown(caps, net, supplies=("vss", "vdd")):
    """{supply: fF, ..., "other": fF} of the capacitors (from capacitors()) between net and a supply or any other net."""
    parts = {supply: 0.0 for supply in supplies}
    parts["other"] = 0.0
    found = False
    for first, second, femto in caps:
        if net not in (first, second) or first == second:
            continue
        found = True
        far = second if first == net else first
        parts[far if far in supplies else "other"] += femto
    if not found:
        raise NetcapError(f"no capacitor touches {net}")
    return parts


def routes(text):
    """{net: (drawn um, longest run um)} from the routes file that the layout script writes."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            net, drawn, longest = words
            table[net] = (float(drawn), float(longest))
        except ValueError:
            raise NetcapError(f"routes line {number}: not a net with two lengths: {line!r}") from None
    if not table:
        raise NetcapError("no routes in the file")
    return table


# ---------------------------------------------------------------- report
WIRING_NETS = [f"{net}{side}" for net in ("xstage1.gate_", "mid_", "xpeak1.port_", "xpeak1.x_", "xstage2.gate_", "out",
                                          "xpeak2.port_", "xpeak2.x_") for side in "pn"]


def wiring(netlist, route_file, nets=WIRING_NETS):
    caps = capacitors(netlist.read_text())
    lengths = routes(route_file.read_text())
    print(f"{'net':16s} {'drawn um':>9s} {'longest':>8s} {'vss fF':>7s} {'vdd fF':>7s} {'other fF':>8s} {'total fF':>8s}")
    for net in nets:
        if net not in lengths:
            raise NetcapError(f"{net} has no route in {route_file}")
        parts = breakdown(caps, net.replace(".", "_"))
        total = sum(parts.values())
        drawn, longest = lengths[net]
        print(f"{net:16s} {drawn:9.1f} {longest:8.1f} {parts['vss']:7.1f} {parts['vdd']:7.1f} {parts['other']:8.1f} {total:8.1f}")


def main(arguments):
    if arguments[:1] == ["wiring"]:
        netlist = Path(arguments[1]) if len(arguments) > 1 else EXTRACTED
        route_file = Path(arguments[2]) if len(arguments) > 2 else ROOT / "build" / "layout" / "lna_core.routes"
        for path in (netlist, route_file):
            if not path.exists():
                sys.exit(f"{path} is missing; run make layout-core and signoff extract signoff/lna_core.toml")
        try:
            wiring(netlist, route_file)
        except NetcapError as error:
            sys.exit(f"error: {error}")
        return
    path = Path(arguments[0]) if arguments else EXTRACTED
    if not path.exists():
        sys.exit(f"{path} is missing; run signoff extract signoff/lna_core.toml")
    totals = per_net(path.read_text())
    for net in sorted(totals, key=lambda net: (net.startswith("net_"), net)):
        print(f"{net:24s} {totals[net]:8.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
