# ---------------------------------------------------------------- #
# schematic.py  device sizes and nets read from the SPICE blocks   #
# ---------------------------------------------------------------- #

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The layout script puts only layout/ on KLayout's path, and the netlist reader sits one folder up.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import spice_netlist

KIT_DEVICES = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
               "rppd": ("a", "b", "body"), "rsil": ("a", "b", "body"), "cap_cmim": ("top", "bottom")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


def number(text):
    """A SPICE number such as 0.13u or 2meg, in SI units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise SchematicError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def value(text, scope):
    """A parameter value: a number or {name}, looked up in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in scope:
            raise SchematicError(f"unknown parameter {name!r}")
        return scope[name]
    return number(text)


def read_subcircuits(texts):
    """Every .subckt in the given file texts, by lower-case name, with its defaults as numbers."""
    try:
        found = spice_netlist.subcircuits(texts, kinds="x")
    except spice_netlist.NetlistError as error:
        raise SchematicError(str(error)) from error
    for cell in found.values():
        if cell.others:
            raise SchematicError(f"unexpected line in {cell.name}: {cell.others[0].text!r}")
    return {name: cell._replace(params={key: number(text) for key, text in cell.params.items()})
            for name, cell in found.items()}


def flatten(subcircuits, top):
    """The kit devices under top, by path such as xpeak2.xcross_p, with nets named from top's ports."""
    if top not in subcircuits:
        raise SchematicError(f"no subcircuit {top}")
    devices = {}

    def walk(cell, prefix, netmap, scope):
        for instance in cell.instances.values():
            path = prefix + instance.name
            nodes = [netmap.get(node, prefix + node) for node in instance.nodes]
            if instance.model in KIT_DEVICES:
                terminals = KIT_DEVICES[instance.model]
                if len(nodes) != len(terminals):
                    raise SchematicError(f"{path}: {len(nodes)} nodes for {instance.model}")
                sizes = {key: value(text, scope) for key, text in instance.params.items()}
                device = Device(path, instance.model, dict(zip(terminals, nodes)))
                device.w, device.l = sizes.get("w", 0.0) * 1e6, sizes.get("l", 0.0) * 1e6
                device.ng = int(round(sizes.get("ng", 1)))
                if device.w <= 0 or device.l <= 0:
                    raise SchematicError(f"{path}: no w or l")
                devices[path] = device
            elif instance.model in subcircuits:
                child = subcircuits[instance.model]
                if len(nodes) != len(child.ports):
                    raise SchematicError(f"{path}: {len(nodes)} nodes for {child.name}")
                inner = dict(child.params)
                inner.update({key: value(text, scope) for key, text in instance.params.items()})
                walk(child, path + ".", dict(zip(child.ports, nodes)), inner)
            else:
                raise SchematicError(f"{path}: unknown cell {instance.model}")

    cell = subcircuits[top]
    walk(cell, "", {port: port for port in cell.ports}, dict(cell.params))
    return devices


def read(paths, top):
    """(ports of top, {path: Device}) from the SPICE files."""
    subcircuits = read_subcircuits([open(path).read() for path in paths])
    devices = flatten(subcircuits, top)
    return list(subcircuits[top].ports), devices
