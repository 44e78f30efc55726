"""Keeper and charge-sharing benches of the dynamic cells: writes the decks and reads their runs.

Each deck holds one instance of a dynamic cell per input vector, side by side in one transient.
signoff supplies the models, corner, temperature and the extracted cells, and runs `post` on the
deck's output, which prints the worst figures that the specification rows judge.
"""
import argparse
import functools
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import build
from .characterize.cells import CELLS, NORA, evaluate, ports

CDL = Path(__file__).resolve().parents[1] / "cells"


@dataclass(frozen=True)
class Hold:
    """A net held by a source, at VDD for level 1 and at ground for 0; inner for a net inside the cell."""
    net: str
    level: int
    inner: bool = False


@dataclass(frozen=True)
class Node:
    """A dynamic node of a cell and how the benches judge it."""
    net: str
    fails: str                  # "falls" from its precharge to VDD, "rises" from its predischarge to 0 V
    output: str = None          # the output pin it drives, or is
    holds: str = None           # Liberty expression of where it must keep its level; by default where its output is 0
    keeper_off: Hold = None     # what turns its keeper off in the copy without keeper

    def __post_init__(self):
        if self.fails not in ("falls", "rises"):
            raise ValueError(f"{self.net} {self.fails}: a dynamic node falls or rises")

    @property
    def label(self):
        return (self.output or self.net).lower()


def domino(output, net):
    return Node(net, "falls", output=output, keeper_off=Hold(output, 1))


# DYNAMIC CELLS
# A node without an output is its stage's output, so its own droop counts in the out figure.
DYNAMIC = {"hvd_pch": [domino("Y", "x")], "hvd_carry": [domino("C0O", "x0"), domino("C1O", "x1")],
           "hvd_sum": [domino("S", "x")], "hvd_and4_domino": [domino("Y", "x")],
           "hvd_and8_nora": [Node("xa", "falls", holds="!(V0 & V1 & V2 & V3)", keeper_off=Hold("ka", 1, inner=True)),
                             Node("xb", "falls", holds="!(V4 & V5 & V6 & V7)", keeper_off=Hold("kb", 1, inner=True)),
                             Node("Y", "rises", output="Y", keeper_off=Hold("yn", 0, inner=True))]}
# inputs that arrive during evaluate, from the domino stage before; the others settle in precharge
LATE = {"hvd_pch": set(), "hvd_carry": {"C0I", "C1I"}, "hvd_sum": {"C0I", "C1I"},
        "hvd_and4_domino": {"A", "B", "C", "D"}, "hvd_and8_nora": set(NORA)}
LOAD_FF = 2                  # output load: the smallest of the Liberty tables, where a glitch is sharpest

# KEEPER: precharge for 1 us, then evaluate held for 1 ms
KEEPER_EVAL_US = 1.0
KEEPER_HOLD_MS = 1.0
# SHARE: two 8 ns cycles, EVAL high from 1 to 4 ns of each; data moves at 6 ns, 3 ns before the second EVAL
# (closer, its edges leave the discharged stack nodes further below ground), carries 0.5 ns after EVAL.
# Against 10 ns cycles with EVAL high for 5 ns, the judged figures kept five digits at every corner and the
# run took 4 to 6 % less CPU.
PERIOD_NS, EVAL_NS, HIGH_NS, DATA_NS, LATE_NS, EDGE_NS = 8.0, 1.0, 3.0, 6.0, 0.5, 0.1
SLOPE_PS = 10                # half the span over which the slope of x is taken at VDD / 2
SAVE_LINE = 20               # voltages per save line
STEP_PS = 50                 # against a 5 ps run of 40 instances no glitch moved by 0.04 % of VDD; 20 ps took twice as long

# KLU gave the same figures as Sparse 1.3 on 80 share instances, in 31 s against 37 s; with Sparse 1.3,
# 80 instances had taken 2.4 times as long as 40 over the same time points
SOLVER = ["* SOLVER", ".option klu", ""]

# CPU time of the run for the cost table of CI: "Total analysis time (seconds) = ..." in its output
CPU = ["rusage time"]

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def default_cells():
    """The dynamic cells whose layout is drawn."""
    return [name for name in DYNAMIC if name in build.DRAWN]


def chosen(names):
    names = default_cells() if names is None else list(names)
    unknown = [name for name in names if name not in DYNAMIC]
    if unknown:
        raise BenchError(f"no dynamic cell {', '.join(unknown)}")
    return names


def legal_states(name):
    """Every legal assignment of a cell's data inputs, EVAL left out."""
    cell = CELLS[name]
    states = cell.side_states({cell.precharge: 1})
    for state in states:
        del state[cell.precharge]
    return states


def holds(name, node, state):
    """Whether node must keep its precharged level under state, in evaluate."""
    cell = CELLS[name]
    inputs = dict(state, **{cell.precharge: 1})
    if node.holds:
        return bool(evaluate(node.holds, inputs))
    return not cell.value(node.output, inputs)


def held(name, state):
    """Dynamic nodes that must keep their level under state."""
    return held_by_values(name, tuple(state.items()))


@functools.cache
def held_by_values(name, values):
    return [node for node in DYNAMIC[name] if holds(name, node, dict(values))]


def evaluating(name, state):
    return [node for node in DYNAMIC[name] if not holds(name, node, state)]


# STATED LISTS: hvd_and8_nora's 256 states would give 65280 share pairs
ALL_LOW = dict.fromkeys(NORA, 0)
ALL_HIGH = dict.fromkeys(NORA, 1)
# A completed cycle, then V4 to V7 complete while V0 to V3 wait: MPB, next to Y, opens onto m, which would
# still hold VDD from the first cycle but for its predischarge.
SERIES_NODE_PAIR = (ALL_HIGH, dict(ALL_LOW, V4=1, V5=1, V6=1, V7=1))


def one_nibble_complete():
    """States of hvd_and8_nora with one of V0 to V3 and V4 to V7 all high and the other not."""
    return [state for state in legal_states("hvd_and8_nora")
            if all(state[pin] for pin in NORA[:4]) != all(state[pin] for pin in NORA[4:])]


def nora_keeper_states():
    return [ALL_LOW, *one_nibble_complete()]


def nora_share_pairs():
    one = one_nibble_complete()
    return [(first, second) for first in [ALL_HIGH, *one] for second in [*one, ALL_LOW]]


STATED = {"hvd_and8_nora": (nora_keeper_states, nora_share_pairs)}


def keeper_vectors(names=None):
    """(cell, state) for every legal state that holds a node, and the state with every input low."""
    vectors = []
    for name in chosen(names):
        if name in STATED:
            states = STATED[name][0]()
        else:
            states = legal_states(name)
            low = {pin: 0 for pin in states[0]}
            if low not in states:
                states.append(low)
        vectors += [(name, state) for state in states if held(name, state)]
    return vectors


def full_pairs(name):
    """(cell, first, second): any legal first cycle, then a legal second cycle that holds a node."""
    if name not in DYNAMIC:
        raise BenchError(f"no dynamic cell {name}")
    states = legal_states(name)
    seconds = [state for state in states if held(name, state)]
    return [(name, first, second) for first in states for second in seconds]


def share_vectors(names=None):
    """The full pairs of each cell, or its stated list."""
    vectors = []
    for name in chosen(names):
        if name in STATED:
            vectors += [(name, first, second) for first, second in STATED[name][1]()]
        else:
            vectors += full_pairs(name)
    return vectors


def evaluating_vectors(names=None):
    """(cell, state, nodes that evaluate) for every legal state that evaluates a node of a dynamic cell."""
    vectors = []
    for name in chosen(names):
        for state in legal_states(name):
            nodes = evaluating(name, state)
            if nodes:
                vectors.append((name, state, nodes))
    return vectors


@functools.cache
def port_order(name):
    return ports(CDL / f"{name}.cdl")


def instance(number, name, nets):
    """An instance line in the schematic's port order; outputs on o<number>_<pin>."""
    by_pin = dict(nets, VDD="vdd", VSS="0", **{pin: f"o{number}_{pin.lower()}" for pin in CELLS[name].outputs})
    return f"X{number} {' '.join(by_pin[pin] for pin in port_order(name))} {name}"


def describe(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def probe(number, name, net):
    """The voltage of a net of instance number: an output's own net, or the inner net through the instance."""
    if net in CELLS[name].outputs:
        return f"v(o{number}_{net.lower()})"
    return f"v(x{number}.{net})"


def move(tag, voltage, node, window):
    """Measure and let lines that set droop to the node's move away from its precharged level, in % of VDD."""
    if node.fails == "falls":
        return [f"meas tran low{tag} MIN {voltage} {window}"], [f"let droop{tag} = 100 * (vs - low{tag}) / vs"]
    return [f"meas tran high{tag} MAX {voltage} {window}"], [f"let droop{tag} = 100 * high{tag} / vs"]


def keeper_deck(names=None):
    start, stop = KEEPER_EVAL_US * 1e-6, KEEPER_EVAL_US * 1e-6 + KEEPER_HOLD_MS * 1e-3
    lines = ["Keeper hold of the dynamic cells at 125 C; written by heavyoxide/benches.py, do not edit",
             "* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs",
             "* and their dynamic nodes are measured from 1 us after EVAL rises to the end.", "",
             *SOLVER, "* SUPPLY AND EVAL", "VDD vdd 0 {vdd}",
             f"VEV eval 0 PWL(0 0 {start:g} 0 {start + EDGE_NS * 1e-9:g} {{vdd}})", "", "* INSTANCES"]
    measures = []
    for number, (name, state) in enumerate(keeper_vectors(names)):
        nets = {pin: "vdd" if value else "0" for pin, value in state.items()}
        nets[CELLS[name].precharge] = "eval"
        lines += [f"* {number}: {name} {describe(state)}", instance(number, name, nets)]
        lines += [f"C{number}_{pin.lower()} o{number}_{pin.lower()} 0 {LOAD_FF}f" for pin in CELLS[name].outputs]
        measures += [(number, name, node) for node in held(name, state)]
    window = f"FROM={start + 1e-6:g} TO={stop:g}"
    lines += ["", ".control", f"tran 1u {stop:g}", "let vs = v(vdd)[0]"]
    for number, name, node in measures:
        tag = f"{number}_{node.label}"
        measure, droop = move(tag, probe(number, name, node.net), node, window)
        if node.output:
            lines += [f"meas tran top{tag} MAX v(o{tag}) {window}", *measure, f"let hold{tag} = 100 * top{tag} / vs",
                      *droop, f'echo "hold_{tag} = $&hold{tag}"']
        else:
            lines += [*measure, *droop, f'echo "hold_{tag} = $&droop{tag}"']
        lines.append(f'echo "droop_{tag} = $&droop{tag}"')
    lines += [f'echo "held_outputs = {len(measures)}"', *CPU, ".endc", ".end", ""]
    return "\n".join(saved(lines))


def wave(first, second, late):
    """PWL of an input over the two cycles; a late input pulses with EVAL, an early one moves at DATA_NS."""
    low, high, ns = "0", "{vdd}", lambda t: f"{t:g}n"
    if not late:
        if first == second:
            return f"PWL(0 {high if first else low})"
        a, b = (high, low) if first else (low, high)
        return f"PWL(0 {a} {ns(DATA_NS)} {a} {ns(DATA_NS + EDGE_NS)} {b})"
    points = [(0, low)]
    for cycle, value in enumerate((first, second)):
        if value:
            rise = cycle * PERIOD_NS + EVAL_NS + LATE_NS
            fall = cycle * PERIOD_NS + EVAL_NS + HIGH_NS + LATE_NS
            points += [(rise, low), (rise + EDGE_NS, high), (fall, high), (fall + EDGE_NS, low)]
    return "PWL(" + " ".join(f"{ns(t) if t else 0} {v}" for t, v in points) + ")"


def share_deck(names=None):
    return share_text(share_vectors(names), evaluating_vectors(names))


def pair_decks(name, size):
    """The full pair list of one cell over decks of at most size instances, numbered on through the list."""
    if size < 1:
        raise BenchError(f"{size} instances per deck")
    pairs = full_pairs(name)
    decks = []
    for first in range(0, len(pairs), size):
        last = min(first + size, len(pairs)) - 1
        title = f"Charge sharing of {name}, pairs {first} to {last} of {len(pairs)}"
        decks.append(share_text(pairs[first:last + 1], None, first, title))
    return decks


def share_text(pairs, evaluations, first=0, title="Charge sharing of the dynamic cells"):
    """A share deck of pairs numbered from first, and of evaluations with and without keeper unless None."""
    lines = [f"{title}; written by heavyoxide/benches.py, do not edit",
             "* Each instance runs two cycles: any legal vector, then one that holds a dynamic node high.",
             "* Data inputs move in precharge; the carry ins pulse 0.5 ns after EVAL, as from a domino stage.",
             "* Each held output is measured through the second evaluate phase.", "",
             *SOLVER, "* SUPPLY AND EVAL", "VDD vdd 0 {vdd}",
             f"VEV eval 0 PULSE(0 {{vdd}} {EVAL_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {HIGH_NS - EDGE_NS:g}n {PERIOD_NS:g}n 2)",
             "", "* INPUT WAVES: w<first><second> early, l<first><second> late"]
    for late, first_value, second_value in itertools.product((False, True), (0, 1), (0, 1)):
        wire = f"{'l' if late else 'w'}{first_value}{second_value}"
        lines.append(f"V{wire} {wire} 0 {wave(first_value, second_value, late)}")
    lines += ["", "* INSTANCES"]
    measures = []
    for number, (name, first_state, second_state) in enumerate(pairs, start=first):
        nets = {pin: f"{'l' if pin in LATE[name] else 'w'}{first_state[pin]}{second_state[pin]}"
                for pin in first_state}
        nets[CELLS[name].precharge] = "eval"
        lines += [f"* {number}: {name} {describe(first_state)}, then {describe(second_state)}",
                  instance(number, name, nets)]
        lines += [f"C{number}_{pin.lower()} o{number}_{pin.lower()} 0 {LOAD_FF}f" for pin in CELLS[name].outputs]
        measures += [(number, name, node) for node in held(name, second_state)]
    copies = []
    if evaluations is not None:
        copy_lines, copies = keeper_copies(evaluations, first + len(pairs))
        lines += ["", "* EVALUATION WITH AND WITHOUT KEEPER", *copy_lines]
    start, stop = PERIOD_NS + EVAL_NS, PERIOD_NS + EVAL_NS + HIGH_NS
    window = f"FROM={start:g}n TO={stop:g}n"
    # the run ends with the second evaluate, where the last measure is taken
    lines += ["", ".control", f"tran {STEP_PS:g}p {stop:g}n", "let vs = v(vdd)[0]", "let half = vs / 2"]
    for number, name, node in measures:
        tag = f"{number}_{node.label}"
        measure, droop = move(tag, probe(number, name, node.net), node, window)
        if node.output:
            lines += [f"meas tran top{tag} MAX v(o{tag}) {window}", f"meas tran base{tag} FIND v(o{tag}) AT={start:g}n",
                      *measure, f"let glitch{tag} = 100 * (top{tag} - base{tag}) / vs", *droop,
                      f'echo "glitch_{tag} = $&glitch{tag}"']
        else:
            lines += [*measure, *droop, f'echo "glitch_{tag} = $&droop{tag}"']
        lines.append(f'echo "droop_{tag} = $&droop{tag}"')
    lines += keeper_measures(copies, stop)
    lines.append(f'echo "held_outputs = {len(measures)}"')
    if evaluations is not None:
        lines.append(f'echo "evaluations = {len(copies)}"')
    inner = sum(1 for *_, node in copies if node.keeper_off.inner)
    if inner:
        lines.append(f'echo "inner_holds = {inner}"')
    lines += [*CPU, ".endc", ".end", ""]
    return "\n".join(saved(lines))


def saved(lines):
    """The deck with a save of every voltage that it measures, ahead of its transient."""
    # Without a save ngspice keeps every node of every instance, about 3 GB for the 1500 instances of the
    # share deck, and its measures slow down with the number of stored vectors.
    voltages = dict.fromkeys(["v(vdd)", "v(eval)"])
    for line in lines:
        voltages.update(dict.fromkeys(re.findall(r"v\([\w.]+\)", line)))
    voltages = list(voltages)
    at = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    saves = [f"save {' '.join(voltages[k:k + SAVE_LINE])}" for k in range(0, len(voltages), SAVE_LINE)]
    return lines[:at] + saves + lines[at:]


def keeper_copies(evaluations, number):
    """(instance lines, copies) of each evaluating node twice, the second copy with its keeper held off."""
    # KEEPER RATIO AND SLOWDOWN: each evaluating vector twice, the second copy with the node's keeper off,
    # through an output or an inner net held by a source; the inputs are static, and EVAL's first rise evaluates
    lines, copies = [], []
    for name, state, nodes in evaluations:
        nets = {pin: "vdd" if value else "0" for pin, value in state.items()}
        nets[CELLS[name].precharge] = "eval"
        for node in nodes:
            free, held_off = number, number + 1
            hold = node.keeper_off
            level = "high" if hold.level else "low"
            if hold.inner:
                target, what = f"x{held_off}.{hold.net}", f"{node.net} free and with {hold.net} held {level}"
            else:
                target, what = f"o{held_off}_{hold.net.lower()}", f"{node.output} free and held {level}"
            lines += [f"* {free}, {held_off}: {name} {describe(state)}, {what}",
                      instance(free, name, nets), instance(held_off, name, nets),
                      f"VK{held_off} {target} 0 {'{vdd}' if hold.level else 0}"]
            lines += [f"C{n}_{pin.lower()} o{n}_{pin.lower()} 0 {LOAD_FF}f" for n in (free, held_off)
                      for pin in CELLS[name].outputs if not (n == held_off and not hold.inner and pin == hold.net)]
            copies.append((free, held_off, name, node))
            number += 2
    return lines, copies


def keeper_measures(copies, stop):
    """The keeper ratio at the node's VDD / 2, from its slopes with the keeper and without it, and the slowdown."""
    lines = []
    for free, held_off, name, node in copies:
        tag = f"{free}_{node.label}"
        edge = "FALL" if node.fails == "falls" else "RISE"
        for n, kind in ((free, "k"), (held_off, "n")):
            voltage = probe(n, name, node.net)
            lines += [f"meas tran t{kind}{tag} TRIG v(eval) VAL=$&half RISE=1 TARG {voltage} VAL=$&half {edge}=1",
                      f"meas tran w{kind}{tag} WHEN {voltage}=$&half {edge}=1",
                      f"let before{kind}{tag} = w{kind}{tag} - {SLOPE_PS:g}p",
                      f"let after{kind}{tag} = w{kind}{tag} + {SLOPE_PS:g}p",
                      f"meas tran a{kind}{tag} FIND {voltage} AT=$&before{kind}{tag}",
                      f"meas tran b{kind}{tag} FIND {voltage} AT=$&after{kind}{tag}",
                      f"let d{kind}{tag} = b{kind}{tag} - a{kind}{tag}"]
        lines += [f"let ratio{tag} = 1 - dk{tag} / dn{tag}", f"let slowdown{tag} = 100 * (tk{tag} / tn{tag} - 1)",
                  f'echo "ratio_{tag} = $&ratio{tag}"', f'echo "slowdown_{tag} = $&slowdown{tag}"']
        if node.keeper_off.inner:
            # A misspelt inner net would make a new node of its own and hold nothing, so the free copy
            # measures the same net: where the netlist lacks it the measure fails and so does post.
            lines += [f"meas tran probe{tag} FIND v(x{free}.{node.keeper_off.net}) AT={stop:g}n",
                      f'echo "probe_{tag} = $&probe{tag}"']
    return lines


DECKS = {"keeper": (keeper_deck, "hold"), "share": (share_deck, "glitch")}
# the decks of one cell's full pair list print like a share deck without its keeper copies
POSTED = {**{bench: kind for bench, (_, kind) in DECKS.items()}, "pairs": "glitch"}


def numbers(values, prefix, bench):
    """{tag: value} of every printed name that starts with prefix; a value that is no finite number fails."""
    found = {}
    for name, value in values:
        if name.startswith(prefix):
            try:
                number = float(value)
            except ValueError:
                raise BenchError(f"{bench}: {name} = {value} is no number") from None
            if not math.isfinite(number):
                raise BenchError(f"{bench}: {name} = {value}")
            found[name[len(prefix):]] = number
    return found


def count(values, name, bench):
    found = [value for printed, value in values if printed == name]
    if len(found) != 1:
        raise BenchError(f"{bench}: no {name} line in the run's output")
    return int(found[0])


def complete(tables, expected, what, bench):
    for key, table in tables.items():
        if len(table) != expected or expected == 0:
            raise BenchError(f"{bench}: {len(table)} {key} figures for {expected} {what}")


def worst(text, bench):
    """(out_max_pct, node_droop_max_pct, worst output's tag) from a run's output."""
    kind = POSTED[bench]
    values = VALUE.findall(text)
    expected = count(values, "held_outputs", bench)
    found = {"out": numbers(values, f"{kind}_", bench), "droop": numbers(values, "droop_", bench)}
    complete(found, expected, "held outputs", bench)
    tag = max(found["out"], key=lambda name: found["out"][name])
    return found["out"][tag], max(found["droop"].values()), tag


def keeper_effect(text, bench):
    """(largest keeper ratio, its tag, largest slowdown in %, its tag) from a share run's output."""
    values = VALUE.findall(text)
    expected = count(values, "evaluations", bench)
    found = {"ratio": numbers(values, "ratio_", bench), "slowdown": numbers(values, "slowdown_", bench)}
    complete(found, expected, "evaluations", bench)
    inner = count(values, "inner_holds", bench) if any(name == "inner_holds" for name, _ in values) else 0
    probes = numbers(values, "probe_", bench)
    if len(probes) != inner:
        raise BenchError(f"{bench}: {len(probes)} probe figures for {inner} inner holds")
    ratio = max(found["ratio"], key=lambda tag: found["ratio"][tag])
    slowdown = max(found["slowdown"], key=lambda tag: found["slowdown"][tag])
    return found["ratio"][ratio], ratio, found["slowdown"][slowdown], slowdown


def post(bench, folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    out, droop, tag = worst(text, bench)
    lines = f"worst output: {tag}\nout_max_pct = {out:.6g}\nnode_droop_max_pct = {droop:.6g}\n"
    if bench == "share":
        ratio, ratio_tag, slowdown, slowdown_tag = keeper_effect(text, bench)
        lines += (f"largest keeper ratio: {ratio_tag}\nkeeper_ratio_max = {ratio:.6g}\n"
                  f"largest keeper slowdown: {slowdown_tag}\nkeeper_slowdown_max_pct = {slowdown:.6g}\n")
    return lines


def combine(name, size, texts):
    """The worst pair of one cell's full list, from what post printed for each of its decks."""
    if size < 1:
        raise BenchError(f"{size} instances per deck")
    pairs = full_pairs(name)
    decks = math.ceil(len(pairs) / size)
    if len(texts) != decks:
        raise BenchError(f"{len(texts)} results for the {decks} decks of {name}")
    results = []
    for text in texts:
        found = re.search(r"^worst output: ((\d+)_\w+)$", text, re.M)
        values = dict(VALUE.findall(text))
        if not found or "out_max_pct" not in values or "node_droop_max_pct" not in values:
            raise BenchError(f"{name}: a result without its worst output and figures")
        try:
            out, droop = float(values["out_max_pct"]), float(values["node_droop_max_pct"])
        except ValueError:
            raise BenchError(f"{name}: a result whose figures are no numbers") from None
        results.append((out, droop, int(found[2]), found[1]))
    if sorted(number // size for *_, number, _ in results) != list(range(decks)):
        raise BenchError(f"{name}: the results do not come one from each deck")
    out, _, number, tag = max(results)
    _, first, second = pairs[number]
    return (f"worst pair: {tag}: {describe(first)}, then {describe(second)}\nout_max_pct = {out:.6g}\n"
            f"node_droop_max_pct = {max(droop for _, droop, *_ in results):.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the keeper and share decks, or reads a run of one.")
    actions = parser.add_subparsers(dest="action", required=True)
    write = actions.add_parser("write", help="the keeper and share decks of the drawn dynamic cells")
    write.add_argument("bench", nargs="?", choices=sorted(DECKS))
    write.add_argument("--out", default="build/benches")
    write.add_argument("--cells", nargs="+", help="these dynamic cells alone, drawn or not")
    reading = actions.add_parser("post", help="the worst figures of a run in SIGNOFF_DIR")
    reading.add_argument("bench", choices=sorted(POSTED))
    pairs = actions.add_parser("pairs", help="every share pair of one cell over several decks, for runs outside CI")
    pairs.add_argument("cell")
    pairs.add_argument("--size", type=int, required=True, help="instances per deck at most")
    pairs.add_argument("--out", default="build/benches/pairs")
    together = actions.add_parser("combine", help="the worst pair from what post pairs printed for each deck")
    together.add_argument("cell")
    together.add_argument("--size", type=int, required=True, help="instances per deck, as written")
    together.add_argument("results", nargs="+", help="files holding the output of post pairs, one per deck")
    args = parser.parse_args(argv)
    try:
        if args.action == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set")
            print(post(args.bench, folder), end="")
            return 0
        if args.action == "combine":
            print(combine(args.cell, args.size, [Path(result).read_text() for result in args.results]), end="")
            return 0
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if args.action == "pairs":
            decks = pair_decks(args.cell, args.size)
            width = len(str(len(decks) - 1))
            for number, text in enumerate(decks):
                path = out / f"{args.cell}_pairs_{number:0{width}d}.sp"
                path.write_text(text)
            print(f"wrote {len(decks)} decks of {args.cell} to {out}")
            return 0
        for bench in [args.bench] if args.bench else sorted(DECKS):
            (out / f"{bench}.sp").write_text(DECKS[bench][0](args.cells))
            print(f"wrote {out / bench}.sp")
        return 0
    except (BenchError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
