# ---------------------------------------------------------------- #
# plots.py  datasheet plots from the typical-corner runs           #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import rfdeck
from measure import band, ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
SPARAMS = ROOT / "build/signoff/gonpeak.sim.sparams+wake/spec/sparams/typ"
WAKE = ROOT / "build/signoff/gonpeak.sim.sparams+wake/spec/wake/typ"
DOC = ROOT / "doc"
NOTE = "schematic, typ; drawn by benches/plots.py from make main"


def sdd(code):
    freq, modes = rfdeck.read_modes(SPARAMS / f"pick_{code}.txt")
    return freq, modes["dd"]


def sparams_plot():
    curves = {code: sdd(code) for code in range(16)}
    picked = trim.pick_code({code: band.edge_difference_db(freq, dd[:, 1, 0]) for code, (freq, dd) in curves.items()})
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for code, (freq, dd) in curves.items():
        style = {"color": "C3", "lw": 2, "label": f"code {code}, picked"} if code == picked else {"color": "0.7", "lw": 0.8}
        gain_axis.plot(freq / 1e9, band.db(dd[:, 1, 0]), **style)
        match_axis.plot(freq / 1e9, band.db(dd[:, 0, 0]), **style)
    gain_axis.axhline(12, color="k", ls="--", lw=0.8)
    match_axis.axhline(-7, color="k", ls="--", lw=0.8)
    gain_axis.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", title="Sdd21, 16 codes, 1.2 V, 27 C")
    match_axis.set(xlabel="frequency (GHz)", ylabel="Sdd11 (dB)", title="Sdd11")
    gain_axis.legend(loc="lower left", fontsize=8)
    figure.text(0.99, 0.01, NOTE, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(DOC / "sparams_typ.png", dpi=80)


def wake_plot():
    columns = ["v(outp)", "v(outn)", "v(xdut.bias_en)", "v(xdut.core_en)", "v(ready)"]
    time, vectors = ngspice.read_wrdata(WAKE / "wake.txt", columns)
    figure, axis = plt.subplots(figsize=(9, 3.6))
    axis.plot(time * 1e9, 1e3 * (vectors["v(outp)"] - vectors["v(outn)"]), lw=0.3, color="C0", label="v(outp, outn) (mV)")
    for offset, name in enumerate(["v(xdut.bias_en)", "v(xdut.core_en)", "v(ready)"]):
        axis.plot(time * 1e9, 60 + 25 * offset + 20 * vectors[name] / vectors[name].max(), lw=1, color=f"C{offset + 1}", label=name[2:-1])
    axis.set(xlabel="time (ns)", title="Wake-up, -40 dBm 4 GHz tone per side, reset code")
    axis.legend(loc="lower right", fontsize=8)
    figure.text(0.99, 0.01, NOTE, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(DOC / "wake_typ.png", dpi=80)


def main():
    if not (SPARAMS / "pick_0.txt").exists() or not (WAKE / "wake.txt").exists():
        sys.exit("error: no typical-corner runs in build/signoff; run make main first")
    sparams_plot()
    wake_plot()


if __name__ == "__main__":
    main()
