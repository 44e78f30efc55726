import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..build import DRAWN
from ..liberty import CellView, library_text
from .cells import CELLS, CellError, dynamic_arcs, dynamic_constraints, ports, static_arcs
from .measure import MeasureError
from .spice import Corner, SpiceError
from .sweep import SLEWS, Job, SweepError

CONFIG = "signoff/hvlib.toml"
LIMITS = "signoff/hvlib.limits.toml"
LIBRARY = "heavyoxide"
GENERATOR = "heavyoxide/characterize from the netlists of signoff extract"


class CharacterizeError(Exception):
    pass


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"no corners: {path} is missing")
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in tomllib.loads(path.read_text()).get("corner", [])]
    if not found:
        raise CharacterizeError(f"{path} holds no corner")
    return found


def area(name, lef_folder="lef"):
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise CharacterizeError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacterizeError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def extract(names, config=CONFIG):
    result = subprocess.run(["signoff", "extract", config, *names], capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterizeError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")
    for name in names:
        if not Path(f"build/extracted/{name}.spice").is_file():
            raise CharacterizeError(f"signoff extract wrote no build/extracted/{name}.spice")


def tasks(cell, corner, work):
    """Independent pieces of one cell at one corner, each with its own folder."""
    job_ports = ports(f"cells/{cell.name}.cdl")
    netlist = Path(f"build/extracted/{cell.name}.spice").resolve()
    folder = Path(work) / corner.name / cell.name

    def job(tag):
        return Job(cell, job_ports, corner, str(netlist), folder / tag)

    found = []
    arcs = cell.arcs or (dynamic_arcs(cell) if cell.precharge else static_arcs(cell))
    for number, group in enumerate(arcs):
        found.append(("arc", group, job(f"arc{number}"), "arc_table"))
    if cell.precharge:
        for number, group in enumerate(dynamic_constraints(cell)):
            found.append(("constraint", group, job(f"constraint{number}"), "constraint_table"))
    for pin in cell.inputs:
        found.append(("capacitance", pin, job(f"capacitance_{pin}"), "capacitance"))
    found.append(("leakage", None, job("leakage"), "leakage"))
    return found


def perform(task):
    kind, subject, job, method = task
    return getattr(job, method)(subject) if subject is not None else getattr(job, method)()


def view(cell, results):
    inputs = {pin: value for kind, pin, value in results if kind == "capacitance"}
    outputs = dict(cell.state_output) if cell.statetable else dict(cell.functions)
    arcs = [value for kind, _, value in results if kind == "arc"]
    leakage = next(value for kind, _, value in results if kind == "leakage")
    constraints = {}
    for kind, _, value in results:
        if kind != "constraint":
            continue
        constraint = value.constraint
        partner = cell.partner(constraint.pin)
        constraints.setdefault((constraint.pin, constraint.kind), {})[constraint.edge] = value.table
        if partner:
            other = "fall" if constraint.edge == "rise" else "rise"
            constraints.setdefault((partner, constraint.kind), {})[other] = value.table
    listed = [(pin, cell.precharge, kind, tables) for (pin, kind), tables in sorted(constraints.items())]
    return CellView(cell.name, area(cell.name), inputs, outputs, arcs, listed, leakage, cell.statetable)


KINDS = ("arc", "constraint", "capacitance", "leakage")


def cost_text(plan):
    """CSV of the tasks, decks, transients and CPU seconds of ngspice per cell, corner and kind of task."""
    rows = {}
    for corner, cell, (kind, _, job, _) in plan:
        row = rows.setdefault((cell.name, corner.name, kind), [0, 0, 0, 0.0])
        row[0] += 1
        row[1] += job.decks
        row[2] += job.transients
        row[3] += job.seconds
    lines = ["cell,corner,kind,tasks,decks,transients,cpu_s"]
    lines += [f"{cell},{corner},{kind},{a},{b},{c},{s:.2f}" for (cell, corner, kind), (a, b, c, s) in rows.items()]
    return "\n".join(lines) + "\n"


def describe(subject):
    if isinstance(subject, list):
        first = subject[0]
        if hasattr(first, "related_edge"):
            return f"{first.related} {first.related_edge} to {first.output} {first.output_edge}"
        return f"{first.kind} {first.pin} {first.edge}"
    return subject or ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterises the cells into Liberty at every corner.")
    parser.add_argument("cells", nargs="*", default=[name for name in CELLS if name in DRAWN])
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already in build/extracted")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        raise CharacterizeError(f"no characterisation plan for {', '.join(unknown)}")
    chosen = [c for c in corners() if not args.corners or c.name in args.corners]
    if args.corners and len(chosen) != len(args.corners):
        raise CharacterizeError(f"unknown corner among {', '.join(args.corners)}")

    started = time.monotonic()
    if not args.no_extract:
        extract(args.cells)
    plan = [(corner, CELLS[name], task) for corner in chosen for name in args.cells
            for task in tasks(CELLS[name], corner, args.work)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(perform, task) for _, _, task in plan]
        done = []
        for (corner, cell, task), future in zip(plan, futures):
            try:
                done.append(future.result())
            except (SpiceError, SweepError, MeasureError) as error:
                raise CharacterizeError(f"{cell.name} at {corner.name}, {task[0]} {describe(task[1])}: {error}") from None

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        views = []
        for name in args.cells:
            results = [(task[0], task[1], value) for (c, cell, task), value in zip(plan, done)
                       if c is corner and cell.name == name]
            views.append(view(CELLS[name], results))
        path = out / f"{LIBRARY}_{corner.name}.lib"
        path.write_text(library_text(f"{LIBRARY}_{corner.name}", corner, views, GENERATOR, max_transition=SLEWS[-1]))
        print(f"wrote {path}")
    for kind in KINDS:
        jobs = [task[2] for _, _, task in plan if task[0] == kind]
        print(f"{kind}: {len(jobs)} tasks, {sum(j.decks for j in jobs)} decks, "
              f"{sum(j.transients for j in jobs)} transients, {sum(j.seconds for j in jobs):.0f} CPU s of ngspice")
    costs = Path(args.work) / "cost.csv"
    costs.write_text(cost_text(plan))
    print(f"wrote {costs}")
    print(f"characterised {len(args.cells)} cells at {len(chosen)} corners in {len(plan)} tasks on {args.jobs} "
          f"workers, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacterizeError, CellError, SpiceError, SweepError, MeasureError) as error:
        sys.exit(f"characterize: {error}")
