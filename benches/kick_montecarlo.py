# ---------------------------------------------------------------- #
# kick_montecarlo.py  kick decay over mismatch samples at typ      #
# ---------------------------------------------------------------- #

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import rfdeck
import stability
from measure import mismatch_header, spread

CODES      = (0, 15)
FIRST_SEED = 1001
LIMIT      = 0.1
WORKERS    = 3


def sample(folder, header, netlist, seed):
    """kick_decay of one mismatch sample at each code, the worse of the two output loads."""
    # Each code runs in a deck of its own under the same seed, so both codes see one draw.
    run_folder = folder / f"seed_{seed}"
    run_folder.mkdir(exist_ok=True)
    header_path = run_folder / "sample.header.spice"
    header_path.write_text(mismatch_header(header, seed))
    ratios = {}
    for code in CODES:
        worst = 0.0
        for outputs in stability.KICK_OUTPUTS:
            rfdeck.run(run_folder, f"kick_{outputs}_{code}",
                       stability.kick_deck(header_path, netlist, outputs, [code]))
            worst = max(worst, stability.kick_ratio(run_folder, outputs, code))
        ratios[code] = worst
    return seed, ratios


def report(samples, seeds, ratios, cpu_s):
    lines = [
        "gonpeak kick decay over mismatch",
        "",
        "1 Method",
        "",
        "The stability bench's kicked transient (a 100 ps, 50 uA current pulse into stage-1 outp,",
        f"20 ns, method trap, steps of {stability.KICK_STEP * 1e12:g} ps) is run on the whole macro at typ (tt, 1.2 V, 27 C)",
        f"with the kit's mismatch sections and seeds {seeds[0]} to {seeds[-1]}, {samples} samples, at codes",
        f"{CODES[0]} and {CODES[1]}. Each figure is the late-to-early peak ratio, the worse of differential and",
        "common mode and of the 50 ohm loads and the mixer alone. The netlists are those of",
        f"signoff/gonpeak.toml at the time of the run. Written by make kick-montecarlo SAMPLES={samples}.",
        "",
        "2 Results",
        "",
        f"The table below gives the spread at each code against the limit of {LIMIT}.",
        "",
        f"{'Code':<6}{'Median':>10}{'90th pct':>10}{'Max':>10}{'Seed':>7}{'Limit':>8}  Status",
    ]
    for code in CODES:
        result = spread(ratios[code])
        status = "met" if result.max <= LIMIT else "MISSED"
        lines.append(f"{code:<6}{result.median:>10.5f}{result.p90:>10.5f}{result.max:>10.5f}"
                     f"{seeds[result.index]:>7}{LIMIT:>8}  {status}")
    lines += [
        "",
        f"The run took {cpu_s / 60:.1f} CPU minutes in ngspice, {cpu_s / samples:.0f} s a sample.",
        "",
        "3 Samples",
        "",
        "The table below gives every sample.",
        "",
        f"{'Seed':<8}" + "".join(f"{f'Code {code}':>10}" for code in CODES),
    ]
    for index, seed in enumerate(seeds):
        lines.append(f"{seed:<8}" + "".join(f"{ratios[code][index]:>10.5f}" for code in CODES))
    return "\n".join(lines) + "\n"


def main():
    folder, header, netlist = rfdeck.environment()
    try:
        samples = int(os.environ.get("KICK_SAMPLES", "100"))
    except ValueError:
        sys.exit(f"error: KICK_SAMPLES={os.environ['KICK_SAMPLES']!r} is not a count")
    if samples < 1:
        sys.exit("error: KICK_SAMPLES must be at least 1")
    target = Path(os.environ.get("KICK_REPORT", folder / "kick_montecarlo.txt"))
    seeds = [FIRST_SEED + index for index in range(samples)]

    # A failed sample ends the run, so the samples still queued are dropped.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        done = dict(pool.map(lambda seed: sample(folder, header, netlist, seed), seeds))
    finally:
        pool.shutdown(cancel_futures=True)
    ratios = {code: [done[seed][code] for seed in seeds] for code in CODES}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime

    target.write_text(report(samples, seeds, ratios, cpu_s))
    for code in CODES:
        result = spread(ratios[code])
        print(f"kick_decay_median_{code} = {result.median:.5f}")
        print(f"kick_decay_p90_{code} = {result.p90:.5f}")
        print(f"kick_decay_max_{code} = {result.max:.5f}")
        print(f"worst_seed_{code} = {seeds[result.index]}")
    print(f"cpu_min = {cpu_s / 60:.2f}")


if __name__ == "__main__":
    main()
