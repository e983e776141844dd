# ---------------------------------------------------------------- #
# schematic.py  device sizes and nets read from the SPICE blocks   #
# ---------------------------------------------------------------- #

import re
from dataclasses import dataclass, field

KIT_DEVICES = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
               "rppd": ("a", "b", "body"), "cap_cmim": ("top", "bottom")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    instances: list = field(default_factory=list)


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


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_params(words):
    """Positional words and name=value pairs, allowing spaces around '='."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(words))
    positional, params = [], {}
    for word in joined.split():
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        elif params:
            raise SchematicError(f"a node after the parameters: {joined!r}")
        else:
            positional.append(word)
    return positional, params


def read_subcircuits(texts):
    """Every .subckt in the given file texts, by lower-case name."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current:
                    raise SchematicError(f".subckt {current.name} has no .ends")
                positional, params = split_params(words[1:])
                current = Subcircuit(positional[0].lower(), [p.lower() for p in positional[1:]],
                                     {key: number(text) for key, text in params.items()})
            elif keyword == ".ends":
                if not current:
                    raise SchematicError(".ends with no .subckt")
                found[current.name] = current
                current = None
            elif current and keyword.startswith("x"):
                positional, params = split_params(words)
                if len(positional) < 3:
                    raise SchematicError(f"instance with no nodes: {line!r}")
                current.instances.append(Instance(positional[0].lower(), [n.lower() for n in positional[1:-1]],
                                                  positional[-1].lower(), params))
            elif current:
                raise SchematicError(f"unexpected line in {current.name}: {line!r}")
    if current:
        raise SchematicError(f".subckt {current.name} has no .ends")
    return found


def flatten(subcircuits, top):
    """The kit devices under top, by path such as xpeak2.xcross_p, with nets named from top's ports."""
    if top not in subcircuits:
        raise SchematicError(f"no subcircuit {top}")
    devices = {}

    def walk(cell, prefix, netmap, scope):
        for instance in cell.instances:
            path = prefix + instance.name
            nodes = [netmap.get(node, prefix + node) for node in instance.nodes]
            if instance.cell in KIT_DEVICES:
                terminals = KIT_DEVICES[instance.cell]
                if len(nodes) != len(terminals):
                    raise SchematicError(f"{path}: {len(nodes)} nodes for {instance.cell}")
                sizes = {key: value(text, scope) for key, text in instance.params.items()}
                device = Device(path, instance.cell, dict(zip(terminals, nodes)))
                device.w, device.l = sizes.get("w", 0.0) * 1e6, sizes.get("l", 0.0) * 1e6
                device.ng = int(round(sizes.get("ng", 1)))
                if device.w <= 0 or device.l <= 0:
                    raise SchematicError(f"{path}: no w or l")
                devices[path] = device
            elif instance.cell in subcircuits:
                child = subcircuits[instance.cell]
                if len(nodes) != len(child.ports):
                    raise SchematicError(f"{path}: {len(nodes)} nodes for {child.name}")
                inner = dict(child.defaults)
                inner.update({key: value(text, scope) for key, text in instance.params.items()})
                walk(child, path + ".", dict(zip(child.ports, nodes)), inner)
            else:
                raise SchematicError(f"{path}: unknown cell {instance.cell}")

    cell = subcircuits[top]
    walk(cell, "", {port: port for port in cell.ports}, dict(cell.defaults))
    return devices


def read(paths, top):
    """(ports of top, {path: Device}) from the SPICE files."""
    subcircuits = read_subcircuits([open(path).read() for path in paths])
    devices = flatten(subcircuits, top)
    return subcircuits[top].ports, devices
