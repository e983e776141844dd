# ---------------------------------------------------------------- #
# oppoint.py  netlist reading and operating-point arithmetic       #
# ---------------------------------------------------------------- #
import math
import re

import numpy as np

import spice_netlist

from .checks import MeasureError, finite_number, positive_number

MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")
NOISE_LINE = re.compile(r"^\s*(onoise_\S.*?)\s=\s(\S+)\s*$")
NOISE_AGREEMENT = 0.01


# ---------------------------------------------------------------- netlists
def subcircuits(text):
    """Every .subckt of a SPICE text, with its ports and its instances by lower-case name."""
    try:
        return spice_netlist.subcircuits([text], kinds="xrcmvi")
    except spice_netlist.NetlistError as error:
        raise MeasureError(str(error)) from error


def subcircuit(text, name):
    found = subcircuits(text)
    if name.casefold() not in found:
        raise MeasureError(f"no subcircuit {name}")
    return found[name.casefold()]


def without_instances(text, name, instances):
    """The text with the named instances of one subcircuit removed, continuation lines included."""
    cell = subcircuit(text, name)
    missing = [instance for instance in instances if instance.casefold() not in cell.instances]
    if missing or not instances:
        raise MeasureError(f"{name} has no instance {', '.join(missing) or '(none asked)'}")
    dropped = {number for instance in instances for number in cell.instances[instance.casefold()].lines}
    return "\n".join(line for number, line in enumerate(text.splitlines()) if number not in dropped) + "\n"


def resolve(found, top, path):
    """The instance at a dotted path (xcore.xstage1.xcs_p) below subcircuit top."""
    cell = found.get(top.casefold())
    if cell is None:
        raise MeasureError(f"no subcircuit {top}")
    names = path.casefold().split(".")
    for depth, name in enumerate(names):
        if name not in cell.instances:
            raise MeasureError(f"{cell.name} has no instance {name} (path {path})")
        instance = cell.instances[name]
        if depth == len(names) - 1:
            return instance
        cell = found.get(instance.model)
        if cell is None:
            raise MeasureError(f"{instance.name} in path {path} is a {instance.model}, not a subcircuit of the netlist")
    raise MeasureError("an empty path")


def couplings(cell, ports=("p", "n"), model="cap_cmim"):
    """The instances that touch the cell's signal ports, which must all be coupling capacitors."""
    touching = [instance for instance in cell.instances.values() if set(instance.nodes) & set(ports)]
    if len(touching) != len(ports):
        raise MeasureError(f"{cell.name}: {len(touching)} instances touch ports {', '.join(ports)}, not {len(ports)}")
    for instance in touching:
        if instance.model != model:
            raise MeasureError(f"{cell.name}: {instance.name} on a signal port is {instance.model}, not {model}")
    return {port: next(instance for instance in touching if port in instance.nodes) for port in ports}


# ---------------------------------------------------------------- arithmetic
def finite_complex(value, name):
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iufc":
        raise MeasureError(f"{name} is not a single number")
    value = complex(array)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{name} is not finite")
    return value


def margin_mv(vds, vdss):
    """Drain voltage above saturation, both in PSP's own sign (VSD for a PMOS)."""
    vds = finite_number(vds, "vds")
    vdss = finite_number(vdss, "vdss")
    if vdss < 0:
        raise MeasureError(f"vdss {vdss} V is negative")
    return 1000 * (vds - vdss)


def deviation_pct(value, reference):
    value = finite_number(value, "value")
    reference = finite_number(reference, "reference")
    if reference == 0:
        raise MeasureError("the reference is zero")
    return 100 * (value / reference - 1)


def cancellation_ratio(gm_cross, gm_cg, g_load):
    gm_cross = positive_number(gm_cross, "gm_cross")
    loss = positive_number(gm_cg, "gm_cg") + positive_number(g_load, "g_load")
    return gm_cross / loss


def side_impedance(v_plus, v_minus, current):
    """Half the differential impedance, for a drive of +current into plus and out of minus."""
    current = finite_complex(current, "current")
    if current == 0:
        raise MeasureError("no drive current")
    return (finite_complex(v_plus, "v_plus") - finite_complex(v_minus, "v_minus")) / current / 2


def inductance_h(impedance, freq):
    impedance = finite_complex(impedance, "impedance")
    return impedance.imag / (2 * math.pi * positive_number(freq, "freq"))


def phase_deg(impedance):
    impedance = finite_complex(impedance, "impedance")
    if impedance == 0:
        raise MeasureError("a zero impedance has no phase")
    return math.degrees(math.atan2(impedance.imag, impedance.real))


def shunt_capacitance_f(current_plus, current_minus, v_plus, v_minus, freq):
    """Shunt capacitance per side of a differential port from its two node voltages and currents."""
    difference = finite_complex(v_plus, "v_plus") - finite_complex(v_minus, "v_minus")
    if difference == 0:
        raise MeasureError("no differential voltage at the port")
    admittance = (finite_complex(current_plus, "current_plus") - finite_complex(current_minus, "current_minus")) / difference
    return admittance.imag / (2 * math.pi * positive_number(freq, "freq"))


def worst(values, larger_is_worse=True):
    """Key and value of the worst entry of a mapping."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    checked = {key: finite_number(value, f"value at {key}") for key, value in values.items()}
    pick = max if larger_is_worse else min
    key = pick(checked, key=checked.get)
    return key, checked[key]


# ---------------------------------------------------------------- mismatch
def kit_mismatch(text):
    """One-sigma mismatch parameters of sg13_lv MOS from the kit's mismatch parameter file."""
    found = {}
    for kind, key, value in re.findall(r"(?im)^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)\s*$", text):
        try:
            found[(kind.casefold(), key.casefold())] = float(value)
        except ValueError as error:
            raise MeasureError(f"mismatch parameter {kind} {key} = {value!r} is not a number") from error
    wanted = [(kind, key) for kind in ("nmos", "pmos") for key in MISMATCH_KEYS]
    missing = [f"{kind} {key}" for kind, key in wanted if (kind, key) not in found]
    if missing:
        raise MeasureError(f"the kit's mismatch file lacks {', '.join(missing)}")
    return {pair: positive_number(found[pair], f"{pair[0]} {pair[1]}") for pair in wanted}


def three_sigma(sigmas, kind, w, l, mult, stronger):
    """Instance values at 3 sigma of the kit's mismatch, stronger (more current) or weaker.

    The kit draws delvto and factuo with sigma scaled by 1/sqrt(m w l) in square microns, and
    w and l with a fixed sigma each.
    """
    if kind not in ("nmos", "pmos"):
        raise MeasureError(f"kind {kind!r} is neither nmos nor pmos")
    w = positive_number(w, "w")
    l = positive_number(l, "l")
    area_um2 = positive_number(mult, "mult") * w * l * 1e12
    sign = 1 if stronger else -1
    return {
        "delvto": -sign * 3 * sigmas[(kind, "delvto")] / math.sqrt(area_um2),
        "factuo": 1 + sign * 3 * sigmas[(kind, "factuo")] / math.sqrt(area_um2),
        "w": w + sign * 3 * sigmas[(kind, "dw")],
        "l": l - sign * 3 * sigmas[(kind, "dl")],
    }


def copy_error_pct(sigmas, kind, area_um2, gm_over_id):
    """Current error of a bias copy at 3 sigma of threshold mismatch, in percent.

    area_um2 is the gate area of the whole copy, its repeated instances added up.
    """
    if kind not in ("nmos", "pmos"):
        raise MeasureError(f"kind {kind!r} is neither nmos nor pmos")
    area_um2 = positive_number(area_um2, "gate area")
    gm_over_id = positive_number(gm_over_id, "gm/Id")
    return 100 * 3 * sigmas[(kind, "delvto")] / math.sqrt(area_um2) * gm_over_id


# ---------------------------------------------------------------- noise
def noise_contributions(text):
    """Output noise densities (V/sqrt(Hz)) of ngspice's noise1 plot, printed one to a line."""
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError as error:
            raise MeasureError(f"noise line {line.strip()!r} is not numeric") from error
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise line {line.strip()!r} is not a finite density")
        # PSP names two of its sources alike (flicker), so powers under one name add
        found[match[1]] = math.hypot(found.get(match[1], 0.0), value)
    if "onoise_spectrum" not in found:
        raise MeasureError("no onoise_spectrum among the printed noise vectors")
    return found


def device_totals(contributions):
    """Each device's total output noise; a device's parts carry its name and a suffix.

    The squares of the totals must add up to onoise_spectrum squared, or the split is wrong.
    """
    total = contributions["onoise_spectrum"]
    names = [name for name in contributions if name != "onoise_spectrum"]
    devices = {name: contributions[name] for name in names
               if not any(other != name and name.startswith(other + "_") for other in names)}
    if not devices:
        raise MeasureError("no device noise contributions")
    power = sum(value ** 2 for value in devices.values())
    if total <= 0 or abs(power / total ** 2 - 1) > NOISE_AGREEMENT:
        raise MeasureError(f"device noise powers add to {power:.4g} V^2/Hz, onoise_spectrum gives {total ** 2:.4g}")
    return devices


def noise_fraction(devices, total, path):
    """Share of the output noise power from the devices under one instance path."""
    prefix = re.compile(rf"^onoise_[a-z]+\.{re.escape(path.casefold())}\.", re.IGNORECASE)
    inside = [value ** 2 for name, value in devices.items() if prefix.match(name)]
    if not inside:
        raise MeasureError(f"no noise contribution under {path}")
    total = positive_number(total, "onoise_spectrum")
    return sum(inside) / total ** 2
