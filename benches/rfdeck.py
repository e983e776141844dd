# ---------------------------------------------------------------- #
# rfdeck.py  decks and runs shared by the RF command benches       #
# ---------------------------------------------------------------- #

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import mixedmode, ngspice

ROOT = Path(__file__).resolve().parent.parent
RESET_CODE = 8

TITLE = re.compile(r"\*[ \t]*\w")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such vector|could not find", re.I | re.M)


def environment():
    """The run folder and the files that signoff hands to a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"error: {missing} is not set; run this bench through signoff")
    return folder, header.read_text(), netlist


def tester_header(header):
    """The corner's process and passives at the tester's 1.2 V and 27 C."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".temp"):
            line = ".temp 27"
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            line = ".param vdd=1.2"
        lines.append(line)
    return "\n".join(lines) + "\n"


def corner_temp(header):
    """The .temp of a header; a header without one can't place the 290 K source."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        sys.exit("error: the corner header has no single .temp line")
    return float(found[0])


def macro(header_path, netlist, inputs, outputs):
    """The macro awake on the bench, its trim pins set by the parameter code.

    inputs:  "ports" (.sp ports 1 and 2), "source" (one source through a noiseless balun and
             two 50 ohm resistors at 290 K) or "quiet" (50 ohm terminations).
    outputs: "ports" (.sp ports 3 and 4), "loads" (50 ohm, noiseless) or "mixer" (the mixer
             alone). The mixer pair is on the outputs in every case.
    """
    # ngspice 45 takes a resistor's temp= as 27 C plus the value, so the source resistors get
    # dtemp from the corner's own temperature to sit at 290 K.
    source_dtemp = 16.85 - corner_temp(Path(header_path).read_text())
    text = f"""
.include "{header_path}"
.include "{netlist}"
.include "{ROOT}/spice/gonpeak.sp"
.include "{ROOT}/benches/sequencer_awake.sp"
.include "{ROOT}/benches/rf_fixture.sp"

.param code={RESET_CODE}

* supplies and pins
vdd       vdd   0 {{vdd}}
vmix      vmix  0 {{vdd}}
ven       en    0 {{vdd}}
vclk      clk   0 0
vtrim0    trim0 0 {{vdd*(code-2*floor(code/2))}}
vtrim1    trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vtrim2    trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vtrim3    trim3 0 {{vdd*floor(code/8)}}

* macro, pads and mixer
xdut      inp inn outp outn en clk trim0 trim1 trim2 trim3 ready vdd 0 gonpeak
xpad_p    inp 0 rf_pad
xpad_n    inn 0 rf_pad
xmixer    outp outn vmix 0 mixer_load
"""
    text += {
        "ports": """
* tester input ports
vport1    inp   0 dc 0 ac 1 portnum 1 z0 50
vport2    inn   0 dc 0 ac 1 portnum 2 z0 50
""",
        # One source through a noiseless balun, two 50 ohm source resistors held at 290 K.
        "source": f"""
* balun-fed source at 290 K
vsource   drive 0 dc 0 ac 1
ebalun_p  src_p 0 drive 0 0.5
ebalun_n  src_n 0 drive 0 -0.5
rsource_p src_p inp 50 dtemp={source_dtemp:.2f}
rsource_n src_n inn 50 dtemp={source_dtemp:.2f}
""",
        "quiet": """
* source terminations
rsource_p inp 0 50
rsource_n inn 0 50
""",
    }[inputs]
    text += {
        "ports": """
* tester output ports behind their bias tees
vport3    tee_p 0 dc 0 ac 1 portnum 3 z0 50
vport4    tee_n 0 dc 0 ac 1 portnum 4 z0 50
xtee_p    outp tee_p cparasitic c=100p
xtee_n    outn tee_n cparasitic c=100p
""",
        "loads": """
* tester loads behind their bias tees, noiseless
rload_p   tee_p 0 50 noisy=0
rload_n   tee_n 0 50 noisy=0
xtee_p    outp tee_p cparasitic c=100p
xtee_n    outn tee_n cparasitic c=100p
""",
        "mixer": "",
    }[outputs]
    return text


def deck_groups(items, decks):
    """items dealt over that many decks that run side by side, each item in one deck."""
    return [items[index::decks] for index in range(decks)]


# nice value of the decks that a bench runs many of side by side
SIDE_BY_SIDE_NICE = 19


def run(folder, name, text, side_by_side=False):
    """Runs one deck in the run folder and returns its log; a failed run ends the bench.

    side_by_side: the deck is one of many that a bench runs at once, as the stability and model
    benches do. It then runs at nice 19, so that the single-deck runs beside it, the wake
    transients above all, keep a core each while these decks take what is left.
    """
    # title line first
    if not TITLE.match(text):
        sys.exit(f"error: deck {name} does not begin with a title line")

    # One ngspice thread a run, because the benches run several decks side by side.
    if not re.search(r"(?im)^\.control\s*$", text):
        sys.exit(f"error: deck {name} has no .control block")
    text = re.sub(r"(?im)^\.control\s*$", ".control\nset num_threads=1", text, count=1)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]
    if side_by_side:
        command = ["nice", "-n", str(SIDE_BY_SIDE_NICE), *command]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        sys.exit(f"error: ngspice run {name} failed: {found[0] if found else 'exit ' + str(done.returncode)}; see {folder / name}.log")
    return log


S_VECTORS = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]


def read_modes(path):
    """Frequencies and mixed-mode blocks (dd, dc, cd, cc) of a wrdata file of S_VECTORS."""
    freq, vectors = ngspice.read_wrdata(path, S_VECTORS)
    s = np.array([[vectors[f"S_{row}_{column}"] for column in range(1, 5)] for row in range(1, 5)]).transpose(2, 0, 1)
    return freq, mixedmode.mixed_mode(mixedmode.network_from_sp(freq, s))
