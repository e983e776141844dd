# ---------------------------------------------------------------- #
# model.py  fit the real-number model and check it at 4 GHz        #
# ---------------------------------------------------------------- #

import os
import pathlib
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import rfdeck
import spice_netlist
from measure import mixedmode, ngspice, noise
from measure import modelfit
from measure.checks import MeasureError

CODES          = range(16)
FIT_CODES      = (0, 3, 6, 9, 12, 15)
# The decks run side by side, one ngspice thread each: the core's fit codes in three decks, the
# tones in four and the transistor reference in two.
CORE_DECKS     = 3
TONE_DECKS     = 4
MACRO_DECKS    = 2
WORKERS        = 8
CORE_SWEEP     = "lin 15 2.5e9 6e9"
BLOCK_SWEEP    = "lin 9 3e9 5e9"
LOW_SWEEP      = "dec 10 1e5 2.5e9"
TONE_HZ        = 4e9
NOISE_HZ       = 4.8e9
DRIVES         = (0.004, 0.02, 0.04, 0.06, 0.08, 0.11, 0.15, 0.2)      # differential EMF, V peak
TONE_PERIODS   = 12
WINDOW_PERIODS = 4
BIAS_LINES     = ("vbp", "vb", "vbg", "vbn", "vtune")
SUPPLIES       = ("bias", "dac", "core", "buffer")
STATES         = {"pdown": (0, 0), "bias": (1, 0), "active": (1, 1)}
CORE_PORTS     = {"input": ("in_p", "in_n"), "stage1": ("mid_p", "mid_n"), "stage2": ("core_p", "core_n")}
PROBES         = ("mid_p", "mid_n")
PROBED         = "core_probed.spice"
MODEL          = rfdeck.ROOT / "rtl" / "gonpeak_model.sv"
SEQUENCER      = rfdeck.ROOT / "rtl" / "gonpeak_sequencer.sv"


# ---------------------------------------------------------------- #
# decks                                                            #
# ---------------------------------------------------------------- #
def probed_core(netlist_text):
    """lna_core as lna_core_probed, with the stage-1 outputs brought out as two more ports.

    The schematic and the extracted core both name the stage-1 outputs mid_p and mid_n, so
    the fits see the drawn core's own wiring wherever the netlist is extracted.
    """
    try:
        cells = spice_netlist.subcircuits([netlist_text], kinds=string.ascii_lowercase)
    except spice_netlist.NetlistError as error:
        raise MeasureError(f"the netlist cannot be read: {error}") from error
    core = cells.get("lna_core")
    if core is None:
        raise MeasureError("the netlist holds no lna_core subcircuit")
    if core.params:
        raise MeasureError("lna_core takes no parameters")

    nets = {node for instance in core.instances.values() for node in instance.nodes}
    for probe in PROBES:
        if probe in core.ports:
            raise MeasureError(f"{probe} is already a port of lna_core")
        if probe not in nets:
            raise MeasureError(f"lna_core has no net {probe} to probe")

    # Every card is copied as its own physical lines, so continued lines stay as written.
    lines = netlist_text.splitlines()
    numbers = sorted(number for card in [*core.instances.values(), *core.others] for number in card.lines)
    return "\n".join([" ".join([".subckt lna_core_probed", *core.ports, *PROBES]),
                      *(lines[number] for number in numbers), ".ends lna_core_probed"]) + "\n"


def write_probed(folder, netlist):
    """core_probed.spice, which every deck of the bench includes, written once before they run."""
    (folder / PROBED).write_text(probed_core(pathlib.Path(netlist).read_text()))


def prelude(folder, header_path, netlist, title):
    probed = folder / PROBED
    supplies = "\n".join(f"vsupply_{name:<7}vdd_{name:<7}0 {{vdd}}" for name in SUPPLIES)
    return f"""* {title}
.include "{header_path}"
.include "{netlist}"
.include "{probed}"
.include "{rfdeck.ROOT}/benches/rf_fixture.sp"

.param code={rfdeck.RESET_CODE} bias_on=1 core_on=1

* supplies, enables and trim
{supplies}
vmix     vmix    0 {{vdd}}
vbias_en bias_en 0 {{vdd*bias_on}}
vcore_en core_en 0 {{vdd*core_on}}
vtrim0   trim0   0 {{vdd*(code-2*floor(code/2))}}
vtrim1   trim1   0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vtrim2   trim2   0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vtrim3   trim3   0 {{vdd*floor(code/8)}}

* bias and tune
xbias    bias_en core_en vbp vb vbg vbn ib_dac pd vdd_bias 0 bias_gen
xdac     trim0 trim1 trim2 trim3 core_en ib_dac vtune vdd_dac 0 tune_dac
"""


def block_lines(blocks):
    lines = {
        "core":   "xcore    in_p in_n core_p core_n vtune vbp vb pd vdd_core 0 mid_p mid_n lna_core_probed",
        "buffer": "xbuffer  core_p core_n out_p out_n vbg vbn vdd_buffer 0 output_buffer",
        "pads":   "xpad_p   in_p 0 rf_pad\nxpad_n   in_n 0 rf_pad",
        "mixer":  "xmixer   out_p out_n vmix 0 mixer_load",
    }
    return "\n".join(lines[block] for block in blocks) + "\n"


# Keep to four ports a deck. One .sp of three blocks with 12 ports ran for over ten minutes,
# where three decks of four ports take about a second each.
def ports(inputs, outputs):
    """Ports straight on the inputs, which are all AC-coupled, and behind bias tees on the outputs."""
    text = ""
    for number, node in enumerate(inputs, start=1):
        text += f"vport{number}   {node} 0 dc 0 ac 1 portnum {number} z0 50\n"
    for number, node in enumerate(outputs, start=len(inputs) + 1):
        text += (f"vport{number}   tee{number} 0 dc 0 ac 1 portnum {number} z0 50\n"
                 f"xtee{number}    {node} tee{number} cparasitic c=100p\n")
    return text


def two_port(path):
    freq, modes = rfdeck.read_modes(path)
    return freq, modes["dd"]


# ---------------------------------------------------------------- #
# core and buffer                                                  #
# ---------------------------------------------------------------- #
def core_admittance(folder, name, sweep, codes):
    """Per-side three-port admittance (input, stage 1, stage 2) of the core at each code."""
    differential = {}
    for code in codes:
        columns = []
        for port in range(len(CORE_PORTS)):
            path = folder / f"{name}_{code}_{port}.txt"
            vectors = [f"v({node})" for pair in CORE_PORTS.values() for node in pair]
            freq, read = ngspice.read_wrdata(path, vectors)
            columns.append([read[f"v({positive})"] - read[f"v({negative})"] for positive, negative in CORE_PORTS.values()])
        differential[code] = np.array(columns).transpose(2, 1, 0)
    return freq, {code: modelfit.injection_admittance(value) for code, value in differential.items()}


def core_deck(folder, header_path, netlist, name, runs):
    """Unit differential currents into each core port in turn, the others open, at each run's
    code and sweep; runs are (code, sweep, file prefix)."""
    injections = ""
    for index, (positive, negative) in enumerate(CORE_PORTS.values()):
        injections += (f"iinject_{positive:<7}0 {positive} dc 0 ac {{port=={index}}}\n"
                       f"iinject_{negative:<7}{negative} 0 dc 0 ac {{port=={index}}}\n")
    vectors = " ".join(f"v({node})" for pair in CORE_PORTS.values() for node in pair)
    loop = "\n".join(f"alterparam code={code}\nalterparam port={port}\nreset\nac {sweep}\n"
                     f"wrdata {prefix}_{code}_{port}.txt {vectors}"
                     for code, sweep, prefix in runs for port in range(len(CORE_PORTS)))
    deck = (prelude(folder, header_path, netlist, "core three-port") + "\n* core and pads\n"
            + block_lines(["core", "pads"]) + f"\n.param port=0\n{injections}"
            + f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, name, deck, side_by_side=True)


def core_decks(pool, folder, header_path, netlist):
    """The core's decks: the band at the fit codes, and the low band at the reset code."""
    groups = [[(code, CORE_SWEEP, "core") for code in codes] for codes in rfdeck.deck_groups(FIT_CODES, CORE_DECKS)]
    groups[-1].append((rfdeck.RESET_CODE, LOW_SWEEP, "core_low"))
    return [pool.submit(core_deck, folder, header_path, netlist, f"core_{index}", runs)
            for index, runs in enumerate(groups)]


def fit_core(folder):
    """Stages from the core's transfer terms, peaked nodes from its driving-point terms.

    Each peaked node holds the stage's load, the active inductor, the next stage's input and,
    in an extracted core, the drawn wiring, so the stages keep only their input and transfer
    terms. Reads what the core's decks wrote.
    """
    freq, admittance = core_admittance(folder, "core", CORE_SWEEP, FIT_CODES)
    mean = np.mean([admittance[code] for code in FIT_CODES], axis=0)

    stages = {"stage1": {}, "stage2": {}}
    for stage, terms in (("stage1", {"11": (0, 0), "12": (0, 1), "21": (1, 0)}),
                         ("stage2", {"12": (1, 2), "21": (2, 1)})):
        worst = 0.0
        for key, (row, column) in terms.items():
            conductance, capacitance, error = modelfit.fit_conductance_capacitance(freq, mean[:, row, column])
            stages[stage][f"g{key}"], stages[stage][f"c{key}"] = conductance, capacitance
            if key != "12":
                worst = max(worst, error)
        stages[stage]["error"] = worst

    nodes = {}
    for name, index in (("node1", 1), ("node2", 2)):
        terms = {term: [] for term in modelfit.NODE_TERMS}
        node_error = 0.0
        for code in FIT_CODES:
            found, error = modelfit.fit_node(freq, admittance[code][:, index, index])
            node_error = max(node_error, error)
            for term, value in found.items():
                terms[term].append(value)
        nodes[name] = {term: modelfit.code_polynomial(FIT_CODES, values, degree=3) for term, values in terms.items()}
        nodes[name]["error"] = node_error

    # coupling-capacitor corners of the two stages
    low_freq, low = core_admittance(folder, "core_low", LOW_SWEEP, (rfdeck.RESET_CODE,))
    for stage, (row, column) in (("stage1", (0, 1)), ("stage2", (1, 2))):
        stages[stage]["tau"] = modelfit.corner_time_constant(low_freq, np.abs(low[rfdeck.RESET_CODE][:, column, row]), "high")
    return stages, nodes


def fit_buffer(folder, header_path, netlist):
    """y parameters of the buffer into the mixer."""
    vectors = " ".join(rfdeck.S_VECTORS)
    deck = (prelude(folder, header_path, netlist, "buffer y parameters") + "\n* buffer\n" + block_lines(["buffer", "mixer"])
            + ports(("core_p", "core_n"), ("out_p", "out_n"))
            + f".control\nset wr_singlescale\nset wr_vecnames\nsp {BLOCK_SWEEP}\nwrdata buffer_band.txt {vectors}\n"
              f"sp {LOW_SWEEP}\nwrdata buffer_low.txt {vectors}\n.endc\n.end\n")
    rfdeck.run(folder, "buffer", deck, side_by_side=True)
    freq, dd = two_port(folder / "buffer_band.txt")
    parameters, error = modelfit.fit_two_port(freq, modelfit.half_admittance(dd))
    low_freq, low_dd = two_port(folder / "buffer_low.txt")
    forward = np.abs(modelfit.half_admittance(low_dd)[:, 1, 0])
    parameters["tau"] = modelfit.corner_time_constant(low_freq, forward, "high")
    parameters["error"] = error
    return parameters


def fit_bias_lines(folder, header_path, netlist):
    """Settling time constant of each bias line and of vtune, from its AC impedance under its loads."""
    injections = "\n".join(f"iline_{line:<6}0 {line} dc 0 ac {{line=={index}}}" for index, line in enumerate(BIAS_LINES))
    loop = "\n".join(f"alterparam line={index}\nreset\nac {LOW_SWEEP}\nwrdata line_{line}.txt v({line})"
                     for index, line in enumerate(BIAS_LINES))
    deck = (prelude(folder, header_path, netlist, "bias line impedance") + "\n* loads\n"
            + block_lines(["core", "pads", "buffer", "mixer"]) + f"\n.param line=0\n{injections}\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, "lines", deck, side_by_side=True)
    taus = {}
    for line in BIAS_LINES:
        freq, vectors = ngspice.read_wrdata(folder / f"line_{line}.txt", [f"v({line})"])
        taus[line] = modelfit.corner_time_constant(freq, np.abs(vectors[f"v({line})"]), "low")
    return taus


# ---------------------------------------------------------------- #
# chain: currents, noise and compression                           #
# ---------------------------------------------------------------- #
CHAIN_NODES = {"input": ("in_p", "in_n"), "stage1": ("mid_p", "mid_n"), "stage2": ("core_p", "core_n"), "buffer": ("out_p", "out_n")}


def chain_deck(folder, header, header_path, netlist, name, control):
    """The signal chain from a balun-fed source at 290 K into noiseless loads, running control."""
    source_dtemp = 16.85 - rfdeck.corner_temp(header)
    deck = (prelude(folder, header_path, netlist, "signal chain") + "\n* signal chain\n"
            + block_lines(["pads", "core", "buffer", "mixer"])
            + f"""
* balun-fed source at 290 K, noiseless loads
.param drive={DRIVES[0]}
vsource   drive 0 dc 0 ac 1 sin(0 {{drive}} {TONE_HZ:g})
ebalun_p  src_p 0 drive 0 0.5
ebalun_n  src_n 0 drive 0 -0.5
rsource_p src_p in_p 50 dtemp={source_dtemp:.2f}
rsource_n src_n in_n 50 dtemp={source_dtemp:.2f}
rload_p   tee_p 0 50 noisy=0
rload_n   tee_n 0 50 noisy=0
xtee_p    out_p tee_p cparasitic c=100p
xtee_n    out_n tee_n cparasitic c=100p
"""
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(control) + "\n.endc\n.end\n")
    return rfdeck.run(folder, name, deck, side_by_side=True)


def chain_points(folder, header, header_path, netlist):
    """Supply currents in each power state, and the stages' gains and noise at 4.8 GHz."""
    control = []
    for state, (bias_on, core_on) in STATES.items():
        control += [f"alterparam bias_on={bias_on}", f"alterparam core_on={core_on}", "reset", "op"]
        for supply in SUPPLIES:
            control += [f"let current = -i(vsupply_{supply})", f"echo {state}_{supply} = $&current"]

    control += ["alterparam bias_on=1", "alterparam core_on=1", "reset", f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}"]
    gains = []
    for stage, (positive, negative) in CHAIN_NODES.items():
        control.append(f"let gain_{stage} = v({positive})-v({negative})")
        gains.append(f"gain_{stage}")
    control.append(f"wrdata chain_gain.txt {' '.join(gains)}")
    for stage, (positive, negative) in list(CHAIN_NODES.items())[1:]:
        control += [f"noise v({positive},{negative}) vsource lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                    f"let spectrum_{stage} = onoise_spectrum", f"echo noise_{stage} = $&spectrum_{stage}"]
    log = chain_deck(folder, header, header_path, netlist, "chain", control)

    names = [f"{state}_{supply}" for state in STATES for supply in SUPPLIES]
    names += [f"noise_{stage}" for stage in list(CHAIN_NODES)[1:]]
    printed = ngspice.values(log, names)
    currents = {state: {supply: printed[f"{state}_{supply}"] for supply in SUPPLIES} for state in STATES}

    _, vectors = ngspice.read_wrdata(folder / "chain_gain.txt", gains)
    transfer = [vectors[name][0] for name in gains]
    cumulative = [float(noise.noise_figure_db_from_spectrum(printed[f"noise_{stage}"], transfer[index + 1]))
                  for index, stage in enumerate(list(CHAIN_NODES)[1:])]
    factors = modelfit.stage_noise_factors(cumulative, transfer[1:])
    return currents, factors, cumulative


def tone_deck(folder, header, header_path, netlist, indices):
    """The 4 GHz tone at the drives of the given indices, each record written to tone_INDEX.txt."""
    waves = " ".join(f"v({node})" for pair in CHAIN_NODES.values() for node in pair)
    control = []
    for index in indices:
        control += [f"alterparam drive={DRIVES[index]}", "reset",
                    f"tran 2p {TONE_PERIODS / TONE_HZ:g} 0 2p", f"wrdata tone_{index}.txt {waves}"]
    chain_deck(folder, header, header_path, netlist, f"tones_{indices[0]}", control)


def fit_tones(folder):
    """Each stage's saturation voltage, from the fundamental at every drive."""
    amplitudes = {stage: [] for stage in CHAIN_NODES}
    for index in range(len(DRIVES)):
        time, vectors = ngspice.read_wrdata(folder / f"tone_{index}.txt", [f"v({node})" for pair in CHAIN_NODES.values() for node in pair])
        for stage, (positive, negative) in CHAIN_NODES.items():
            wave = vectors[f"v({positive})"] - vectors[f"v({negative})"]
            amplitudes[stage].append(modelfit.fundamental_amplitude(time, wave, TONE_HZ, WINDOW_PERIODS))
    saturation = {}
    stages = list(CHAIN_NODES)
    for before, stage in zip(stages, stages[1:]):
        _, saturation[stage] = modelfit.fit_saturation(amplitudes[before], amplitudes[stage])
    return saturation


# ---------------------------------------------------------------- #
# logic leakage                                                    #
# ---------------------------------------------------------------- #
def logic_pdown(folder, header_path):
    """Leakage of the top level's logic, the routed sequencer with its clock gate and drivers, with en low.

    The whole macro's operating point in power-down does not converge at slow_cold, so the
    logic is taken on its own and added to the analog blocks' power-down currents. The clock is
    held low, so the figure leaves out the clock gate's switching, which the pdown bench has.
    """
    deck = f"""* logic in power-down
.include "{header_path}"
.include "{rfdeck.ROOT}/benches/gonpeak_sequencer.sp"
.include "{rfdeck.ROOT}/spice/gonpeak.sp"

vdd          vdd 0 {{vdd}}
xlogic       0 0 bias_en core_en ready vdd 0 gonpeak_logic

* Without a first guess of the reset state the operating point fails at slow_cold, where the
* leakage is too small to pull the nets.
.nodeset v(xlogic.clk_gated)=0 v(xlogic.bias_en_q)=0 v(xlogic.core_en_q)=0 v(xlogic.ready_q)=0
.nodeset v(bias_en)=0 v(core_en)=0 v(ready)=0

.control
op
let current = -i(vdd)
echo logic_current = $&current
.endc
.end
"""
    return ngspice.values(rfdeck.run(folder, "logic", deck, side_by_side=True), ["logic_current"])["logic_current"]


# ---------------------------------------------------------------- #
# transistor reference                                             #
# ---------------------------------------------------------------- #
def macro_deck(folder, header_path, netlist, index, codes):
    loop = "\n".join(f"alterparam code={code}\nreset\nsp lin 1 {TONE_HZ:g} {TONE_HZ:g}\n"
                     f"wrdata macro_{code}.txt {' '.join(rfdeck.S_VECTORS)}" for code in codes)
    deck = (f"* macro at {TONE_HZ / 1e9:g} GHz\n{rfdeck.macro(header_path, netlist, 'ports', 'ports')}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, f"macro_{index}", deck, side_by_side=True)


def transistor_sdd21(folder):
    """Sdd21 of the macro at 4 GHz at every code, from what the macro decks wrote."""
    return {code: float(20 * np.log10(np.abs(two_port(folder / f"macro_{code}.txt")[1][0, 1, 0]))) for code in CODES}


# ---------------------------------------------------------------- #
# model                                                            #
# ---------------------------------------------------------------- #
def model_parameters(blocks, nodes, taus, currents, pdown, factors, saturation):
    parameters = {"PORT_OHMS": mixedmode.Z0, "NODE_HZ": modelfit.FIT_CENTRE_HZ}
    for name, prefix in (("stage1", "STAGE1"), ("stage2", "STAGE2"), ("buffer", "BUFFER")):
        for key in ("11", "12", "21", "22"):
            if f"g{key}" in blocks[name]:
                parameters[f"{prefix}_G{key}"] = blocks[name][f"g{key}"]
                parameters[f"{prefix}_C{key}"] = blocks[name][f"c{key}"]
    for name, prefix in (("node1", "NODE1"), ("node2", "NODE2")):
        for term in modelfit.NODE_TERMS:
            for order, value in enumerate(nodes[name][term]):
                parameters[f"{prefix}_{term.upper()}_{order}"] = value
    for stage, prefix, factor in zip(("stage1", "stage2", "buffer"), ("STAGE1", "STAGE2", "BUFFER"), factors):
        parameters[f"{prefix}_NOISE_FACTOR"] = factor
        parameters[f"{prefix}_VSAT"] = saturation[stage]
    parameters["PDOWN_CURRENT"] = pdown
    for state, prefix in (("bias", "BIAS"), ("active", "ACTIVE")):
        parameters[f"{prefix}_CURRENT"] = sum(currents[state].values())
    parameters["TAU_BIAS"] = max(taus[line] for line in BIAS_LINES if line != "vtune")
    parameters["TAU_CORE"] = max(taus["vtune"], blocks["stage1"]["tau"], blocks["stage2"]["tau"], blocks["buffer"]["tau"])
    return parameters


def wrapper(corner, parameters):
    """A module of the model with one corner's parameters, for a user's top-level simulation."""
    overrides = ",\n".join(f"    .{name:<20}({value:.9e})" for name, value in parameters.items())
    return f"""// gonpeak_model_{corner}.sv  model parameters fitted at {corner}
// Written by benches/model.py in a run of signoff sim signoff/gonpeak.toml model --corner {corner},
// from block simulations of this corner; do not edit.

`timescale 1ns/1ps

module gonpeak_model_{corner} (
  input  logic       en,
  input  logic       clk,
  input  logic [3:0] trim,
  input  real        freq_hz,
  output logic       ready,
  output real        idd,
  output real        envelope,
  output real        gain_db,
  output real        nf_db
);

  gonpeak_model #(
{overrides}
  ) model (.en(en), .clk(clk), .trim(trim), .freq_hz(freq_hz), .ready(ready), .idd(idd), .envelope(envelope),
           .gain_db(gain_db), .nf_db(nf_db));

endmodule
"""


def run_model(folder, corner, parameters):
    (folder / f"gonpeak_model_{corner}.sv").write_text(wrapper(corner, parameters))
    runner = f"""`timescale 1ns/1ps

module model_run;

  localparam realtime ENABLE_AT = 20.0;
  localparam realtime GIVE_UP   = 5000.0;

  logic       en;
  logic       clk  = 1'b1;
  logic [3:0] trim = 4'd{rfdeck.RESET_CODE};
  real        freq_hz = {TONE_HZ:g};
  logic       ready;
  real        idd, envelope, gain_db, nf_db;
  realtime    wake;

  gonpeak_model_{corner} wrapped (.en(en), .clk(clk), .trim(trim), .freq_hz(freq_hz), .ready(ready), .idd(idd),
                                  .envelope(envelope), .gain_db(gain_db), .nf_db(nf_db));

  // clk rises at 0 and every 31.25 ns after, as the wake bench's clock does
  always #15.625 clk = ~clk;

  initial begin
    #GIVE_UP $fatal(1, "the model never settled");
  end

  // en falls from unknown at time zero, which resets the sequencer
  initial begin
    en = 1'b0;
    for (int code = 0; code < 16; code++)
      $display("model_sdd21_code%0d_db = %.4f", code, wrapped.model.sdd21_db(code, {TONE_HZ:g}));
    $display("p1db_dbm = %.4f", wrapped.model.p1db_dbm({rfdeck.RESET_CODE}, {TONE_HZ:g}));
    $display("model_nf_db = %.4f", wrapped.model.noise_figure_db({rfdeck.RESET_CODE}, {NOISE_HZ:g}));
    #1 $display("model_pdown_ua = %.5f", idd * 1e6);
    #(ENABLE_AT - 1) en = 1'b1;
    wait (envelope >= 10.0 ** (-1.0 / 20.0));
    wake = $realtime - ENABLE_AT;
    wait (ready);
    #1 $display("model_wake_ns = %.2f", wake);
    $display("model_ready_ns = %.2f", $realtime - 1 - ENABLE_AT);
    $display("model_active_ma = %.4f", idd * 1e3);
    $finish;
  end

endmodule
"""
    (folder / "model_run.sv").write_text(runner)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model_run.vvp", str(MODEL), str(SEQUENCER),
                               f"gonpeak_model_{corner}.sv", "model_run.sv"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"error: iverilog failed on the model\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", "model_run.vvp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model_run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", log):
        sys.exit(f"error: the model run failed; see {folder / 'model_run.log'}")
    names = [f"model_sdd21_code{code}_db" for code in CODES]
    names += ["p1db_dbm", "model_nf_db", "model_pdown_ua", "model_wake_ns", "model_ready_ns", "model_active_ma"]
    return ngspice.values(log, names)


def main():
    folder, header, netlist = rfdeck.environment()
    header_path = folder / "corner.header.spice"
    header_path.write_text(header)
    corner = re.sub(r"\W", "_", os.environ.get("SIGNOFF_CORNER", ""))
    if not corner:
        sys.exit("error: SIGNOFF_CORNER is not set; run this bench through signoff")

    try:
        write_probed(folder, netlist)
        # Every deck runs side by side, the longest first; a failed run ends the bench.
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = core_decks(pool, folder, header_path, netlist)
            runs += [pool.submit(tone_deck, folder, header, header_path, netlist, group)
                     for group in rfdeck.deck_groups(range(len(DRIVES)), TONE_DECKS)]
            runs += [pool.submit(macro_deck, folder, header_path, netlist, index, codes)
                     for index, codes in enumerate(rfdeck.deck_groups(CODES, MACRO_DECKS))]
            lines = pool.submit(fit_bias_lines, folder, header_path, netlist)
            points = pool.submit(chain_points, folder, header, header_path, netlist)
            buffer = pool.submit(fit_buffer, folder, header_path, netlist)
            logic = pool.submit(logic_pdown, folder, header_path)
            for run in runs:
                run.result()
            taus = lines.result()
            currents, factors, cumulative = points.result()
            blocks_buffer = buffer.result()
            logic_current = logic.result()

        # block fits
        stages, nodes = fit_core(folder)
        blocks = {**stages, "buffer": blocks_buffer}
        saturation = fit_tones(folder)
        pdown = sum(currents["pdown"].values()) + logic_current
        parameters = model_parameters(blocks, nodes, taus, currents, pdown, factors, saturation)
        (folder / "model_parameters.txt").write_text("".join(f"{name:<20} {value:.6e}\n" for name, value in parameters.items()))

        # model against transistors
        model = run_model(folder, corner, parameters)
        transistors = transistor_sdd21(folder)
        error, worst = modelfit.worst_difference({code: model[f"model_sdd21_code{code}_db"] for code in CODES}, transistors)
    except MeasureError as failure:
        sys.exit(f"error: {failure}")

    # The transistor currents are the operating points that the model's currents come from;
    # the wake-up and the currents of the clocked macro are the wake and pdown benches'.
    print(f"sdd21_error_db = {error:.4f}")
    print(f"p1db_dbm = {model['p1db_dbm']:.4f}")
    print(f"worst_code = {worst}")
    for code in (0, rfdeck.RESET_CODE, 15):
        print(f"model_sdd21_code{code}_db = {model[f'model_sdd21_code{code}_db']:.4f}")
        print(f"transistor_sdd21_code{code}_db = {transistors[code]:.4f}")
    print(f"model_nf_db = {model['model_nf_db']:.4f}")
    print(f"transistor_nf_db = {cumulative[-1]:.4f}")
    print(f"model_active_ma = {model['model_active_ma']:.4f}")
    print(f"transistor_active_ma = {1e3 * sum(currents['active'].values()):.4f}")
    print(f"model_pdown_ua = {model['model_pdown_ua']:.5f}")
    print(f"transistor_pdown_ua = {1e6 * pdown:.5f}")
    print(f"model_wake_ns = {model['model_wake_ns']:.2f}")
    print(f"model_ready_ns = {model['model_ready_ns']:.2f}")
    print(f"fit_error_y = {max(blocks[name]['error'] for name in blocks):.4f}")
    print(f"fit_error_node = {max(nodes[name]['error'] for name in nodes):.4f}")


if __name__ == "__main__":
    main()
