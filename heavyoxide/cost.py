"""Cost table of a CI run: CPU seconds of the characteriser per cell, corner and part, of each bench deck
per corner with its cost per device and simulated ns, and the seconds of each check of signoff run.

Reads what the run left in build/: the characteriser's cost.csv, the run logs of signoff's spec check
and signoff's report.json. A bench run's figure is ngspice's "Total analysis time", printed by `rusage
time` at the end of each deck: the CPU time of its operating point and transient, without the measures
that follow. Every input must be there and parse; a missing or garbled one fails.
"""
import argparse
import csv
import json
import re
import sys
from collections import Counter
from pathlib import Path

KINDS = {"arc": "delay tables", "constraint": "constraint searches", "capacitance": "capacitance",
         "leakage": "leakage"}
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)\s*$", re.M)
INSTANCE = re.compile(r"^X\d+ .* (\w+)\s*$", re.M)
TRAN = re.compile(r"^tran \S+ ([\d.]+)(n|u|m)?\s*$", re.M)
UNIT_NS = {"n": 1.0, "u": 1e3, "m": 1e6, None: 1e9}


class CostError(Exception):
    pass


def characteriser(path):
    """{(cell, corner): {kind: CPU seconds}} from the characteriser's cost.csv."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    rows = list(csv.DictReader(path.read_text().splitlines()))
    if not rows:
        raise CostError(f"{path} holds no row")
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            kind, seconds = row["kind"], float(row["cpu_s"])
            cell, corner = row["cell"], row["corner"]
        except (KeyError, TypeError, ValueError):
            raise CostError(f"{path}:{number}: garbled row {row}") from None
        if kind not in KINDS or not cell or not corner or seconds < 0:
            raise CostError(f"{path}:{number}: garbled row {row}")
        kinds = found.setdefault((cell, corner), {})
        kinds[kind] = kinds.get(kind, 0.0) + seconds
    return found


def devices(cell, extracted):
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise CostError(f"{path} is missing")
    count = sum(1 for line in path.read_text().splitlines() if line.startswith("X"))
    if not count:
        raise CostError(f"{path} holds no device")
    return count


def deck_run(folder, extracted):
    """(CPU seconds, devices, simulated ns) of one run of a bench deck in its folder."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise CostError(f"{path} is missing")
    cpu = CPU_LINE.findall(log.read_text(errors="replace"))
    if len(cpu) != 1:
        raise CostError(f"{log}: {len(cpu)} lines of CPU time, expected one")
    text = deck.read_text(errors="replace")
    cells = INSTANCE.findall(text)
    stops = TRAN.findall(text)
    if not cells or len(stops) != 1:
        raise CostError(f"{deck}: {len(cells)} instances and {len(stops)} transients")
    total = sum(devices(cell, extracted) * n for cell, n in Counter(cells).items())
    value, unit = stops[0]
    return float(cpu[0]), total, float(value) * UNIT_NS[unit or None]


def benches(spec, extracted):
    """{(bench, run folder name): (CPU seconds, devices, simulated ns)} of every run under spec."""
    spec = Path(spec)
    runs = sorted(path.parent for path in spec.glob("*/*/run.sp"))
    if not runs:
        raise CostError(f"no bench run under {spec}")
    return {(run.parent.name, run.name): deck_run(run, extracted) for run in runs}


def checks(path):
    """{check: seconds} from signoff's report.json."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        found = {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise CostError(f"{path}: no seconds for each check") from None
    if not found:
        raise CostError(f"{path} holds no check")
    return found


def table(characterised, runs, seconds):
    lines = ["| cell | corner | " + " | ".join(KINDS.values()) + " | total |", "|---|---|" + "---|" * (len(KINDS) + 1)]
    for (cell, corner), kinds in characterised.items():
        values = [kinds.get(kind, 0.0) for kind in KINDS]
        lines.append(f"| {cell} | {corner} | " + " | ".join(f"{v:.1f}" for v in values) + f" | {sum(values):.1f} |")
    total = sum(sum(kinds.values()) for kinds in characterised.values())
    lines += ["| all | | " + " | ".join(f"{sum(k.get(kind, 0.0) for k in characterised.values()):.1f}" for kind in KINDS)
              + f" | {total:.1f} |", ""]
    lines += ["| bench | run | analysis CPU s | devices | simulated ns | ms per device per ns |", "|---|---|---|---|---|---|"]
    for (bench, run), (cpu, count, ns) in runs.items():
        lines.append(f"| {bench} | {run} | {cpu:.1f} | {count} | {ns:g} | {1000 * cpu / count / ns:.3g} |")
    lines += ["", "| signoff check | seconds |", "|---|---|"]
    lines += [f"| {name} | {value:.0f} |" for name, value in sorted(seconds.items(), key=lambda item: -item[1])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the cost table of a CI run from what it left in build/.")
    parser.add_argument("--characterize", default="build/characterize/cost.csv")
    parser.add_argument("--signoff", default="build/signoff/hvlib")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    folder = Path(args.signoff)
    print(table(characteriser(args.characterize), benches(folder / "spec", args.extracted),
                checks(folder / "report.json")), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CostError as error:
        sys.exit(f"cost: {error}")
