# ---------------------------------------------------------------- #
# oppoint.py  headroom, cancellation and input capacitance tables  #
# ---------------------------------------------------------------- #

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
BLOCKS = ["lna_input_stage", "active_inductor", "lna_gain_stage", "lna_core", "output_buffer", "bias_gen", "tune_dac", "gonpeak"]

# name, process, passives, supply, temperature
CORNERS = [("typ", "tt", "typ", 1.08, 27), ("slow_cold", "ss", "wcs", 1.08, -40), ("fast_cold", "ff", "bcs", 1.32, -40)]
CODES = [0, 8, 15]

CORE = "xdut.xcore"
PEAKS = {"stage 1 inductor": f"{CORE}.xpeak1", "stage 2 inductor": f"{CORE}.xpeak2"}


def device(path, kind="nmos"):
    """The PSP instance inside a kit MOS subcircuit."""
    return f"@n.{path}.nsg13_lv_{kind}"


QUANTITIES = {
    # stacks
    "tune_vsd":      [f"v(vdd)-v({peak}.x_p)" for peak in PEAKS.values()],
    "tune_vdsat":    [f"{device(peak + '.xtune_p', 'pmos')}[vdss]" for peak in PEAKS.values()],
    "follower_vgs":  [f"v({peak}.x_p)-v({peak}.port_p)" for peak in PEAKS.values()],
    "port":          [f"v({peak}.port_p)" for peak in PEAKS.values()],
    "gm_cross":      [f"{device(peak + '.xcross_p')}[gm]" for peak in PEAKS.values()],
    "gm_follower":   [f"{device(peak + '.xfollow_p')}[gm]" for peak in PEAKS.values()],
    "stage1_load_vsd":   [f"v(vdd)-v({CORE}.mid_p)"],
    "stage1_load_vdsat": [f"{device(CORE + '.xstage1.xload_p', 'pmos')}[vdss]"],
    "stage1_vgs":        [f"v({CORE}.xstage1.gate_p)"],
    "stage1_gds":        [f"{device(CORE + '.xstage1.xcs_p')}[gds]+{device(CORE + '.xstage1.xload_p', 'pmos')}[gds]"],
    "stage1_cgs":        [f"{device(CORE + '.xstage1.xcs_p')}[cgs]+{device(CORE + '.xstage1.xcs_p')}[cgsol]"],
    "stage1_cgd":        [f"{device(CORE + '.xstage1.xcs_p')}[cgd]+{device(CORE + '.xstage1.xcs_p')}[cgdol]"],
    "stage2_vds":        ["v(xdut.core_outp)"],
    "stage2_vdsat":      [f"{device(CORE + '.xstage2.xcs_p')}[vdss]"],
    "stage2_drop":       ["v(vdd)-v(xdut.core_outp)"],
    "stage2_gds":        [f"{device(CORE + '.xstage2.xcs_p')}[gds]"],
    "buffer_gate":       ["v(xdut.vbg)"],
    "buffer_out":        ["v(outp)"],
    "i_follower":        [f"{device(peak + '.xfollow_p')}[ids]" for peak in PEAKS.values()],
    "i_tune":            [f"{device(peak + '.xtune_p', 'pmos')}[ids]" for peak in PEAKS.values()],
    "i_stage1":          [f"{device(CORE + '.xstage1.xcs_p')}[ids]"],
    "i_stage2":          [f"{device(CORE + '.xstage2.xcs_p')}[ids]"],
    "supply_current":    ["-i(vdd)"],
}


def deck(corner, code):
    name, process, passives, supply, temperature = corner
    includes = "\n".join(f'.include "{ROOT}/spice/{block}.sp"' for block in BLOCKS)
    probes = [expression for expressions in QUANTITIES.values() for expression in expressions]
    lines = "\n".join(f"let q{index} = {expression}\necho q{index} = $&q{index}" for index, expression in enumerate(probes))
    return f"""* operating point, {name}, code {code}
.lib "{MODELS}/models/cornerMOSlv.lib" mos_{process}
.lib "{MODELS}/models/cornerRES.lib" res_{passives}
.lib "{MODELS}/models/cornerCAP.lib" cap_{passives}
.include "{ROOT}/benches/sequencer_awake.sp"
.include "{ROOT}/benches/rf_fixture.sp"
{includes}
.include "{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp {temperature}
.param vdd={supply} code={code}
vdd    vdd   0 {{vdd}}
vmix   vmix  0 {{vdd}}
ven    en    0 {{vdd}}
vclk   clk   0 0
vtrim0 trim0 0 {{vdd*(code-2*floor(code/2))}}
vtrim1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vtrim2 trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vtrim3 trim3 0 {{vdd*floor(code/8)}}
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p inp 50
rsource_n source_n inn 50
xpad_p inp 0 rf_pad
xpad_n inn 0 rf_pad
xdut inp inn outp outn en clk trim0 trim1 trim2 trim3 ready vdd 0 gonpeak
xmixer outp outn vmix 0 mixer_load
rload_p outp 0 50
rload_n outn 0 50
.control
set num_threads=1
op
{lines}
ac lin 1 4e9 4e9
let yin = (i(vsource_n)-i(vsource_p))/(v(inp)-v(inn))
let cin = imag(yin)/(2*pi*4e9)
echo cin_total = $&cin
.endc
.end
"""


def simulate(text, folder):
    path = folder / "oppoint.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small", log):
        sys.exit(f"error: ngspice failed on the operating point; log follows\n{log[-3000:]}")
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    probes = [name for name, expressions in QUANTITIES.items() for _ in expressions]
    counts = {}
    found = {}
    for index, name in enumerate(probes):
        if f"q{index}" not in values:
            sys.exit(f"error: no value for {name} in the operating point")
        counts[name] = counts.get(name, -1) + 1
        found.setdefault(name, []).append(values[f"q{index}"])
    if "cin_total" not in values:
        sys.exit("error: no input capacitance in the operating point")
    found["cin_total"] = [values["cin_total"]]
    return found


def main():
    print("Written by make oppoint (benches/oppoint.py) from the schematic with estimated wire loads.")
    print("Margin is VSD or VDS above saturation for the stacks, vdd - 0.15 V - vbg for the buffer.")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
        for corner in CORNERS:
            name, _, _, supply, temperature = corner
            results = {code: simulate(deck(corner, code), folder) for code in CODES}
            nominal = results[8]
            print(f"\n{name}: {supply:.2f} V, {temperature} C, reset code 8")
            print(f"{'stack':<28}{'elements (V)':<60}{'margin (mV)':>12}")
            rows = []
            for index, peak in enumerate(PEAKS):
                vsd, vdsat = nominal["tune_vsd"][index], nominal["tune_vdsat"][index]
                follower, port = nominal["follower_vgs"][index], nominal["port"][index]
                rows.append((peak, f"tune VSD {vsd:.3f} (sat {vdsat:.3f}), follower {follower:.3f}, port {port:.3f}", vsd - vdsat))
            vsd, vdsat = nominal["stage1_load_vsd"][0], nominal["stage1_load_vdsat"][0]
            rows.append(("stage 1", f"load VSD {vsd:.3f} (sat {vdsat:.3f}), VGS {nominal['stage1_vgs'][0]:.3f}", vsd - vdsat))
            vds, vdsat, drop = nominal["stage2_vds"][0], nominal["stage2_vdsat"][0], nominal["stage2_drop"][0]
            rows.append(("stage 2", f"I x RD {drop:.3f}, VDS {vds:.3f} (sat {vdsat:.3f})", vds - vdsat))
            gate, output = nominal["buffer_gate"][0], nominal["buffer_out"][0]
            rows.append(("buffer", f"vbg {gate:.3f} against vdd - 0.15 = {supply - 0.15:.3f}, output {output:.3f}", supply - 0.15 - gate))
            for stack, elements, margin in rows:
                print(f"{stack:<28}{elements:<60}{1000 * margin:>12.0f}")
            print(f"\n{'cancellation gm_cross/(gm_follower + G_load)':<52}" + "".join(f"{'code ' + str(code):>10}" for code in CODES))
            loads = [1 / 360 + nominal["stage1_gds"][0], 1 / 200 + nominal["stage2_gds"][0]]
            for index, peak in enumerate(PEAKS):
                ratios = [results[code]["gm_cross"][index] / (results[code]["gm_follower"][index] + loads[index]) for code in CODES]
                print(f"{peak:<52}" + "".join(f"{ratio:>10.3f}" for ratio in ratios))
            cgs, cgd = nominal["stage1_cgs"][0], nominal["stage1_cgd"][0]
            print(f"\ninput shunt capacitance per side at 4 GHz: {1e15 * nominal['cin_total'][0]:.0f} fF from the AC run "
                  f"(pad 150 fF, stage-1 Cgs with overlap {1e15 * cgs:.0f} fF, Cgd {1e15 * cgd:.0f} fF)")
            followers = ", ".join(f"{1e6 * current:.0f}" for current in nominal["i_follower"])
            tunes = ", ".join(f"{1e6 * abs(current):.0f}" for current in nominal["i_tune"])
            print(f"stage currents per side {1e3 * nominal['i_stage1'][0]:.2f} and {1e3 * nominal['i_stage2'][0]:.2f} mA, "
                  f"follower currents {followers} uA, tune currents {tunes} uA")
            print(f"supply current {1e3 * nominal['supply_current'][0]:.2f} mA")


if __name__ == "__main__":
    main()
