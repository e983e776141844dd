# ---------------------------------------------------------------- #
# crossings_report.py  collects the crossing runs into one page    #
# ---------------------------------------------------------------- #

import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
RUNS   = ROOT / "build" / "crossings"
OUT    = ROOT / "build" / "signoff" / "crossings"


def read(path):
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run make crossings")
    text = path.read_text().rstrip()
    if not text:
        sys.exit(f"error: {path} is empty")
    return text


def corners(names):
    defined = {corner["name"]: corner for corner in tomllib.loads(CONFIG.read_text()).get("corner", [])}
    missing = [name for name in names if name not in defined]
    if missing:
        sys.exit(f"error: {CONFIG} defines no corner {', '.join(missing)}")
    return [defined[name] for name in names]


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: crossings_report.py OUTPUT 'BENCH ...' CROSSING ...")
    target, benches, names = Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
    crossings = corners(names)

    lines = [
        "gonpeak at the crossings of the specification's ranges",
        "",
        "1 Crossings",
        "",
        "The five sign-off corners pair the slow MOS corner with 1.08 V and wcs passives and the",
        "fast one with 1.32 V and bcs passives. The crossings below take other pairs that the",
        "specification's ranges allow. Passives not named are at typ.",
        "",
        f"{'Crossing':<22}{'MOS':<5}{'vdd (V)':>8}{'temp (C)':>10}  {'res':<5}{'cap':<5}",
    ]
    for corner in crossings:
        lines.append(f"{corner['name']:<22}{corner['process']:<5}{corner['vdd']:>8.2f}{corner['temp']:>10}  "
                     f"{corner.get('res', 'typ'):<5}{corner.get('cap', 'typ'):<5}")
    lines += [
        "",
        f"Each crossing runs the benches {', '.join(benches.split())} once, on the netlists that",
        "signoff/gonpeak.toml names at the time. make crossings runs, for each crossing,",
        "",
        f"    signoff sim benches/crossings.toml {benches} --corner CROSSING --samples 0 -j 3",
        "",
        "which judges every row of those benches at the crossing. The rows that the specification",
        "states at one corner only (power_down_current at fast_hot; sdd21_typical, main_typical and",
        "active_power at typ) are information here.",
        "Every other row that signoff reports as missed or not measured is a miss at that crossing.",
        "",
        "2 Results",
        "",
        "Each section below gives signoff's table for one crossing, then every line that it printed.",
        "signoff sim exits with status 1 when a row other than a stretch row is missed or not",
        "measured, or when a bench fails to run.",
    ]
    for index, corner in enumerate(crossings, start=1):
        name = corner["name"]
        status = read(RUNS / f"{name}.status")
        user, system, elapsed = read(RUNS / f"{name}.time").split()[-3:]
        lines += [
            "",
            f"2.{index} {name}",
            "",
            f"signoff sim exit status {status}, CPU {(float(user) + float(system)) / 60:.1f} min, "
            f"wall {float(elapsed) / 60:.1f} min.",
            "",
            read(OUT / name / "spec" / "table.md"),
            "",
            read(RUNS / f"{name}.log"),
        ]
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
