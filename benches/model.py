# ---------------------------------------------------------------- #
# model.py  fit the real-number model and check it at 4 GHz        #
# ---------------------------------------------------------------- #

import pathlib
import re
import subprocess
import sys

import numpy as np

import rfdeck
from measure import mixedmode, ngspice, noise
from measure import modelfit
from measure.checks import MeasureError

CODES          = range(16)
FIT_CODES      = (0, 3, 6, 9, 12, 15)
BLOCK_SWEEP    = "lin 9 3e9 5e9"
PEAK_SWEEP     = "lin 15 2.5e9 6e9"
LOW_SWEEP      = "dec 10 1e5 2.5e9"
TONE_HZ        = 4e9
NOISE_HZ       = 4.8e9
DRIVES         = (0.004, 0.02, 0.04, 0.06, 0.08, 0.11, 0.15, 0.2)      # differential EMF, V peak
TONE_PERIODS   = 12
WINDOW_PERIODS = 4
BIAS_LINES     = ("vbp", "vb", "vbg", "vbn", "vtune")
SUPPLIES       = ("bias", "dac", "stage1", "peak1", "stage2", "peak2", "buffer")
STATES         = {"pdown": (0, 0), "bias": (1, 0), "active": (1, 1)}
MODEL          = rfdeck.ROOT / "rtl" / "gonpeak_model.sv"
SEQUENCER      = rfdeck.ROOT / "rtl" / "gonpeak_sequencer.sv"


# ---------------------------------------------------------------- #
# blocks                                                           #
# ---------------------------------------------------------------- #
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def inductor_parameters(netlist_text):
    """The two active_inductor instance parameters of lna_core, stage 1 first.

    The stage-1 inductor is the one on lna_input_stage's outputs, so the sizes follow the
    netlist as it stands.
    """
    found = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?$(.*?)^\.ends", netlist_text)
    if not found:
        raise MeasureError("the netlist holds no lna_core subcircuit")
    instances = []
    for line in logical_lines(found[1]):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        cell = next((index for index, token in enumerate(tokens[1:], start=1)
                     if token in ("lna_input_stage", "lna_gain_stage", "active_inductor")), None)
        if cell is not None:
            instances.append((tokens[cell], tokens[1:cell], " ".join(tokens[cell + 1:])))
    stage1 = [nodes for cell, nodes, _ in instances if cell == "lna_input_stage"]
    inductors = {tuple(nodes[:2]): parameters for cell, nodes, parameters in instances if cell == "active_inductor"}
    if len(stage1) != 1 or len(inductors) != 2:
        raise MeasureError("lna_core must hold one lna_input_stage and two active_inductor instances "
                           "as subcircuits; an extracted core has none")
    first = tuple(stage1[0][2:4])
    if first not in inductors:
        raise MeasureError("no active_inductor sits on the outputs of lna_input_stage")
    second = next(nodes for nodes in inductors if nodes != first)
    return inductors[first], inductors[second]


BLOCKS = ("lna_input_stage", "active_inductor", "lna_gain_stage")


def missing_blocks(netlist_text):
    """Schematic files of the core's blocks that the netlist lacks.

    An extracted lna_core is flat, so the block fits take those blocks from spice/, while the
    macro itself is simulated from the netlist.
    """
    return [rfdeck.ROOT / "spice" / f"{block}.sp" for block in BLOCKS
            if not re.search(rf"(?im)^\.subckt\s+{block}\b", netlist_text)]


def prelude(header_path, netlist, title):
    supplies = "\n".join(f"vsupply_{name:<7}vdd_{name:<7}0 {{vdd}}" for name in SUPPLIES)
    blocks = "".join(f'.include "{path}"\n' for path in missing_blocks(pathlib.Path(netlist).read_text()))
    return f"""* {title}
.include "{header_path}"
.include "{netlist}"
{blocks}.include "{rfdeck.ROOT}/benches/rf_fixture.sp"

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


def block_lines(inductors, blocks):
    peak1, peak2 = inductors
    lines = {
        "stage1": "xstage1  in_p in_n mid_p mid_n vbp vdd_stage1 0 lna_input_stage",
        "peak1":  f"xpeak1   mid_p mid_n vtune pd vdd_peak1 0 active_inductor {peak1}",
        "stage2": "xstage2  mid_p mid_n core_p core_n vb vdd_stage2 0 lna_gain_stage",
        "peak2":  f"xpeak2   core_p core_n vtune pd vdd_peak2 0 active_inductor {peak2}",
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


def differential(path, first, second):
    """Sdd of ports (first, second) from a wrdata file of S vectors."""
    names = [f"S_{row}_{column}" for row in (first, second) for column in (first, second)]
    freq, s = ngspice.read_wrdata(path, names)
    return freq, (s[names[0]] - s[names[1]] - s[names[2]] + s[names[3]]) / 2


def two_port(path):
    freq, modes = rfdeck.read_modes(path)
    return freq, modes["dd"]


def fit_blocks(folder, header_path, netlist, inductors):
    """y parameters of stage 1 (with its pads), stage 2 and the buffer (into the mixer)."""
    layouts = {
        "stage1": (["stage1", "pads"], ("in_p", "in_n"), ("mid_p", "mid_n")),
        "stage2": (["stage2"], ("mid_p", "mid_n"), ("core_p", "core_n")),
        "buffer": (["buffer", "mixer"], ("core_p", "core_n"), ("out_p", "out_n")),
    }
    fitted = {}
    for name, (blocks, inputs, outputs) in layouts.items():
        vectors = " ".join(rfdeck.S_VECTORS)
        deck = (prelude(header_path, netlist, f"{name} y parameters") + "\n* block\n" + block_lines(inductors, blocks)
                + ports(inputs, outputs)
                + f".control\nset wr_singlescale\nset wr_vecnames\nsp {BLOCK_SWEEP}\nwrdata {name}_band.txt {vectors}\n"
                  f"sp {LOW_SWEEP}\nwrdata {name}_low.txt {vectors}\n.endc\n.end\n")
        rfdeck.run(folder, name, deck)
        freq, dd = two_port(folder / f"{name}_band.txt")
        parameters, error = modelfit.fit_two_port(freq, modelfit.half_admittance(dd))
        low_freq, low_dd = two_port(folder / f"{name}_low.txt")
        forward = np.abs(modelfit.half_admittance(low_dd)[:, 1, 0])
        parameters["tau"] = modelfit.corner_time_constant(low_freq, forward, "high")
        parameters["error"] = error
        fitted[name] = parameters
    return fitted


def fit_inductors(folder, header_path, netlist, inductors):
    """Both active inductors at the fit codes; cc averaged, the rest as cubics in the code.

    1/L is fitted rather than L, because L falls about as 1/code.
    """
    loop = "\n".join(f"alterparam code={code}\nreset\nsp {PEAK_SWEEP}\nwrdata peaks_{code}.txt {' '.join(rfdeck.S_VECTORS)}"
                     for code in FIT_CODES)
    deck = (prelude(header_path, netlist, "active inductors") + "\n* inductors\n"
            + block_lines(inductors, ["peak1", "peak2"]) + ports(("mid_p", "mid_n", "core_p", "core_n"), ())
            + f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, "peaks", deck)
    fitted = {}
    for name, pair in (("peak1", (1, 2)), ("peak2", (3, 4))):
        elements = {key: [] for key in ("cc", "cp", "gp", "rs", "l")}
        worst = 0.0
        for code in FIT_CODES:
            freq, sdd = differential(folder / f"peaks_{code}.txt", *pair)
            found, error = modelfit.fit_inductor(freq, modelfit.half_admittance(sdd))
            worst = max(worst, error)
            for key, value in found.items():
                elements[key].append(value)
        elements["gamma"] = [1 / inductance for inductance in elements.pop("l")]
        fitted[name] = {"cc": float(np.mean(elements["cc"])), "error": worst}
        for key in ("cp", "gp", "rs", "gamma"):
            fitted[name][key] = modelfit.code_polynomial(FIT_CODES, elements[key], degree=3)
    return fitted


def fit_bias_lines(folder, header_path, netlist):
    """Settling time constant of each bias line and of vtune, from its AC impedance."""
    injections = "\n".join(f"iline_{line:<6}0 {line} dc 0 ac {{line=={index}}}" for index, line in enumerate(BIAS_LINES))
    loop = "\n".join(f"alterparam line={index}\nreset\nac {LOW_SWEEP}\nwrdata line_{line}.txt v({line})"
                     for index, line in enumerate(BIAS_LINES))
    deck = (prelude(header_path, netlist, "bias line impedance") + f"\n.param line=0\n{injections}\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, "lines", deck)
    taus = {}
    for line in BIAS_LINES:
        freq, vectors = ngspice.read_wrdata(folder / f"line_{line}.txt", [f"v({line})"])
        taus[line] = modelfit.corner_time_constant(freq, np.abs(vectors[f"v({line})"]), "low")
    return taus


# ---------------------------------------------------------------- #
# chain: currents, noise and compression                           #
# ---------------------------------------------------------------- #
def chain(folder, header, header_path, netlist, inductors):
    source_dtemp = 16.85 - rfdeck.corner_temp(header)
    nodes = {"input": ("in_p", "in_n"), "stage1": ("mid_p", "mid_n"), "stage2": ("core_p", "core_n"), "buffer": ("out_p", "out_n")}
    waves = " ".join(f"v({node})" for pair in nodes.values() for node in pair)

    # power states
    control = ["set wr_singlescale", "set wr_vecnames"]
    for state, (bias_on, core_on) in STATES.items():
        control += [f"alterparam bias_on={bias_on}", f"alterparam core_on={core_on}", "reset", "op"]
        for supply in SUPPLIES:
            control += [f"let current = -i(vsupply_{supply})", f"echo {state}_{supply} = $&current"]

    # gains and noise at 4.8 GHz
    control += ["alterparam bias_on=1", "alterparam core_on=1", "reset", f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}"]
    gains = []
    for stage, (positive, negative) in nodes.items():
        control.append(f"let gain_{stage} = v({positive})-v({negative})")
        gains.append(f"gain_{stage}")
    control.append(f"wrdata chain_gain.txt {' '.join(gains)}")
    for stage, (positive, negative) in list(nodes.items())[1:]:
        control += [f"noise v({positive},{negative}) vsource lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                    f"let spectrum_{stage} = onoise_spectrum", f"echo noise_{stage} = $&spectrum_{stage}"]

    # tone at each drive
    for index, drive in enumerate(DRIVES):
        control += [f"alterparam drive={drive}", "reset",
                    f"tran 2p {TONE_PERIODS / TONE_HZ:g} 0 2p", f"wrdata tone_{index}.txt {waves}"]

    deck = (prelude(header_path, netlist, "signal chain") + "\n* signal chain\n"
            + block_lines(inductors, ["pads", "stage1", "peak1", "stage2", "peak2", "buffer", "mixer"])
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
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    log = rfdeck.run(folder, "chain", deck)

    names = [f"{state}_{supply}" for state in STATES for supply in SUPPLIES]
    names += [f"noise_{stage}" for stage in list(nodes)[1:]]
    printed = ngspice.values(log, names)
    currents = {state: {supply: printed[f"{state}_{supply}"] for supply in SUPPLIES} for state in STATES}

    _, vectors = ngspice.read_wrdata(folder / "chain_gain.txt", gains)
    transfer = [vectors[name][0] for name in gains]
    cumulative = [float(noise.noise_figure_db_from_spectrum(printed[f"noise_{stage}"], transfer[index + 1]))
                  for index, stage in enumerate(list(nodes)[1:])]
    factors = modelfit.stage_noise_factors(cumulative, transfer[1:])

    amplitudes = {stage: [] for stage in nodes}
    for index in range(len(DRIVES)):
        time, vectors = ngspice.read_wrdata(folder / f"tone_{index}.txt", [f"v({node})" for pair in nodes.values() for node in pair])
        for stage, (positive, negative) in nodes.items():
            wave = vectors[f"v({positive})"] - vectors[f"v({negative})"]
            amplitudes[stage].append(modelfit.fundamental_amplitude(time, wave, TONE_HZ, WINDOW_PERIODS))
    saturation = {}
    stages = list(nodes)
    for before, stage in zip(stages, stages[1:]):
        _, saturation[stage] = modelfit.fit_saturation(amplitudes[before], amplitudes[stage])
    return currents, factors, cumulative, saturation


# ---------------------------------------------------------------- #
# transistor reference                                             #
# ---------------------------------------------------------------- #
def transistor_sdd21(folder, header_path, netlist):
    loop = "\n".join(f"alterparam code={code}\nreset\nsp lin 1 {TONE_HZ:g} {TONE_HZ:g}\n"
                     f"wrdata macro_{code}.txt {' '.join(rfdeck.S_VECTORS)}" for code in CODES)
    deck = (f"* macro at {TONE_HZ / 1e9:g} GHz\n{rfdeck.macro(header_path, netlist, 'ports', 'ports')}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")
    rfdeck.run(folder, "macro", deck)
    return {code: float(20 * np.log10(np.abs(two_port(folder / f"macro_{code}.txt")[1][0, 1, 0]))) for code in CODES}


# ---------------------------------------------------------------- #
# model                                                            #
# ---------------------------------------------------------------- #
def model_parameters(blocks, peaks, taus, currents, factors, saturation):
    parameters = {"PORT_OHMS": mixedmode.Z0}
    for name, prefix in (("stage1", "STAGE1"), ("stage2", "STAGE2"), ("buffer", "BUFFER")):
        for key in ("g11", "c11", "g12", "c12", "g21", "c21", "g22", "c22"):
            parameters[f"{prefix}_{key.upper()}"] = blocks[name][key]
    for name, prefix in (("peak1", "PEAK1"), ("peak2", "PEAK2")):
        parameters[f"{prefix}_CC"] = peaks[name]["cc"]
        for key in ("cp", "gp", "rs", "gamma"):
            for order, value in enumerate(peaks[name][key]):
                parameters[f"{prefix}_{key.upper()}{order}"] = value
    for stage, prefix, factor in zip(("stage1", "stage2", "buffer"), ("STAGE1", "STAGE2", "BUFFER"), factors):
        parameters[f"{prefix}_NOISE_FACTOR"] = factor
        parameters[f"{prefix}_VSAT"] = saturation[stage]
    for state, prefix in (("pdown", "PDOWN"), ("bias", "BIAS"), ("active", "ACTIVE")):
        parameters[f"{prefix}_CURRENT"] = sum(currents[state].values())
    parameters["TAU_BIAS"] = max(taus[line] for line in BIAS_LINES if line != "vtune")
    parameters["TAU_CORE"] = max(taus["vtune"], blocks["stage1"]["tau"], blocks["stage2"]["tau"], blocks["buffer"]["tau"])
    return parameters


def run_model(folder, parameters):
    overrides = ",\n".join(f"    .{name:<20}({value:.9e})" for name, value in parameters.items())
    runner = f"""`timescale 1ns/1ps

module model_run;

  localparam realtime ENABLE_AT = 20.0;
  localparam realtime GIVE_UP   = 5000.0;

  logic       en;
  logic       clk  = 1'b0;
  logic [3:0] trim = 4'd{rfdeck.RESET_CODE};
  logic       ready;
  real        idd, envelope;
  realtime    wake;

  gonpeak_model #(
{overrides}
  ) model (.en(en), .clk(clk), .trim(trim), .ready(ready), .idd(idd), .envelope(envelope));

  always #15.625 clk = ~clk;

  initial begin
    #GIVE_UP $fatal(1, "the model never settled");
  end

  // en falls from unknown at time zero, which resets the sequencer
  initial begin
    en = 1'b0;
    for (int code = 0; code < 16; code++)
      $display("model_sdd21_code%0d_db = %.4f", code, model.sdd21_db(code, {TONE_HZ:g}));
    $display("p1db_dbm = %.4f", model.p1db_dbm({rfdeck.RESET_CODE}, {TONE_HZ:g}));
    $display("model_nf_db = %.4f", model.noise_figure_db({rfdeck.RESET_CODE}, {NOISE_HZ:g}));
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
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model_run.vvp", str(MODEL), str(SEQUENCER), "model_run.sv"],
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

    try:
        # block fits
        inductors = inductor_parameters((rfdeck.ROOT / "spice" / "lna_core.sp").read_text())
        blocks = fit_blocks(folder, header_path, netlist, inductors)
        peaks = fit_inductors(folder, header_path, netlist, inductors)
        taus = fit_bias_lines(folder, header_path, netlist)
        currents, factors, cumulative, saturation = chain(folder, header, header_path, netlist, inductors)
        parameters = model_parameters(blocks, peaks, taus, currents, factors, saturation)
        (folder / "model_parameters.txt").write_text("".join(f"{name:<20} {value:.6e}\n" for name, value in parameters.items()))

        # model against transistors
        model = run_model(folder, parameters)
        transistors = transistor_sdd21(folder, header_path, netlist)
        error, worst = modelfit.worst_difference({code: model[f"model_sdd21_code{code}_db"] for code in CODES}, transistors)
    except MeasureError as failure:
        sys.exit(f"error: {failure}")

    print(f"sdd21_error_db = {error:.4f}")
    print(f"p1db_dbm = {model['p1db_dbm']:.4f}")
    print(f"worst_code = {worst}")
    for code in (0, rfdeck.RESET_CODE, 15):
        print(f"model_sdd21_code{code}_db = {model[f'model_sdd21_code{code}_db']:.4f}")
        print(f"transistor_sdd21_code{code}_db = {transistors[code]:.4f}")
    print(f"model_nf_db = {model['model_nf_db']:.4f}")
    print(f"chain_nf_db = {cumulative[-1]:.4f}")
    print(f"model_wake_ns = {model['model_wake_ns']:.2f}")
    print(f"model_ready_ns = {model['model_ready_ns']:.2f}")
    print(f"model_active_ma = {model['model_active_ma']:.4f}")
    print(f"model_pdown_ua = {model['model_pdown_ua']:.5f}")
    print(f"fit_error_y = {max(blocks[name]['error'] for name in blocks):.4f}")
    print(f"fit_error_peak = {max(peaks[name]['error'] for name in peaks):.4f}")


if __name__ == "__main__":
    main()
