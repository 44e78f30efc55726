"""Keeper and charge-sharing benches of the dynamic cells: writes the deck pieces, runs them and reads their runs.

Each piece holds instances of one dynamic cell, one per input vector, side by side in one transient.
signoff runs `run BENCH` at each corner with its models and extracted cells, which runs every piece
and prints the worst figures that the specification rows judge.
"""
import argparse
import functools
import itertools
import math
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import build
from .characterize.__main__ import CharacterizeError, corners
from .characterize.cells import CELLS, NORA, evaluate, ports
from .characterize.spice import FAILURES, execute, spiceinit
from .rules import KIT

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells"
BENCHES = ROOT / "benches"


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

# Analysis time of the run for the cost table of CI: "Total analysis time (seconds) = ..." in its output.
# This ngspice takes it from a wall clock, so it grows when the run shares its core.
CPU = ["rusage time"]

# Pieces run side by side, so each ngspice holds one thread; without this line it starts two
THREADS = ["set num_threads=1"]

# PIECES: one cell each, cut into vector ranges of at most this many transistors. Such a piece of the share
# bench takes 48 to 67 CPU s at every corner, a fifth of the 300 s that a bench run may take at ss.
PIECE_DEVICES = 4000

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
NIBBLE_A = dict(ALL_LOW, V0=1, V1=1, V2=1, V3=1)
NIBBLE_B = dict(ALL_LOW, V4=1, V5=1, V6=1, V7=1)
# A completed cycle, then V4 to V7 complete while V0 to V3 wait: MPB, next to Y, opens onto m, which would
# still hold VDD from the first cycle but for its predischarge.
SERIES_NODE_PAIR = (ALL_HIGH, NIBBLE_B)

# SHARE CLASSES: each n-stage stack from its node down to the foot, and the other nibble
STACKS = {"xa": (NORA[:4], NORA[4:]), "xb": (NORA[4:], NORA[:4])}
DRAWS = 25                   # pairs drawn from each class by the class check
CLASS_SEED = 1
DRAWN_PAIRS = BENCHES / "hvd_and8_nora_drawn.txt"
# The worst pair of each node in the full-list run at tt on the netlist extracted from 9729224
FULL_LIST_WORST = {"xa": ("01111100", "11101111"), "xb": ("10000111", "11111110"), "Y": ("00001110", "11110001")}


@dataclass(frozen=True)
class ShareClass:
    """Share pairs of one n-stage node of hvd_and8_nora that leave and meet the same stack nodes."""
    node: str
    up: int                     # devices conducting from the foot upward in the first cycle, 0 to 4
    down: int                   # devices conducting from the node downward in the second, 0 to 3
    other_first: int            # the other nibble completes in the first cycle
    other_second: int           # and in the second

    @property
    def label(self):
        return f"{self.node} up={self.up} down={self.down} other={self.other_first}{self.other_second}"


def stack(node):
    if node not in STACKS:
        raise BenchError(f"hvd_and8_nora has no n-stage node {node}")
    return STACKS[node]


def share_classes(node):
    pins, _ = stack(node)
    return [ShareClass(node, up, down, first, second) for up in range(len(pins) + 1) for down in range(len(pins))
            for first in (0, 1) for second in (0, 1)]


def from_foot(state, pins):
    return next((count for count, pin in enumerate(reversed(pins)) if not state[pin]), len(pins))


def from_node(state, pins):
    return next((count for count, pin in enumerate(pins) if not state[pin]), len(pins))


def class_of(node, first, second):
    """The class of a pair whose second vector must keep node high."""
    pins, other = stack(node)
    down = from_node(second, pins)
    if down == len(pins):
        raise BenchError(f"{describe(second)} completes the nibble of {node}")
    return ShareClass(node, from_foot(first, pins), down, int(all(first[pin] for pin in other)),
                      int(all(second[pin] for pin in other)))


def listed_pair(share_class):
    """The pair that stands for a class in CI: the stack's other gates low, the other nibble all or nothing."""
    pins, other = stack(share_class.node)
    first, second = dict(ALL_LOW), dict(ALL_LOW)
    first.update(dict.fromkeys(pins[len(pins) - share_class.up:], 1))
    second.update(dict.fromkeys(pins[:share_class.down], 1))
    first.update(dict.fromkeys(other, share_class.other_first))
    second.update(dict.fromkeys(other, share_class.other_second))
    return first, second


@functools.cache
def class_groups(node):
    """({(up, other complete): first states}, {(down, other complete): second states}) of a node."""
    pins, other = stack(node)
    firsts, seconds = {}, {}
    for state in legal_states("hvd_and8_nora"):
        complete = int(all(state[pin] for pin in other))
        firsts.setdefault((from_foot(state, pins), complete), []).append(state)
        down = from_node(state, pins)
        if down < len(pins):
            seconds.setdefault((down, complete), []).append(state)
    return firsts, seconds


def class_members(share_class):
    firsts, seconds = class_groups(share_class.node)
    return list(itertools.product(firsts[share_class.up, share_class.other_first],
                                  seconds[share_class.down, share_class.other_second]))


def drawn_pairs(share_class, count=DRAWS, seed=CLASS_SEED):
    """count pairs of a class, or all of a smaller one, from a generator seeded by the seed and the class alone."""
    members = class_members(share_class)
    if len(members) <= count:
        return members
    return random.Random(f"{seed}:{share_class.label}").sample(members, count)


def bits(state):
    return "".join(str(state[pin]) for pin in NORA)


def state_of(text):
    if not re.fullmatch(r"[01]{8}", text):
        raise BenchError(f"{text} is not a state of V0 to V7")
    return {pin: int(value) for pin, value in zip(NORA, text)}


def y_pairs():
    """The p-stage's own cases: whole nibbles in the first cycle, then at most one nibble complete."""
    return [(first, second) for first in (ALL_HIGH, NIBBLE_A, NIBBLE_B, ALL_LOW)
            for second in (NIBBLE_A, NIBBLE_B, ALL_LOW)]


def read_drawn(path=None):
    """[(node, first, second)] of the drawn pairs that beat their class's listed pair, as the class check wrote them."""
    path = Path(path or DRAWN_PAIRS)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 5 or words[2] not in STACKS:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
        first, second = state_of(words[0]), state_of(words[1])
        class_of(words[2], first, second)
        found.append((words[2], first, second))
    return found


def nora_keeper_states():
    """Every input low, and every state with one nibble complete and the other not."""
    one = [state for state in legal_states("hvd_and8_nora")
           if all(state[pin] for pin in NORA[:4]) != all(state[pin] for pin in NORA[4:])]
    return [ALL_LOW, *one]


def nora_share_pairs():
    """The listed pair of every class of xa and xb, the cases of Y, the worst of the full list and the drawn pairs."""
    pairs = [listed_pair(share_class) for node in STACKS for share_class in share_classes(node)]
    pairs += y_pairs()
    pairs += [(state_of(first), state_of(second)) for first, second in FULL_LIST_WORST.values()]
    pairs += [(first, second) for _, first, second in read_drawn()]
    unique = {}
    for first, second in pairs:
        unique.setdefault((bits(first), bits(second)), (first, second))
    return list(unique.values())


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


def keeper_text(vectors, first=0, title="Keeper hold of the dynamic cells at 125 C"):
    """A keeper deck of (cell, state) vectors numbered from first."""
    start, stop = KEEPER_EVAL_US * 1e-6, KEEPER_EVAL_US * 1e-6 + KEEPER_HOLD_MS * 1e-3
    lines = [f"{title}; written by heavyoxide/benches.py, do not edit",
             "* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs",
             "* and their dynamic nodes are measured from 1 us after EVAL rises to the end.", "",
             *SOLVER, "* SUPPLY AND EVAL", "VDD vdd 0 {vdd}",
             f"VEV eval 0 PWL(0 0 {start:g} 0 {start + EDGE_NS * 1e-9:g} {{vdd}})", "", "* INSTANCES"]
    measures = []
    for number, (name, state) in enumerate(vectors, start=first):
        nets = {pin: "vdd" if value else "0" for pin, value in state.items()}
        nets[CELLS[name].precharge] = "eval"
        lines += [f"* {number}: {name} {describe(state)}", instance(number, name, nets)]
        lines += [f"C{number}_{pin.lower()} o{number}_{pin.lower()} 0 {LOAD_FF}f" for pin in CELLS[name].outputs]
        measures += [(number, name, node) for node in held(name, state)]
    window = f"FROM={start + 1e-6:g} TO={stop:g}"
    lines += ["", ".control", *THREADS, f"tran 1u {stop:g}", "let vs = v(vdd)[0]"]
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
    lines += ["", ".control", *THREADS, f"tran {STEP_PS:g}p {stop:g}n", "let vs = v(vdd)[0]", "let half = vs / 2"]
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


@functools.cache
def transistors(name):
    return sum(1 for line in (CDL / f"{name}.cdl").read_text().splitlines() if line.startswith("M"))


def ranges(units, budget=PIECE_DEVICES):
    """Consecutive runs of (cost, item) whose costs add up to at most budget; a larger unit stands alone."""
    runs, current, total = [], [], 0
    for cost, item in units:
        if current and total + cost > budget:
            runs.append(current)
            current, total = [], 0
        current.append(item)
        total += cost
    return runs + [current] if current else runs


def keeper_pieces(names=None):
    """[(piece name, deck)] of the keeper bench, numbered on through the pieces."""
    decks, number = [], 0
    for name in chosen(names):
        vectors = keeper_vectors([name])
        for part, vectors in enumerate(ranges([(transistors(name), vector) for vector in vectors])):
            title = f"Keeper hold of {name} at 125 C, instances {number} to {number + len(vectors) - 1}"
            decks.append((f"keeper_{name}_{part}", keeper_text(vectors, number, title)))
            number += len(vectors)
    return decks


def share_pieces(names=None):
    """[(piece name, deck)] of the share bench: pairs, then the copies with and without keeper, cell by cell."""
    decks, number = [], 0
    for name in chosen(names):
        size = transistors(name)
        units = [(size, ("pair", pair)) for pair in share_vectors([name])]
        units += [(2 * size * len(nodes), ("copy", (cell, state, nodes)))
                  for cell, state, nodes in evaluating_vectors([name])]
        for part, items in enumerate(ranges(units)):
            pairs = [item for kind, item in items if kind == "pair"]
            copies = [item for kind, item in items if kind == "copy"]
            instances = len(pairs) + 2 * sum(len(nodes) for *_, nodes in copies)
            title = f"Charge sharing of {name}, instances {number} to {number + instances - 1}"
            decks.append((f"share_{name}_{part}", share_text(pairs, copies or None, number, title)))
            number += instances
    return decks


PIECES = {"keeper": keeper_pieces, "share": share_pieces}
DECKS = {"keeper": "hold", "share": "glitch"}
# the decks of one cell's full pair list print like a share deck without its keeper copies
POSTED = {**DECKS, "pairs": "glitch"}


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
        if len(table) != expected:
            raise BenchError(f"{bench}: {len(table)} {key} figures for {expected} {what}")


def outputs(text, bench):
    """({tag: out figure}, {tag: droop}) of every held output of one run."""
    kind = POSTED[bench]
    values = VALUE.findall(text)
    expected = count(values, "held_outputs", bench)
    found = {"out": numbers(values, f"{kind}_", bench), "droop": numbers(values, "droop_", bench)}
    complete(found, expected, "held outputs", bench)
    return found["out"], found["droop"]


def effects(text, bench):
    """({tag: keeper ratio}, {tag: slowdown}) of one share run; a piece without keeper copies prints none."""
    values = VALUE.findall(text)
    if not any(name == "evaluations" or name.startswith(("ratio_", "slowdown_", "probe_")) for name, _ in values):
        return {}, {}
    expected = count(values, "evaluations", bench)
    found = {"ratio": numbers(values, "ratio_", bench), "slowdown": numbers(values, "slowdown_", bench)}
    complete(found, expected, "evaluations", bench)
    inner = count(values, "inner_holds", bench) if any(name == "inner_holds" for name, _ in values) else 0
    probes = numbers(values, "probe_", bench)
    if len(probes) != inner:
        raise BenchError(f"{bench}: {len(probes)} probe figures for {inner} inner holds")
    return found["ratio"], found["slowdown"]


def merged(tables, bench):
    found = {}
    for table in tables:
        for tag, value in table.items():
            if tag in found:
                raise BenchError(f"{bench}: {tag} is printed by two runs")
            found[tag] = value
    return found


def largest(table, what, bench):
    if not table:
        raise BenchError(f"{bench}: no {what} figure")
    tag = max(table, key=lambda name: table[name])
    return table[tag], tag


def worst(texts, bench):
    """(out_max_pct, node_droop_max_pct, worst output's tag) over the runs of a bench's pieces."""
    runs = [outputs(text, bench) for text in texts]
    out, tag = largest(merged([out for out, _ in runs], bench), "out", bench)
    droop, _ = largest(merged([droop for _, droop in runs], bench), "droop", bench)
    return out, droop, tag


def keeper_effect(texts, bench):
    """(largest keeper ratio, its tag, largest slowdown in %, its tag) over the runs of the share pieces."""
    runs = [effects(text, bench) for text in texts]
    ratio, ratio_tag = largest(merged([ratios for ratios, _ in runs], bench), "ratio", bench)
    slowdown, slowdown_tag = largest(merged([slowdowns for _, slowdowns in runs], bench), "slowdown", bench)
    return ratio, ratio_tag, slowdown, slowdown_tag


def report(bench, texts):
    """What the bench prints: its worst figures over the runs of its pieces."""
    if not texts:
        raise BenchError(f"{bench}: no run")
    out, droop, tag = worst(texts, bench)
    lines = f"worst output: {tag}\nout_max_pct = {out:.6g}\nnode_droop_max_pct = {droop:.6g}\n"
    if bench == "share":
        ratio, ratio_tag, slowdown, slowdown_tag = keeper_effect(texts, bench)
        lines += (f"largest keeper ratio: {ratio_tag}\nkeeper_ratio_max = {ratio:.6g}\n"
                  f"largest keeper slowdown: {slowdown_tag}\nkeeper_slowdown_max_pct = {slowdown:.6g}\n")
    return lines


def post(bench, folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return report(bench, [path.read_text()])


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


# RUNS: every piece in its own folder under the run's folder, with the run's models and extracted cells
WHOLE = "whole"                 # the row of pieces.csv that sums the CPU of a run and gives its wall time


def default_workers():
    # signoff runs the corners of a bench side by side, so each run takes half of the cores
    return max(1, len(os.sched_getaffinity(0)) // 2)


@dataclass
class PieceRun:
    name: str
    folder: Path
    returncode: int
    cpu: float                  # user and system seconds of the ngspice process, summed over its threads
    wall: float

    def log(self):
        return (self.folder / "run.log").read_text(errors="replace")

    def failure(self):
        """Why the piece failed, or None."""
        if self.returncode != 0:
            return f"{self.name}: ngspice exited with {self.returncode}"
        found = FAILURES.search(self.log())
        return f"{self.name}: {found.group(0).strip()}" if found else None


def run_piece(name, text, folder, header, netlist):
    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        # outside signoff the kit's .spiceinit loads the device models
        spiceinit(folder)
        environment["PDK"] = KIT
    start = time.monotonic()
    returncode, cpu = execute(["ngspice", "-b", "run.sp"], folder, environment, log="run.log")
    return PieceRun(name, folder, returncode, cpu, time.monotonic() - start)


def run_pieces(decks, folder, header, netlist, workers):
    """A PieceRun of every (name, deck), workers at a time; a piece that fails fails them all."""
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path or not Path(path).is_file():
            raise BenchError(f"no {what} {path or ''}".rstrip())
    if not decks:
        raise BenchError("no deck piece to run")
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not installed")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    Path(folder).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda deck: run_piece(*deck, folder, header, netlist), decks))
    rows = [f"{run.name},{run.cpu:.2f},{run.wall:.2f}" for run in runs]
    rows.append(f"{WHOLE},{sum(run.cpu for run in runs):.2f},{time.monotonic() - start:.2f}")
    (Path(folder) / "pieces.csv").write_text("piece,cpu_s,wall_s\n" + "\n".join(rows) + "\n")
    failed = [run.failure() for run in runs if run.failure()]
    if failed:
        raise BenchError("; ".join(failed))
    return runs


def committed(bench, folder=None):
    """[(piece name, deck)] of a bench as committed."""
    folder = Path(folder or BENCHES)
    paths = sorted(folder.glob(f"{bench}_*.sp"))
    if not paths:
        raise BenchError(f"no deck piece of {bench} in {folder}")
    return [(path.stem, path.read_text()) for path in paths]


def run_bench(bench, environment, workers=None, folder=None):
    """What the bench prints, from its committed pieces run with signoff's models and cells."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    runs = run_pieces(committed(bench, folder), environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                      environment["SIGNOFF_NETLIST"], workers or default_workers())
    return report(bench, [run.log() for run in runs])


# CLASS CHECK of hvd_and8_nora, outside CI: drawn pairs of every class against its listed pair
@dataclass
class ClassResult:
    share_class: ShareClass
    listed: float
    worst: float
    worst_index: int
    joined: list                # (index, figure) of every drawn pair above the listed pair

    @property
    def excess(self):
        return self.worst - self.listed


def class_plan(count=DRAWS, seed=CLASS_SEED):
    """(pairs to run, {class: (index of its listed pair, indices of its drawn pairs)}), each pair run once."""
    pairs, index, plan = [], {}, {}

    def place(pair):
        key = (bits(pair[0]), bits(pair[1]))
        if key not in index:
            index[key] = len(pairs)
            pairs.append(pair)
        return index[key]

    for node in STACKS:
        for share_class in share_classes(node):
            listed = place(listed_pair(share_class))
            plan[share_class] = (listed, [place(pair) for pair in drawn_pairs(share_class, count, seed)])
    return pairs, plan


def judge_classes(plan, figures):
    """A ClassResult of every class from {tag: figure}; a drawn pair above its listed pair by any amount joins."""
    results = []
    for share_class, (listed, drawn) in plan.items():
        def figure(index):
            tag = f"{index}_{share_class.node}"
            if tag not in figures:
                raise BenchError(f"no figure {tag} for class {share_class.label}")
            return figures[tag]

        level = figure(listed)
        values = [(figure(index), index) for index in drawn]
        if not values:
            raise BenchError(f"class {share_class.label} has no drawn pair")
        top, top_index = max(values, key=lambda item: item[0])
        results.append(ClassResult(share_class, level, top, top_index,
                                   [(index, value) for value, index in values if value > level]))
    return results


def class_decks(pairs):
    name = "hvd_and8_nora"
    decks, number = [], 0
    for part, items in enumerate(ranges([(transistors(name), (name, *pair)) for pair in pairs])):
        title = f"Class check of {name}, instances {number} to {number + len(items) - 1}"
        decks.append((f"classes_{part}", share_text(items, None, number, title)))
        number += len(items)
    return decks


def drawn_text(pairs, results, corner):
    lines = [f"# Written by python3 -m heavyoxide.benches classes at {corner}: every drawn pair of hvd_and8_nora "
             f"that beat its class's listed pair ({DRAWS} per class, seed {CLASS_SEED}); do not edit",
             "# first second node figure listed, in % of VDD"]
    for result in results:
        for index, value in result.joined:
            first, second = pairs[index]
            lines.append(f"{bits(first)} {bits(second)} {result.share_class.node} {value:.4f} {result.listed:.4f}")
    return "\n".join(lines) + "\n"


def class_table(pairs, plan, results):
    lines = ["| class | listed pair | % of VDD | worst drawn pair | % of VDD | excess | drawn | beat |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        listed, drawn = plan[result.share_class]
        pair = " ".join(bits(state) for state in pairs[listed])
        top = " ".join(bits(state) for state in pairs[result.worst_index])
        lines.append(f"| {result.share_class.label} | {pair} | {result.listed:.4f} | {top} | {result.worst:.4f} | "
                     f"{result.excess:+.4f} | {len(drawn)} | {len(result.joined)} |")
    top = max(results, key=lambda result: result.excess)
    lines.append(f"\nlargest excess: {top.excess:+.4f} points of VDD, class {top.share_class.label}")
    lines.append(f"pairs that join the CI list: {sum(len(result.joined) for result in results)}")
    return "\n".join(lines) + "\n"


def check_classes(folder, netlist, corner, workers, out=None):
    """Runs the class check at a corner of the locked limits and writes the pairs that join the CI list."""
    folder = Path(folder)
    pairs, plan = class_plan()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* class check at {corner.name}\n.lib cornerMOShv.lib mos_{corner.process}\n.option seed=1\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    runs = run_pieces(class_decks(pairs), folder, header, netlist, workers)
    figures = merged([outputs(run.log(), "pairs")[0] for run in runs], "classes")
    results = judge_classes(plan, figures)
    Path(out or DRAWN_PAIRS).write_text(drawn_text(pairs, results, corner.name))
    return class_table(pairs, plan, results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the keeper and share decks, runs them or reads a run of one.")
    actions = parser.add_subparsers(dest="action", required=True)
    write = actions.add_parser("write", help="the keeper and share pieces of the drawn dynamic cells")
    write.add_argument("bench", nargs="?", choices=sorted(DECKS))
    write.add_argument("--out", default="build/benches")
    write.add_argument("--cells", nargs="+", help="these dynamic cells alone, drawn or not")
    running = actions.add_parser("run", help="every committed piece of a bench, as signoff's command at one corner")
    running.add_argument("bench", choices=sorted(DECKS))
    reading = actions.add_parser("post", help="the worst figures of one run in SIGNOFF_DIR")
    reading.add_argument("bench", choices=sorted(POSTED))
    pairs = actions.add_parser("pairs", help="every share pair of one cell over several decks, for runs outside CI")
    pairs.add_argument("cell")
    pairs.add_argument("--size", type=int, required=True, help="instances per deck at most")
    pairs.add_argument("--out", default="build/benches/pairs")
    together = actions.add_parser("combine", help="the worst pair from what post pairs printed for each deck")
    together.add_argument("cell")
    together.add_argument("--size", type=int, required=True, help="instances per deck, as written")
    together.add_argument("results", nargs="+", help="files holding the output of post pairs, one per deck")
    classes = actions.add_parser("classes", help="the class check of hvd_and8_nora's share pairs, outside CI")
    classes.add_argument("--workers", type=int, default=default_workers())
    classes.add_argument("--corner", default="ss")
    classes.add_argument("--netlist", default="build/extracted/hvd_and8_nora.spice")
    classes.add_argument("--folder", default="build/benches/classes")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            print(run_bench(args.bench, os.environ), end="")
            return 0
        if args.action == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set")
            print(post(args.bench, folder), end="")
            return 0
        if args.action == "combine":
            print(combine(args.cell, args.size, [Path(result).read_text() for result in args.results]), end="")
            return 0
        if args.action == "classes":
            found = [corner for corner in corners() if corner.name == args.corner]
            if not found:
                raise BenchError(f"no corner {args.corner} in the locked limits")
            print(check_classes(args.folder, args.netlist, found[0], args.workers), end="")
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
            for stale in out.glob(f"{bench}_*.sp"):
                stale.unlink()
            decks = PIECES[bench](args.cells)
            for name, text in decks:
                (out / f"{name}.sp").write_text(text)
            print(f"wrote {len(decks)} pieces of {bench} to {out}")
        return 0
    except (BenchError, CharacterizeError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
