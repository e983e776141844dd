# ---------------------------------------------------------------- #
# kick_step.py  the stability bench's kick at 2 ps and its own step #
# ---------------------------------------------------------------- #
# Runs the kicked transient of the stability bench at codes 0 and 15, into both output loads,
# at the 2 ps step that the kick was first planned with and at the bench's own step, and prints
# each ratio and the largest relative change. Outside CI: make kick-step.

import sys

import rfdeck
import stability

CODES      = (0, 15)
FINE_STEP  = 2e-12


def main():
    folder, header, netlist = rfdeck.environment()
    header_path = folder / "corner.header.spice"
    header_path.write_text(header)
    if not stability.KICK_STEP > FINE_STEP:
        sys.exit(f"error: the bench's step {stability.KICK_STEP:g} s is not above {FINE_STEP:g} s")

    ratios = {}
    for label, step in (("fine", FINE_STEP), ("bench", stability.KICK_STEP)):
        run = folder / label
        run.mkdir(exist_ok=True)
        for outputs in stability.KICK_OUTPUTS:
            rfdeck.run(run, f"kick_{outputs}", stability.kick_deck(header_path, netlist, outputs, CODES, step))
            for code in CODES:
                ratios[label, outputs, code] = stability.kick_ratio(run, outputs, code)

    change = 0.0
    for outputs in stability.KICK_OUTPUTS:
        for code in CODES:
            fine, bench = ratios["fine", outputs, code], ratios["bench", outputs, code]
            print(f"ratio_{outputs}_{code}_fine = {fine:.6f}")
            print(f"ratio_{outputs}_{code}_bench = {bench:.6f}")
            change = max(change, abs(bench - fine) / fine)
    print(f"bench_step_ps = {stability.KICK_STEP * 1e12:g}")
    print(f"max_change_pct = {100 * change:.3f}")


if __name__ == "__main__":
    main()
