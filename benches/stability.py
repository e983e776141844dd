# ---------------------------------------------------------------- #
# stability.py  mixed-mode Rollett K and kicked transients         #
# ---------------------------------------------------------------- #

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import rfdeck
from measure import kick, mixedmode, ngspice

CODES = range(16)
KICK_AT = 0.5e-9
KICK_OUTPUTS = ("loads", "mixer")
# trap adds no damping of its own at any step, so a lossless ring keeps its ratio near 1
# (tests/test_kick_step.py runs one in ngspice at this step). Against 2 ps on the extracted
# macro the ratios move by less than 1 % at codes 0 and 15 at every corner (doc/kick_step.txt,
# make kick-step).
KICK_STEP = 8e-12
# The kicks are most of the bench's time, so each output load's codes are split over decks that
# run side by side, one ngspice thread each.
KICK_DECKS = 4


def rollett(folder, header_path, netlist):
    """Least mixed-mode K, differential and common mode, over 0.1 to 20 GHz and every code."""
    loop = "\n".join(f"alterparam code={code}\nreset\nsp dec 20 1e8 2e10\nwrdata k_{code}.txt {' '.join(rfdeck.S_VECTORS)}"
                     for code in CODES)
    deck = f"* rollett k\n{rfdeck.macro(header_path, netlist, 'ports', 'ports')}\n.control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n"
    rfdeck.run(folder, "rollett", deck, side_by_side=True)
    least = []
    for code in CODES:
        _, modes = rfdeck.read_modes(folder / f"k_{code}.txt")
        least.append(min(float(np.min(mixedmode.rollett_k(modes[mode]))) for mode in ("dd", "cc")))
    return min(least)


def kick_deck(header_path, netlist, outputs, codes, step=KICK_STEP):
    """The kicked transient at each code, written to kick_{outputs}_{code}.txt."""
    # A 100 ps, 50 uA current pulse into stage-1 outp alone; trap, because gear damps a lossless
    # ring into a pass.
    loop = "\n".join(f"alterparam code={code}\nreset\ntran {step:g} {KICK_AT + 20e-9:g} 0 {step:g}\n"
                     f"wrdata kick_{outputs}_{code}.txt v(outp) v(outn)" for code in codes)
    return (f"* kicked transient\n{rfdeck.macro(header_path, netlist, 'quiet', outputs)}\n"
            f"ikick 0 xdut.xcore.mid_p pulse(0 50u {KICK_AT:g} 1p 1p 100p 1)\n"
            ".options method=trap\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")


def kick_ratio(folder, outputs, code):
    """Late-to-early peak ratio of one kick record, the worse of differential and common mode."""
    time, vectors = ngspice.read_wrdata(folder / f"kick_{outputs}_{code}.txt", ["v(outp)", "v(outn)"])
    differential = vectors["v(outp)"] - vectors["v(outn)"]
    common = (vectors["v(outp)"] + vectors["v(outn)"]) / 2
    return max(kick.kick_decay(time, differential, KICK_AT), kick.kick_decay(time, common, KICK_AT))


def main():
    folder, header, netlist = rfdeck.environment()
    header_path = folder / "corner.header.spice"
    header_path.write_text(header)

    with ThreadPoolExecutor(max_workers=1 + KICK_DECKS * len(KICK_OUTPUTS)) as pool:
        least = pool.submit(rollett, folder, header_path, netlist)
        runs = [pool.submit(rfdeck.run, folder, f"kick_{outputs}_deck{index}", kick_deck(header_path, netlist, outputs, codes),
                            side_by_side=True)
                for outputs in KICK_OUTPUTS for index, codes in enumerate(rfdeck.deck_groups(CODES, KICK_DECKS))]
        for run in runs:
            run.result()
        k_min = least.result()

    print(f"k_min = {k_min:.4f}")
    print(f"kick_decay = {max(kick_ratio(folder, outputs, code) for outputs in KICK_OUTPUTS for code in CODES):.5f}")


if __name__ == "__main__":
    main()
