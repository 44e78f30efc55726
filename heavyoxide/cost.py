"""Cost table of a CI run: CPU seconds of the characteriser per cell, corner and part, of each bench piece
per corner with its cost per device and simulated ns, and the seconds of each check of signoff run.

Reads what the run left in build/: the characteriser's cost.csv, the piece runs of signoff's spec check
with the CPU and wall seconds that the bench command wrote for them, and signoff's report.json. A
piece's process figure is the user and system time of its whole ngspice process, summed over its threads,
and gives its cost per device and simulated ns. Its analysis figure is ngspice's "Total analysis time",
printed by `rusage time` at the end of each deck, for its operating point and transient. This ngspice
takes that time from a wall clock, so it is no CPU figure where runs share the cores. Every input must be
there and parse; a missing or garbled one fails.
"""
import argparse
import csv
import json
import re
import sys
from collections import Counter
from pathlib import Path

from .benches import WHOLE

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
    """(analysis seconds by ngspice's own timer, devices, simulated ns) of one run of a bench deck in its folder."""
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


def timings(path):
    """{piece: (process CPU seconds, wall seconds)} from the pieces.csv of a bench run, with its whole row."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    found = {}
    for number, row in enumerate(csv.DictReader(path.read_text().splitlines()), start=2):
        try:
            found[row["piece"]] = (float(row["cpu_s"]), float(row["wall_s"]))
        except (KeyError, TypeError, ValueError):
            raise CostError(f"{path}:{number}: garbled row {row}") from None
    if WHOLE not in found or len(found) < 2:
        raise CostError(f"{path} has no piece or no {WHOLE} row")
    return found


def benches(spec, extracted):
    """{(bench, run, piece): (analysis s, process CPU s, wall s, devices, simulated ns)} of every piece
    run under spec, and the whole of each run under piece WHOLE with its process CPU and wall seconds."""
    spec = Path(spec)
    pieces = sorted(path.parent for path in spec.glob("*/*/*/run.sp"))
    if not pieces:
        raise CostError(f"no bench run under {spec}")
    found = {}
    for run in sorted({piece.parent for piece in pieces}):
        times = timings(run / "pieces.csv")
        names = {piece.name for piece in pieces if piece.parent == run}
        if names != set(times) - {WHOLE}:
            raise CostError(f"{run / 'pieces.csv'} does not list the pieces run in {run}")
        for name in sorted(names):
            analysis, count, ns = deck_run(run / name, extracted)
            found[run.parent.name, run.name, name] = (analysis, *times[name], count, ns)
        found[run.parent.name, run.name, WHOLE] = (None, *times[WHOLE], None, None)
    return found


def largest_piece(runs, corner="ss"):
    """(process CPU seconds, key) of the costliest piece run at a corner."""
    found = [(values[1], key) for key, values in runs.items() if key[2] != WHOLE and key[1].startswith(corner)]
    if not found:
        raise CostError(f"no bench piece run at {corner}")
    return max(found)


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
    lines += ["| bench | run | piece | analysis s, wall clock | process CPU s | wall s | devices | simulated ns | "
              "ms per device per ns |", "|---|---|---|---|---|---|---|---|---|"]
    for (bench, run, piece), (analysis, cpu, wall, count, ns) in runs.items():
        if piece == WHOLE:
            lines.append(f"| {bench} | {run} | {piece} | | {cpu:.1f} | {wall:.1f} | | | |")
        else:
            lines.append(f"| {bench} | {run} | {piece} | {analysis:.1f} | {cpu:.1f} | {wall:.1f} | {count} | {ns:g} | "
                         f"{1000 * cpu / count / ns:.3g} |")
    cpu, (bench, run, piece) = largest_piece(runs)
    lines += ["", f"costliest piece at ss: {bench} {run} {piece}, {cpu:.1f} process CPU s (the plan's cap is 300)"]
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
