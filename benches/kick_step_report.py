# ---------------------------------------------------------------- #
# kick_step_report.py  collects the kick-step runs into one page   #
# ---------------------------------------------------------------- #

import sys
from pathlib import Path

import stability
from measure import ngspice
from measure.checks import MeasureError

import kick_step

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "kick_step" / "spec" / "kick_step"


def figures(corner):
    log = RUNS / corner / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing; run make kick-step")
    names = [f"ratio_{outputs}_{code}_{label}" for outputs in stability.KICK_OUTPUTS
             for code in kick_step.CODES for label in ("fine", "bench")]
    return ngspice.values(log.read_text(), names + ["bench_step_ps", "max_change_pct"])


def report(corners, found):
    steps = {found[corner]["bench_step_ps"] for corner in corners}
    if len(steps) != 1:
        raise MeasureError(f"the corners ran at different steps: {sorted(steps)}")
    step = steps.pop()
    worst = max(corners, key=lambda corner: found[corner]["max_change_pct"])
    lines = [
        "gonpeak kick decay at two steps",
        "",
        "1 Method",
        "",
        "The stability bench's kicked transient (a 100 ps, 50 uA current pulse into stage-1 outp,",
        f"20 ns, method trap) is run on the whole macro at {kick_step.FINE_STEP * 1e12:g} ps and at the bench's",
        f"step of {step:g} ps, at codes {' and '.join(str(code) for code in kick_step.CODES)}, into the 50 ohm loads and into the mixer",
        "alone, at each corner. The netlists are those of signoff/gonpeak.toml at the time of the",
        "run, with lna_core and output_buffer extracted. Written by make kick-step.",
        "",
        "2 Results",
        "",
        f"The table below gives each ratio at {kick_step.FINE_STEP * 1e12:g} ps and at {step:g} ps, and the largest relative",
        f"change at each corner. The largest is {found[worst]['max_change_pct']:.3f} % at {worst}.",
        "",
        f"{'Corner':<11}{'Load':<7}" + "".join(f"{f'Code {code} fine':>15}{f'Code {code} step':>15}" for code in kick_step.CODES)
        + f"{'Change %':>10}",
    ]
    for corner in corners:
        for index, outputs in enumerate(stability.KICK_OUTPUTS):
            row = f"{corner if index == 0 else '':<11}{outputs:<7}"
            row += "".join(f"{found[corner][f'ratio_{outputs}_{code}_fine']:>15.6f}{found[corner][f'ratio_{outputs}_{code}_bench']:>15.6f}"
                           for code in kick_step.CODES)
            row += f"{found[corner]['max_change_pct']:>10.3f}" if index == 0 else ""
            lines.append(row)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kick_step_report.py OUTPUT CORNER ...")
    target, corners = Path(sys.argv[1]), sys.argv[2:]
    try:
        found = {corner: figures(corner) for corner in corners}
        text = report(corners, found)
    except MeasureError as failure:
        sys.exit(f"error: {failure}")
    target.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
