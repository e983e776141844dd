# ---------------------------------------------------------------- #
# oppoint.py  headroom, tank, noise and mismatch tables            #
# ---------------------------------------------------------------- #

import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import rfdeck
import sparams
from measure import band, ngspice, noise, oppoint, trim
from measure.checks import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CONFIG = ROOT / "signoff/gonpeak.toml"
RUNS = ROOT / "build/oppoint"
WORKERS = 2

# ---------------------------------------------------------------- conditions and design targets
CODES = (0, 8, 15)
REFERENCE_CODE = 8
MISMATCH_CODES = (0, 15)
MISMATCH_CORNERS = ("fast_cold", "slow_cold")
NOISE_CORNER = "typ"
TESTER_VDD = 1.2
TESTER_TEMP = 27
LOW_SUPPLY_CASE = "typ_1v08"
HIGH_SUPPLY_CASE = "typ_1v32"

CIN_FREQ = 4e9
L_FREQ = 4e9
PHASE_FREQS = (3.1e9, 4.8e9)
NOISE_FREQ = 4.8e9
SDD21_FREQ = 4.8e9
SOURCE_OHMS = 50
BUFFER_GATE_ROOM = 0.15

HEADROOM_MV = {"slow_cold": 100, LOW_SUPPLY_CASE: 100}
HEADROOM_OTHER_MV = 50
L_LIMIT_PCT = 5
STAGE_CURRENT_PCT = 10
COPY_ERROR_PCT = 10
RATIO_LIMIT = 0.8
GM1_LIMIT_PCT = 10
CIN_LIMIT_PF = {"typ": 0.50}
CIN_OTHER_PF = 0.59
SHARE_LIMIT = 0.2
LIFT_TARGET_DB = {"typ": 2.0}

# ---------------------------------------------------------------- netlist names
PEAKS = {"xpeak1": "stage 1", "xpeak2": "stage 2"}
TUNE = "xtune_p"
COMMON_GATE = {"p": "xcg_p", "n": "xcg_n"}
CROSS = {"p": "xcross_p", "n": "xcross_n"}
STRONGER_SIDE = "p"
STACK = [("stage 1 PMOS load", "xcore.xstage1.xload_p"),
         ("stage 1 common source", "xcore.xstage1.xcs_p"),
         ("stage 2 common source", "xcore.xstage2.xcs_p"),
         ("buffer follower", "xbuffer.xfollow_p"),
         ("buffer sink", "xbuffer.xsink_p")]
STAGE1_GM = "xcore.xstage1.xcs_p"
# resistors and devices whose conductance loads each inductor's node
LOADS = {"xpeak1": (["xcore.xstage1.xfb_p"], ["xcore.xstage1.xcs_p", "xcore.xstage1.xload_p"]),
         "xpeak2": (["xcore.xstage2.xload_p"], [])}
STAGE1_FEEDBACK = "xcore.xstage1.xfb_p"
# mirror devices of bias_gen and the DAC replica; repeated instances (xvb_diode1 to 6) form one copy.
# vbg's replica sets a voltage, the followers' gate level, and is left out.
BIAS_COPY = re.compile(r"^x(core|stage|ib|vb|vbn|vbp)_(p_|n_)?(left|right|copy|diode|feed|mirror)\d*$")
DAC_REPLICA = "xdac.xreplica"
INNER = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rppd": "nr1"}
KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def passives(self):
        return (self.process, self.res, self.cap, self.hbt)

    @property
    def label(self):
        return f"{self.name}: {self.process}, {self.res} passives, {self.vdd:.2f} V, {self.temp:g} C"


@dataclass
class Job:
    corner: Corner
    pick: bool = False
    code: int = None
    sdd21: bool = False
    noise: bool = False
    mismatch: bool = False


# ---------------------------------------------------------------- configuration
def configuration():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
               for entry in limits["corner"]]
    names = [corner.name for corner in corners]
    if NOISE_CORNER not in names or not set(MISMATCH_CORNERS) <= set(names):
        raise MeasureError(f"the limits file lacks a corner among {NOISE_CORNER}, {', '.join(MISMATCH_CORNERS)}")
    typical = corners[names.index(NOISE_CORNER)]
    low, high = min(corner.vdd for corner in corners), max(corner.vdd for corner in corners)
    corners += [replace(typical, name=LOW_SUPPLY_CASE, vdd=low), replace(typical, name=HIGH_SUPPLY_CASE, vdd=high)]

    own = {cell["name"]: cell["schematic"] for cell in config.get("cell", []) if "schematic" in cell}
    files = []
    for cell in config["library"]["cells"]:
        listed = own.get(cell, config["library"]["schematic"].format(cell=cell))
        files += [listed] if isinstance(listed, str) else listed
    spice = config.get("spice", {})
    includes = [os.path.expandvars(path) for path in spice.get("include", [])]
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell] + (["library"] if "layout" in config["library"] else [])
    return corners, [ROOT / path for path in files], spice.get("options", ""), includes, drawn


def header(corner, options, includes):
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = [f"* {corner.name}"]
    lines += [f".lib {MODELS}/corner{kind}.lib {section}" for kind, section in
              (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
               ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{dio}"))]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed=1 {options}",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n"


class Design:
    """What the tables need from spice/: the inductors, their devices and the stage devices."""

    def __init__(self, files):
        self.files = files
        text = "".join(path.read_text() for path in [*files, ROOT / "spice/gonpeak.sp"])
        self.found = oppoint.subcircuits(text)
        self.peaks = {name: oppoint.resolve(self.found, "gonpeak", f"xcore.{name}") for name in PEAKS}
        self.cells = {}
        self.devices = {}
        for name, instance in self.peaks.items():
            cell = self.found.get(instance.model)
            if cell is None:
                raise MeasureError(f"{name} is a {instance.model}, which spice/ does not define")
            if set(cell.ports) != {"p", "n", "vtune", "pd", "vdd", "vss"}:
                raise MeasureError(f"{cell.name} has ports {' '.join(cell.ports)}, not p n vtune pd vdd vss")
            self.cells[name] = cell
            # the power-down clamps (gate on pd) are off while awake
            self.devices[name] = [device.name for device in cell.instances.values()
                                  if device.model in KIND and device.nodes[1] != "pd"]
            for wanted in [TUNE, *COMMON_GATE.values(), *CROSS.values()]:
                if wanted not in self.devices[name]:
                    raise MeasureError(f"{cell.name} has no device {wanted}")
        self.stack = [(label, path, self.model(path)) for label, path in STACK]
        bias = oppoint.resolve(self.found, "gonpeak", "xbias").model
        self.copies = [f"xbias.{name}" for name, device in self.found[bias].instances.items()
                       if device.model in KIND and BIAS_COPY.match(name)] + [DAC_REPLICA]
        if len(self.copies) < 2:
            raise MeasureError("bias_gen has no mirror device named as a copy, diode or core device")
        for path in self.copies:
            self.model(path)
        for path in [STAGE1_GM, STAGE1_FEEDBACK, *(path for resistors, devices in LOADS.values() for path in resistors + devices)]:
            self.model(path)

    def model(self, path):
        instance = oppoint.resolve(self.found, "gonpeak", path)
        if instance.model not in INNER:
            raise MeasureError(f"{path} is a {instance.model}, not an sg13_lv MOS or rppd")
        return instance.model

    def write_netlists(self, folder):
        """cells.spice as in spice/, and cells_open.spice with the inductors' coupling capacitors removed."""
        (folder / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in self.files))
        changed = {}
        for cell in {cell.name: cell for cell in self.cells.values()}.values():
            source = next((path for path in self.files if cell.name in oppoint.subcircuits(path.read_text())), None)
            if source is None:
                raise MeasureError(f"no file of spice/ defines {cell.name}")
            text = changed.get(source, source.read_text())
            changed[source] = oppoint.without_instances(text, cell.name, [i.name for i in oppoint.couplings(cell).values()])
        lines = []
        for path in self.files:
            if path in changed:
                copy = folder / f"open_{path.name}"
                copy.write_text(changed[path])
                path = copy
            lines.append(f'.include "{path}"\n')
        (folder / "cells_open.spice").write_text("".join(lines))

    def probe(self, path, quantity):
        return f"@n.xdut.{path}.{INNER[self.model_at(path)]}[{quantity}]"

    def model_at(self, path):
        parts = path.split(".")
        if len(parts) == 3 and parts[1] in self.cells:
            return self.cells[parts[1]].instances[parts[2]].model
        return self.model(path)


def device_path(peak, device):
    return f"xcore.{peak}.{device}"


# ---------------------------------------------------------------- runs
def prepare(folder, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    startup = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(startup + "\nset num_threads=1\nset numdgt=10\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def printed(log, names, what):
    try:
        return ngspice.values(log, names)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from error


def lets(prefix, expressions):
    """ngspice lines that name and print each expression as prefix_index."""
    lines = []
    for index, expression in enumerate(expressions):
        lines += [f"let {prefix}_{index} = {expression}", f"print {prefix}_{index}"]
    return lines


def complex_lets(prefix, expressions):
    return lets(prefix, [f"{part}({expression})" for expression in expressions for part in ("real", "imag")])


def read_lets(values, prefix, count):
    return [values[f"{prefix}_{index}"] for index in range(count)]


def read_complex(values, prefix, count):
    parts = read_lets(values, prefix, 2 * count)
    return [complex(parts[2 * index], parts[2 * index + 1]) for index in range(count)]


def op_probes(design):
    """Operating-point quantities by key; the key is (path, quantity) or a node name."""
    probes = {}
    for peak, cell in design.cells.items():
        for device in design.devices[peak]:
            for quantity in ("vds", "vdss", "ids", "gm", "w", "l", "mult"):
                probes[(device_path(peak, device), quantity)] = design.probe(device_path(peak, device), quantity)
        for node in sorted({node for device in cell.instances.values() for node in device.nodes} - set(cell.ports)):
            if not node.endswith("_n"):
                probes[(peak, node)] = f"v(xdut.xcore.{peak}.{node})"
    for _, path, _ in design.stack:
        for quantity in ("vds", "vdss", "ids"):
            probes[(path, quantity)] = design.probe(path, quantity)
    probes[(STAGE1_GM, "gm")] = design.probe(STAGE1_GM, "gm")
    for path in design.copies:
        for quantity in ("gm", "ids", "w", "l", "mult"):
            probes[(path, quantity)] = design.probe(path, quantity)
    for resistors, devices in LOADS.values():
        for path in resistors:
            probes[(path, "r_ac")] = design.probe(path, "r_ac")
        for path in devices:
            probes[(path, "gds")] = design.probe(path, "gds")
    for node in ("vdd", "xdut.vbg", "xdut.vtune", "xdut.pd"):
        probes[node] = f"v({node})"
    probes["supply"] = "-i(vdd)"
    return probes


INPUT_NODES = ("src_p", "src_n", "inp", "inn")


def operating_points(folder, header_path, design, netlist):
    """Operating point and 4 GHz input admittance of the macro at each code."""
    probes = op_probes(design)
    keys = list(probes)
    lines = []
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "op", *lets(f"k{code}", probes.values()),
                  f"ac lin 1 {CIN_FREQ:g} {CIN_FREQ:g}", *complex_lets(f"a{code}", [f"v({node})" for node in INPUT_NODES])]
    deck = f"* operating point\n{rfdeck.macro(header_path, netlist, 'source', 'loads')}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    log = rfdeck.run(folder, "op", deck)
    names = [f"k{code}_{index}" for code in CODES for index in range(len(keys))]
    names += [f"a{code}_{index}" for code in CODES for index in range(2 * len(INPUT_NODES))]
    values = printed(log, names, "operating point")
    result = {}
    for code in CODES:
        point = dict(zip(keys, read_lets(values, f"k{code}", len(keys))))
        source_p, source_n, inp, inn = read_complex(values, f"a{code}", len(INPUT_NODES))
        point["cin"] = oppoint.shunt_capacitance_f((source_p - inp) / SOURCE_OHMS, (source_n - inn) / SOURCE_OHMS,
                                                   inp, inn, CIN_FREQ)
        result[code] = point
    return result


def cells_alone(folder, header_path, design, points, netlist):
    """Each inductor alone at the macro's vtune and pd, driven differentially at p and n."""
    lines = [f'* active inductors alone\n.include "{header_path}"\n.include "{netlist}"',
             "vdd vdd 0 {vdd}", "vtune vtune 0 dc 0", "vpd pd 0 dc 0"]
    for peak, instance in design.peaks.items():
        cell = design.cells[peak]
        nodes = {"p": f"{peak}_p", "n": f"{peak}_n", "vtune": "vtune", "pd": "pd", "vdd": "vdd", "vss": "0"}
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        lines += [f"v{peak}_p {peak}_p 0 dc 0 ac 0.5", f"v{peak}_n {peak}_n 0 dc 0 ac 0.5 180",
                  f"{peak} {' '.join(nodes[port] for port in cell.ports)} {cell.name} {params}"]
    control = []
    ports = {peak: [coupling.nodes[1] if coupling.nodes[0] == side else coupling.nodes[0]
                    for side, coupling in oppoint.couplings(cell).items()] for peak, cell in design.cells.items()}
    signals = [expression for peak in design.peaks for expression in
               (f"v({peak}_p)", f"v({peak}_n)", f"v({peak}.{ports[peak][0]})", f"v({peak}.{ports[peak][1]})", f"-i(v{peak}_p)")]
    tunes = [f"@n.{peak}.{TUNE}.{INNER[design.cells[peak].instances[TUNE].model]}[ids]" for peak in design.peaks]
    frequencies = sorted({L_FREQ, *PHASE_FREQS})
    for code in CODES:
        control += [f"alter vtune dc = {points[code]['xdut.vtune']:.10g}", f"alter vpd dc = {points[code]['xdut.pd']:.10g}",
                    "op", *lets(f"t{code}", tunes)]
        for index, freq in enumerate(frequencies):
            control += [f"ac lin 1 {freq:g} {freq:g}", *complex_lets(f"z{code}_{index}", signals)]
    deck = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    log = rfdeck.run(folder, "cells", deck)
    names = [f"t{code}_{index}" for code in CODES for index in range(len(tunes))]
    names += [f"z{code}_{index}_{part}" for code in CODES for index in range(len(frequencies)) for part in range(2 * len(signals))]
    values = printed(log, names, "inductors alone")
    result = {}
    for code in CODES:
        for number, peak in enumerate(design.peaks):
            tune = values[f"t{code}_{number}"]
            macro = points[code][(device_path(peak, TUNE), "ids")]
            # the cell alone must sit where it sits in the macro
            if abs(oppoint.deviation_pct(tune, macro)) > 1:
                raise MeasureError(f"{peak} alone draws {tune:.4g} A in {TUNE} at code {code}, in the macro {macro:.4g} A")
            entry = {}
            for index, freq in enumerate(frequencies):
                node_p, node_n, port_p, port_n, current = read_complex(values, f"z{code}_{index}", len(signals))[5 * number:5 * number + 5]
                entry[freq] = (oppoint.side_impedance(node_p, node_n, current), oppoint.side_impedance(port_p, port_n, current))
            result[(peak, code)] = {
                "inductance": oppoint.inductance_h(entry[L_FREQ][1], L_FREQ),
                "phase": {freq: oppoint.phase_deg(entry[freq][0]) for freq in PHASE_FREQS},
            }
    return result


def pick(folder, header_text, netlist):
    """The code the tester keeps at 1.2 V and 27 C, as the sparams bench picks it."""
    swept = sparams.sweep_codes(folder, rfdeck.tester_header(header_text), netlist, "pick", range(16))
    return trim.pick_code({code: band.edge_difference_db(freq, dd[:, 1, 0]) for code, (freq, dd) in swept.items()})


def sdd21_at_top(folder, header_text, netlist, name, code):
    freq, dd = sparams.sweep_codes(folder, header_text, netlist, name, [code])[code]
    if abs(freq[-1] - SDD21_FREQ) > 1e3:
        raise MeasureError(f"{name} ends at {freq[-1]:.4g} Hz, not {SDD21_FREQ:.4g} Hz")
    return float(band.db(dd[-1, 1, 0]))


def noise_share(folder, header_path, netlist, code):
    """Noise factor at 4.8 GHz and the stage-1 inductor's part of it, from per-device noise."""
    deck = (f"* noise contributions\n{rfdeck.macro(header_path, netlist, 'source', 'loads')}\n.control\n"
            f"alterparam code={code}\nreset\nac lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}\n"
            + "\n".join(complex_lets("g", ["v(outp)-v(outn)"]))
            + f"\nnoise v(outp,outn) vsource lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g} 1\nsetplot noise1\nprint all\n.endc\n.end\n")
    log = rfdeck.run(folder, "noise", deck)
    # KLU breaks .noise, so the run must show the sparse solver
    if "Using SPARSE" not in log:
        raise MeasureError("the noise run did not use ngspice's sparse solver")
    gain = read_complex(printed(log, ["g_0", "g_1"], "noise gain"), "g", 1)[0]
    contributions = oppoint.noise_contributions(log)
    total = contributions["onoise_spectrum"]
    devices = oppoint.device_totals(contributions)
    factor = 10 ** (float(noise.noise_figure_db_from_spectrum(total, gain)) / 10)
    cell = oppoint.noise_fraction(devices, total, f"xdut.xcore.{next(iter(PEAKS))}")
    feedback = oppoint.noise_fraction(devices, total, f"xdut.{STAGE1_FEEDBACK}")
    if feedback <= 0:
        raise MeasureError("the stage-1 feedback rppd makes no noise in .noise")
    return {"factor": factor, "share": factor * cell, "feedback": factor * feedback, "devices": len(devices)}


def mismatch(folder, header_path, design, netlist, points, sigmas):
    """Cancellation ratio with 3 sigma on each cross pair, one side stronger and the other weaker."""
    offsets = {}
    for peak in design.peaks:
        for side, device in CROSS.items():
            path = device_path(peak, device)
            geometry = [points[REFERENCE_CODE][(path, quantity)] for quantity in ("w", "l", "mult")]
            offsets[(peak, side)] = oppoint.three_sigma(sigmas, KIND[design.model_at(path)], *geometry, stronger=side == STRONGER_SIDE)
    alters = [f"alter {design.probe(device_path(peak, CROSS[side]), key)} = {value:.10g}"
              for (peak, side), values in offsets.items() for key, value in values.items()]
    probes = {}
    for peak in design.peaks:
        for side in ("p", "n"):
            probes[(peak, side, "cross")] = design.probe(device_path(peak, CROSS[side]), "gm")
            probes[(peak, side, "cg")] = design.probe(device_path(peak, COMMON_GATE[side]), "gm")
            for key in offsets[(peak, side)]:
                probes[(peak, side, key)] = design.probe(device_path(peak, CROSS[side]), key)
    for resistors, devices in LOADS.values():
        for path in resistors:
            probes[(path, "r_ac")] = design.probe(path, "r_ac")
        for path in devices:
            probes[(path, "gds")] = design.probe(path, "gds")
    keys = list(probes)
    lines = []
    for code in MISMATCH_CODES:
        # reset undoes every alter, so the offsets follow it
        lines += [f"alterparam code={code}", "reset", *alters, "op", *lets(f"m{code}", probes.values())]
    deck = f"* cross-pair mismatch\n{rfdeck.macro(header_path, netlist, 'source', 'loads')}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    log = rfdeck.run(folder, "mismatch", deck)
    values = printed(log, [f"m{code}_{index}" for code in MISMATCH_CODES for index in range(len(keys))], "mismatch")
    result = {"offsets": offsets}
    for code in MISMATCH_CODES:
        point = dict(zip(keys, read_lets(values, f"m{code}", len(keys))))
        for (peak, side), wanted in offsets.items():
            for key, value in wanted.items():
                if not math.isclose(point[(peak, side, key)], value, rel_tol=1e-6):
                    raise MeasureError(f"{peak} {CROSS[side]} {key} reads {point[(peak, side, key)]:.6g}, not {value:.6g}")
            nominal = points[code][(device_path(peak, CROSS[side]), "gm")]
            if (point[(peak, side, "cross")] > nominal) != (side == STRONGER_SIDE):
                raise MeasureError(f"the offset on {peak} {CROSS[side]} moved its gm the wrong way at code {code}")
        result[code] = point
    return result


def load_conductance(point, peak):
    resistors, devices = LOADS[peak]
    return sum(1 / point[(path, "r_ac")] for path in resistors) + sum(point[(path, "gds")] for path in devices)


def run(job, design, options, includes, sigmas):
    started = time.monotonic()
    folder = RUNS / job.corner.name
    header_text = header(job.corner, options, includes)
    header_path = prepare(folder, header_text)
    netlist = RUNS / "cells.spice"
    result = {"op": operating_points(folder, header_path, design, netlist)}
    result["cells"] = cells_alone(folder, header_path, design, result["op"], netlist)
    if job.pick:
        job.code = pick(folder, header_text, netlist)
    result["code"] = job.code
    if job.sdd21:
        result["sdd21"] = (sdd21_at_top(folder, header_text, netlist, "sdd21", job.code),
                           sdd21_at_top(folder, header_text, RUNS / "cells_open.spice", "sdd21_open", job.code))
    if job.noise:
        result["noise"] = noise_share(folder, header_path, netlist, job.code)
    if job.mismatch:
        result["mismatch"] = mismatch(folder, header_path, design, netlist, result["op"], sigmas)
    print(f"oppoint: {job.corner.name} done in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    return result


# ---------------------------------------------------------------- printing
def table(columns, rows, indent="  "):
    """columns: (title, align) with align < or >; rows: lists of strings."""
    widths = [max(len(title), *(len(row[index]) for row in rows)) for index, (title, _) in enumerate(columns)]
    def line(cells):
        return indent + "  ".join(cell.ljust(width) if align == "<" else cell.rjust(width)
                                  for cell, width, (_, align) in zip(cells, widths, columns)).rstrip()
    print(line([title for title, _ in columns]))
    for row in rows:
        print(line(row))


def status(misses):
    return "MISS " + ", ".join(misses) if misses else "ok"


def headroom_limit(corner):
    return HEADROOM_MV.get(corner.name, HEADROOM_OTHER_MV)


def print_headroom(corners, results, design):
    print("\n1 Headroom")
    print("\nMargin is VDS, or VSD for a PMOS, less PSP's vdss, at codes 0, 8 and 15. The buffer's gate row")
    print(f"is vdd - {BUFFER_GATE_ROOM:.2f} V - vbg with target 0. The power-down clamps are off while awake and not listed.")
    codes = [str(code) for code in CODES]
    for number, corner in enumerate(corners, start=1):
        points = results[corner.name]["op"]
        limit = headroom_limit(corner)
        print(f"\n1.{number} {corner.label}, target {limit} mV")
        rows = []
        entries = [(f"{peak} {device}", device_path(peak, device), limit) for peak in design.peaks for device in design.devices[peak]]
        entries += [(label, path, limit) for label, path, _ in design.stack]
        for label, path, bound in entries:
            margins = [oppoint.margin_mv(points[code][(path, "vds")], points[code][(path, "vdss")]) for code in CODES]
            currents = [1e6 * points[code][(path, "ids")] for code in CODES]
            misses = [f"code {code}" for code, margin in zip(codes, margins) if margin < bound]
            rows.append([label, *(f"{current:.0f}" for current in currents), *(f"{margin:.0f}" for margin in margins),
                         str(bound), status(misses)])
        gate = [1000 * (points[code]["vdd"] - BUFFER_GATE_ROOM - points[code]["xdut.vbg"]) for code in CODES]
        rows.append(["buffer gate vbg", "", "", "", *(f"{margin:.0f}" for margin in gate), "0",
                     status([f"code {code}" for code, margin in zip(codes, gate) if margin < 0])])
        table([("device", "<")] + [(f"I {code} (uA)", ">") for code in codes] + [(f"margin {code} (mV)", ">") for code in codes]
              + [("target (mV)", ">"), ("status", "<")], rows)
        for peak in design.peaks:
            nodes = sorted(key[1] for key in points[REFERENCE_CODE] if isinstance(key, tuple) and key[0] == peak)
            print(f"  {peak} nodes at code {REFERENCE_CODE}: "
                  + ", ".join(f"{node} {points[REFERENCE_CODE][(peak, node)]:.3f}" for node in nodes) + " V")
        print("  vtune " + ", ".join(f"{points[code]['xdut.vtune']:.3f}" for code in CODES) + " V, vbg "
              + f"{points[REFERENCE_CODE]['xdut.vbg']:.3f} V, supply current "
              + ", ".join(f"{1e3 * points[code]['supply']:.2f}" for code in CODES) + " mA at codes " + ", ".join(codes))


def print_inductance(rows_of, references, results, design):
    print("\n2 Tune current and inductance")
    print(f"\nL is the inductance per side at {L_FREQ / 1e9:g} GHz, Im(Z) / (2 pi f) of half the differential impedance")
    print("at the port nodes, behind the coupling capacitors. It is taken from an AC run of each cell alone, with")
    print("the sizes that lna_core gives it, at the vtune and pd of the macro's own operating point, driven at p and n.")
    print("Near the cell's own resonance this effective L grows large, and above it turns negative (capacitive).")
    print(f"The reference is the same process and passives at {TESTER_VDD:.2f} V and {TESTER_TEMP} C; the target, "
          f"{L_LIMIT_PCT} %, holds at code {REFERENCE_CODE}.\n")
    rows = []
    for name, corner in rows_of:
        reference = references[corner.passives]
        for peak in design.peaks:
            tunes = [1e6 * results[name]["op"][code][(device_path(peak, TUNE), "ids")] for code in CODES]
            values = [results[name]["cells"][(peak, code)]["inductance"] for code in CODES]
            base = [results[reference.name]["cells"][(peak, code)]["inductance"] for code in CODES]
            deviations = [oppoint.deviation_pct(value, ref) for value, ref in zip(values, base)]
            miss = abs(deviations[CODES.index(REFERENCE_CODE)]) > L_LIMIT_PCT
            rows.append([name, PEAKS[peak], *(f"{tune:.0f}" for tune in tunes), *(f"{1e9 * value:.3f}" for value in values),
                         reference.name, *(f"{deviation:+.1f}" for deviation in deviations), str(L_LIMIT_PCT),
                         status([f"code {REFERENCE_CODE}"] if miss else [])])
    codes = [str(code) for code in CODES]
    table([("corner", "<"), ("inductor", "<")] + [(f"I_tune {code} (uA)", ">") for code in codes]
          + [(f"L {code} (nH)", ">") for code in codes] + [("against", "<")]
          + [(f"dL {code} (%)", ">") for code in codes] + [("target (%)", ">"), ("status", "<")], rows)


def print_ratio(corners, results, design):
    print("\n3 Cancellation ratio")
    print(f"\nThe ratio is gm_cross / (gm_cg + G_load) on the p side. G_load is stage 1's feedback rppd and the")
    print("output conductances of its common source and PMOS load, and stage 2's rppd load. gm, gm_cg and")
    print(f"G_load are given at code {REFERENCE_CODE}.\n")
    rows = []
    for corner in corners:
        points = results[corner.name]["op"]
        for peak in design.peaks:
            def ratio(code):
                point = points[code]
                return oppoint.cancellation_ratio(point[(device_path(peak, CROSS["p"]), "gm")],
                                                  point[(device_path(peak, COMMON_GATE["p"]), "gm")], load_conductance(point, peak))
            ratios = [ratio(code) for code in CODES]
            point = points[REFERENCE_CODE]
            rows.append([corner.name, PEAKS[peak], f"{1e3 * point[(device_path(peak, CROSS['p']), 'gm')]:.2f}",
                         f"{1e3 * point[(device_path(peak, COMMON_GATE['p']), 'gm')]:.2f}", f"{1e3 * load_conductance(point, peak):.2f}",
                         *(f"{value:.3f}" for value in ratios), f"{RATIO_LIMIT:g}",
                         status([f"code {code}" for code, value in zip(CODES, ratios) if value > RATIO_LIMIT])])
    table([("corner", "<"), ("inductor", "<"), ("gm_cross (mS)", ">"), ("gm_cg (mS)", ">"), ("G_load (mS)", ">")]
          + [(f"ratio {code}", ">") for code in CODES] + [("target", ">"), ("status", "<")], rows)


def print_phase(corners, results, design):
    print("\n4 Impedance phase at the node")
    print("\nPhase of each cell's impedance at its stage node, coupling capacitor included. It must be positive")
    print("(inductive) across the band.\n")
    rows = []
    for corner in corners:
        for peak in design.peaks:
            phases = [(code, freq, results[corner.name]["cells"][(peak, code)]["phase"][freq]) for code in CODES for freq in PHASE_FREQS]
            rows.append([corner.name, PEAKS[peak], *(f"{phase:.1f}" for _, _, phase in phases),
                         status([f"code {code} {freq / 1e9:g} GHz" for code, freq, phase in phases if phase <= 0])])
    table([("corner", "<"), ("inductor", "<")] + [(f"{code} @{freq / 1e9:g} (deg)", ">") for code in CODES for freq in PHASE_FREQS]
          + [("status", "<")], rows)


def print_stage1(corners, results):
    print("\n5 Stage-1 transconductance and input capacitance")
    print(f"\ngm of one stage-1 common source at code {REFERENCE_CODE}, against typ (target {GM1_LIMIT_PCT} %), and the shunt")
    print(f"capacitance per side at the input pin at {CIN_FREQ / 1e9:g} GHz, pad included, from the AC admittance of the macro.\n")
    typical = results[NOISE_CORNER]["op"][REFERENCE_CODE][(STAGE1_GM, "gm")]
    rows = []
    for corner in corners:
        points = results[corner.name]["op"]
        gm = points[REFERENCE_CODE][(STAGE1_GM, "gm")]
        deviation = oppoint.deviation_pct(gm, typical)
        limit = CIN_LIMIT_PF.get(corner.name, CIN_OTHER_PF)
        caps = [1e12 * points[code]["cin"] for code in CODES]
        misses = ["gm"] if abs(deviation) > GM1_LIMIT_PCT else []
        misses += [f"C at code {code}" for code, cap in zip(CODES, caps) if cap > limit]
        rows.append([corner.name, f"{1e3 * gm:.1f}", f"{deviation:+.1f}", str(GM1_LIMIT_PCT), *(f"{cap:.3f}" for cap in caps),
                     f"{limit:.2f}", status(misses)])
    table([("corner", "<"), ("gm1 (mS)", ">"), ("against typ (%)", ">"), ("target (%)", ">")]
          + [(f"C_in {code} (pF)", ">") for code in CODES] + [("target (pF)", ">"), ("status", "<")], rows)


def print_noise(result):
    found = result["noise"]
    print("\n6 Stage-1 inductor's share of the noise factor")
    print(f"\nFrom .noise at {NOISE_FREQ / 1e9:g} GHz at {NOISE_CORNER}, trimmed code, with the noise-figure bench's balun-fed source at 290 K")
    print("and noiseless loads. The share is F times the part of the output noise power that the devices of")
    print(f"the stage-1 cell make ({found['devices']} devices report noise, and their powers add up to the total).")
    print("The stage-1 feedback rppd's share shows that the poly resistors make noise.\n")
    figure = 10 * math.log10(found["factor"])
    table([("corner", "<"), ("code", ">"), ("NF (dB)", ">"), ("F", ">"), ("F without cell", ">"), ("cell share", ">"),
           ("target", ">"), ("feedback rppd share", ">"), ("status", "<")],
          [[NOISE_CORNER, str(result["code"]), f"{figure:.2f}", f"{found['factor']:.3f}", f"{found['factor'] - found['share']:.3f}",
            f"{found['share']:.3f}", f"{SHARE_LIMIT:g}", f"{found['feedback']:.3f}",
            status(["share"] if found["share"] > SHARE_LIMIT else [])]])


def print_lift(corners, results):
    print("\n7 Lift of the inductors at the top of the band")
    print(f"\nSdd21 at {SDD21_FREQ / 1e9:g} GHz at the code the tester keeps at {TESTER_VDD:.2f} V and {TESTER_TEMP} C (picked "
          "as the sparams bench picks it),")
    print("against the same stages with both inductors' coupling capacitors removed. The target holds at typ.\n")
    rows = []
    for corner in corners:
        result = results[corner.name]
        with_cells, without = result["sdd21"]
        target = LIFT_TARGET_DB.get(corner.name)
        miss = target is not None and with_cells - without < target
        rows.append([corner.name, str(result["code"]), f"{with_cells:.2f}", f"{without:.2f}", f"{with_cells - without:+.2f}",
                     "" if target is None else f"{target:g}", status(["lift"] if miss else [])])
    table([("corner", "<"), ("code", ">"), ("Sdd21 (dB)", ">"), ("open couplings (dB)", ">"), ("lift (dB)", ">"),
           ("target (dB)", ">"), ("status", "<")], rows)


def print_mismatch(corners, results, design, sigmas):
    print("\n8 Cancellation ratio with cross-pair mismatch")
    print("\nThe kit draws sg13_lv mismatch per instance (the _mismatch library sections, which signoff loads with a")
    print("fixed seed for its samples): delvto and factuo with one sigma of K / sqrt(m W L in um^2), and W and L")
    print("with a fixed sigma. Its one-sigma values are:")
    for kind in ("nmos", "pmos"):
        print(f"  {kind}: delvto {1e3 * sigmas[(kind, 'delvto')]:.2f} mV um, factuo {100 * sigmas[(kind, 'factuo')]:.2f} % um, "
              f"W {1e9 * sigmas[(kind, 'dw')]:.0f} nm, L {1e9 * sigmas[(kind, 'dl')]:.0f} nm")
    print(f"Here each cross device gets all four at 3 sigma, {CROSS[STRONGER_SIDE]} towards more current and the other towards")
    print("less, set on the PSP instance by alter. The values below were applied and read back.\n")
    sample = results[MISMATCH_CORNERS[0]]["mismatch"]["offsets"]
    rows = [[PEAKS[peak], CROSS[side], f"{1e3 * values['delvto']:+.2f}", f"{values['factuo']:.4f}", f"{1e6 * values['w']:.4f}",
             f"{1e6 * values['l']:.4f}"] for (peak, side), values in sample.items()]
    table([("inductor", "<"), ("device", "<"), ("delvto (mV)", ">"), ("factuo", ">"), ("W (um)", ">"), ("L (um)", ">")], rows)
    print()
    rows = []
    for name in MISMATCH_CORNERS:
        result = results[name]
        for peak in design.peaks:
            for code in MISMATCH_CODES:
                point = result["mismatch"][code]
                nominal = result["op"][code]
                ratios = {side: oppoint.cancellation_ratio(point[(peak, side, "cross")], point[(peak, side, "cg")],
                                                           load_conductance(point, peak)) for side in ("p", "n")}
                before = oppoint.cancellation_ratio(nominal[(device_path(peak, CROSS["p"]), "gm")],
                                                    nominal[(device_path(peak, COMMON_GATE["p"]), "gm")], load_conductance(nominal, peak))
                side, highest = oppoint.worst(ratios)
                rows.append([name, PEAKS[peak], str(code), f"{before:.3f}", f"{1e3 * point[(peak, 'p', 'cross')]:.2f}",
                             f"{1e3 * point[(peak, 'n', 'cross')]:.2f}", f"{ratios['p']:.3f}", f"{ratios['n']:.3f}",
                             f"{highest:.3f} ({side})", f"{RATIO_LIMIT:g}", status(["ratio"] if highest > RATIO_LIMIT else [])])
    table([("corner", "<"), ("inductor", "<"), ("code", ">"), ("nominal", ">"), ("gm_cross p (mS)", ">"), ("gm_cross n (mS)", ">"),
           ("ratio p", ">"), ("ratio n", ">"), ("worst", ">"), ("target", ">"), ("status", "<")], rows)


def print_copies(corners, results, design, sigmas):
    print("\n9 Stage currents and bias copies")
    print(f"\nEach stage's current at code {REFERENCE_CODE} against typ (target {STAGE_CURRENT_PCT} %).\n")
    typical = results[NOISE_CORNER]["op"][REFERENCE_CODE]
    rows = []
    for corner in corners:
        point = results[corner.name]["op"][REFERENCE_CODE]
        deviations = [oppoint.deviation_pct(point[(path, "ids")], typical[(path, "ids")]) for _, path, _ in design.stack[1:]]
        misses = [label for (label, _, _), deviation in zip(design.stack[1:], deviations) if abs(deviation) > STAGE_CURRENT_PCT]
        rows.append([corner.name, *(f"{deviation:+.1f}" for deviation in deviations), str(STAGE_CURRENT_PCT), status(misses)])
    table([("corner", "<")] + [(f"{label} (%)", ">") for label, _, _ in design.stack[1:]] + [("target (%)", ">"), ("status", "<")], rows)
    print(f"\nEach mirror device of bias_gen, and the DAC replica, with its current error at 3 sigma of the kit's threshold")
    print(f"mismatch (3 K / sqrt(W L) times gm/Id at typ, code {REFERENCE_CODE}). Repeated instances count as one copy of")
    print(f"their summed area. The target is {COPY_ERROR_PCT} %. The replica diodes of vbg are not listed, because they set")
    print("the followers' gate level, not a current. Their 3 sigma offset moves the output level.\n")
    groups = {}
    for path in design.copies:
        groups.setdefault(re.sub(r"\d+$", "", path), []).append(path)
    rows = []
    for name, paths in groups.items():
        area = sum(1e12 * typical[(path, "mult")] * typical[(path, "w")] * typical[(path, "l")] for path in paths)
        current = sum(typical[(path, "ids")] for path in paths)
        gm = sum(typical[(path, "gm")] for path in paths)
        error = oppoint.copy_error_pct(sigmas, KIND[design.model_at(paths[0])], area, gm / current)
        rows.append([name, str(len(paths)), f"{area:.2f}", f"{1e6 * current:.0f}", f"{gm / current:.1f}", f"{error:.1f}",
                     str(COPY_ERROR_PCT), status(["error"] if error > COPY_ERROR_PCT else [])])
    table([("copy", "<"), ("instances", ">"), ("area (um2)", ">"), ("I (uA)", ">"), ("gm/Id (1/V)", ">"), ("3 sigma (%)", ">"),
           ("target (%)", ">"), ("status", "<")], rows)


# ---------------------------------------------------------------- main
def main():
    os.environ["PDK"] = "ihp-sg13g2"
    corners, files, options, includes, drawn = configuration()
    design = Design(files)
    sigmas = oppoint.kit_mismatch((MODELS / "sg13g2_moslv_mismatch.lib").read_text())
    if RUNS.exists():
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True)
    design.write_netlists(RUNS)

    # the tester's conditions for each process and passives
    references = {}
    jobs = {}
    for corner in corners:
        if corner.passives in references:
            continue
        tester = next((other for other in corners if other.passives == corner.passives
                       and other.vdd == TESTER_VDD and other.temp == TESTER_TEMP), None)
        if tester is None:
            tester = replace(corner, name=f"{corner.process}_{corner.res}_tester", vdd=TESTER_VDD, temp=TESTER_TEMP)
        references[corner.passives] = tester
        jobs[tester.name] = Job(tester, pick=True)
    for corner in corners:
        job = jobs.setdefault(corner.name, Job(corner))
        job.sdd21 = True
        job.noise = corner.name == NOISE_CORNER
        job.mismatch = corner.name in MISMATCH_CORNERS

    started = time.monotonic()
    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        first = {name: pool.submit(run, job, design, options, includes, sigmas) for name, job in jobs.items() if job.pick}
        results.update({name: future.result() for name, future in first.items()})
        for job in jobs.values():
            if not job.pick:
                job.code = results[references[job.corner.passives].name]["code"]
        rest = {name: pool.submit(run, job, design, options, includes, sigmas) for name, job in jobs.items() if not job.pick}
        results.update({name: future.result() for name, future in rest.items()})
    elapsed = time.monotonic() - started

    print("gonpeak operating-point tables, written by make oppoint (benches/oppoint.py) from the schematic in spice/.")
    print("The whole macro is simulated with its own bias_gen and tune_dac, the sequencer tied awake, the RF pads")
    print("and mixer load of the RF benches, 50 ohm sources and 50 ohm loads behind bias tees.")
    if drawn:
        print(f"signoff/gonpeak.toml names a layout for {', '.join(drawn)}; these tables still come from the schematic.")
    print("Each inductor's L comes from an AC run of the cell alone at the macro's vtune (section 2).")
    print(f"Run folders are under build/oppoint; {len(jobs)} runs on {WORKERS} processes took {elapsed:.0f} s.")
    print("Corners:")
    for corner in corners:
        print(f"  {corner.label}")
    print("References at the tester's conditions:")
    for reference in references.values():
        print(f"  {reference.label}, tester's code {results[reference.name]['code']}")

    print_headroom(corners, results, design)
    rows_of = [(corner.name, corner) for corner in corners]
    rows_of += [(reference.name, reference) for reference in references.values() if reference.name not in dict(rows_of)]
    print_inductance(rows_of, references, results, design)
    print_ratio(corners, results, design)
    print_phase(corners, results, design)
    print_stage1(corners, results)
    print_noise(results[NOISE_CORNER])
    print_lift(corners, results)
    print_mismatch(corners, results, design, sigmas)
    print_copies(corners, results, design, sigmas)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: oppoint: {error}")
