# ---------------------------------------------------------------- #
# merge_fingers.py  one MOS instance per device in an extraction   #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import spice_netlist
from spice_netlist import NetlistError

MOS     = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED  = ("w", "ad", "as", "pd", "ps")
KEPT    = ("l", "pre_layout")
SCALE   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS   = {"w": ("u", 1e-6), "ad": ("p", 1e-12), "as": ("p", 1e-12), "pd": ("u", 1e-6), "ps": ("u", 1e-6)}


def value(text):
    """A SPICE number with its scale suffix."""
    lowered = text.casefold()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            number, scale = lowered[:-len(suffix)], SCALE[suffix]
            break
    else:
        number, scale = lowered, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise NetlistError(f"{text!r} is not a number") from None


def merge(text):
    """The netlist with every set of parallel MOS fingers as one instance of their summed width and count.

    Fingers are parallel when they share model, gate, body, length and the pair of drain and
    source nets in either order. Drain and source areas and perimeters follow the nets, so a
    finger drawn the other way round adds its source figures to the drain.
    """
    out, groups, order = [], {}, []
    subcircuits = ends = 0
    for card in spice_netlist.cards(text):
        tokens = spice_netlist.words(card.text)
        keyword = tokens[0].casefold()
        subcircuits += keyword == ".subckt"
        ends += keyword == ".ends"
        if keyword[0] != "x":
            out.append(card.text)
            continue
        positional, params = spice_netlist.split_params(tokens)
        model = positional[-1].casefold()
        if model not in MOS:
            out.append(card.text)
            continue
        if len(positional) != 6:
            raise NetlistError(f"a MOS instance without four nodes: {card.text}")
        drain, gate, source, body = (node.casefold() for node in positional[1:5])
        unknown = set(params) - set(SUMMED) - set(KEPT) - {"ng"}
        if unknown or any(name not in params for name in SUMMED + ("l",)):
            raise NetlistError(f"{positional[0]}: parameters {sorted(unknown)} or a missing size in: {card.text}")
        key = (model, gate, body, frozenset((drain, source)), value(params["l"]), params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": positional[0], "drain": drain, "source": source, "ng": 0,
                           **{name: 0.0 for name in SUMMED}, "kept": {name: params[name] for name in KEPT if name in params}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["ng"] += int(value(params.get("ng", "1")))
        group["w"] += value(params["w"])
        for own, other in (("ad", "as"), ("pd", "ps")):
            group[own] += value(params[other if swapped else own])
            group[other] += value(params[own if swapped else other])
    if (subcircuits, ends) != (1, 1) or not str(out[-1]).casefold().startswith(".ends"):
        raise NetlistError(f"an extraction holds one whole subcircuit, not {subcircuits} openings and {ends} ends")
    if not order:
        raise NetlistError("the extraction holds no MOS instance")

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        sizes = " ".join(f"{name}={group[name] / UNITS[name][1]:.6g}{UNITS[name][0]}" for name in SUMMED)
        kept = " ".join(f"{name}={text}" for name, text in group["kept"].items())
        lines.append(f"{group['name']} {group['drain']} {item[1]} {group['source']} {item[2]} {item[0]} "
                     f"{sizes} ng={group['ng']} {kept}".rstrip())
    return lines, sum(group["ng"] for group in groups.values()), len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines, fingers, devices = merge(source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        sys.exit(f"error: {source}: {error}")
    header = f"* {source.name} with parallel MOS fingers merged, written by layout/merge_fingers.py"
    target.write_text("\n".join([header] + lines) + "\n")
    print(f"{target}: {fingers} MOS fingers as {devices} instances")


if __name__ == "__main__":
    main()
