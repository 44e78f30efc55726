"""What the characteriser measures on each cell."""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """A delay arc: related pin edge to output edge, with the other inputs held as side."""
    related: str
    related_edge: str
    output: str
    output_edge: str
    side: tuple = ()            # (pin, value) pairs, sorted
    start: tuple = ()           # (pin, value) before the prefix events
    prefix: tuple = ()          # (pin, value) events that set up the state, one per step


@dataclass(frozen=True)
class Constraint:
    """Setup to EVAL rising or hold from EVAL falling of a data pin (with its pair partner)."""
    kind: str                   # setup_rising or hold_falling
    pin: str
    edge: str                   # edge of pin
    side: tuple = ()


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)     # output: Liberty expression
    precharge: str = None                             # the precharge pin of a dynamic cell
    pairs: list = field(default_factory=list)         # complementary inputs that switch together
    data: list = field(default_factory=list)          # inputs held stable while EVAL is high
    legal: object = None                              # predicate on a dict of input values
    arcs: list = field(default_factory=list)          # explicit arcs (sequential cells)
    leakage: list = field(default_factory=list)       # (when, {pin: value}, prefix events)
    statetable: tuple = None                          # (inputs, internal node, rows)
    state_output: dict = field(default_factory=dict)  # output: internal node
    drive: float = 1.0                                # scale of the load index

    def partner(self, pin):
        for first, second in self.pairs:
            if pin == first:
                return second
            if pin == second:
                return first
        return None

    def value(self, output, inputs):
        return evaluate(self.functions[output], inputs)

    def side_states(self, fixed):
        """Every legal assignment of the inputs that fixed leaves free."""
        free = [pin for pin in self.inputs if pin not in fixed]
        states = []
        for values in itertools.product((0, 1), repeat=len(free)):
            state = dict(fixed, **dict(zip(free, values)))
            if self.legal is None or self.legal(state):
                states.append(state)
        return states


def evaluate(expression, values):
    """A Liberty Boolean expression on 0/1 values: ! before ^ before & before |, as Liberty binds them."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def chain(operator, operand, combine):
        result = operand()
        while peek() == operator:
            take()
            result = combine(result, operand())
        return result

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - unary()
        if token == "(":
            result = either()
            if take() != ")":
                raise CellError(f"{expression}: unbalanced parenthesis")
            return result
        if token and re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", token):
            if token not in values:
                raise CellError(f"{expression}: no value for {token}")
            return int(bool(values[token]))
        raise CellError(f"{expression}: unexpected {token}")

    def either():
        return chain("|", both, lambda a, b: a | b)

    def both():
        return chain("&", exclusive, lambda a, b: a & b)

    def exclusive():
        return chain("^", unary, lambda a, b: a ^ b)

    try:
        result = either()
    except IndexError:
        raise CellError(f"{expression}: ends too early") from None
    if peek() is not None:
        raise CellError(f"{expression}: unexpected {peek()}")
    return result


def ports(cdl):
    """Port order of a cell's .SUBCKT line, which signoff extract keeps."""
    path = Path(cdl)
    if not path.is_file():
        raise CellError(f"no schematic {path}")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words[2:]
    raise CellError(f"{path}: no .SUBCKT line")


def dynamic_arcs(cell):
    """Arcs of a footed domino cell, each with every side state that lets it switch.

    EVAL rising evaluates and EVAL falling precharges. Every other input that is not half of a pair
    may rise while EVAL is high, so it gets a rising arc to each output it can raise.
    """
    arcs = []
    eval_pin = cell.precharge
    for output in cell.outputs:
        for edge in ("rise", "fall"):
            states = [state for state in cell.side_states({eval_pin: 1}) if cell.value(output, state)]
            arcs.append([Arc(eval_pin, edge, output, edge, side=side(state, eval_pin)) for state in states])
        for pin in cell.inputs:
            if pin == eval_pin or cell.partner(pin):
                continue
            states = [state for state in cell.side_states({eval_pin: 1, pin: 1})
                      if cell.value(output, state) and not cell.value(output, dict(state, **{pin: 0}))
                      and (cell.legal is None or cell.legal(dict(state, **{pin: 0})))]
            if states:
                arcs.append([Arc(pin, "rise", output, "rise", side=side(state, pin)) for state in states])
    return arcs


def static_arcs(cell):
    """Arcs of a combinational cell: each input edge to each output, with every side state where it switches it.

    Inputs outside an output's function stay in the side states, because they set inner nodes that load
    the path (CI moves A to VO of hvs_addcell by 5 % at ss). A unate input gives one group per input edge. A
    binate input gives one group per output edge, holding both input edges, which Liberty takes as non_unate.
    """
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            found = []
            for edge in ("rise", "fall"):
                before = 0 if edge == "rise" else 1
                for state in cell.side_states({pin: before}):
                    old, new = cell.value(output, state), cell.value(output, dict(state, **{pin: 1 - before}))
                    if old != new:
                        out_edge = "rise" if new else "fall"
                        found.append(Arc(pin, edge, output, out_edge, side=side(state, pin)))
            binate = len({arc.related_edge == arc.output_edge for arc in found}) == 2
            groups = {}
            for arc in found:
                key = arc.output_edge if binate else arc.related_edge
                groups.setdefault(key, []).append(arc)
            arcs += [groups[key] for key in sorted(groups, reverse=not binate)]
    return arcs


def dynamic_constraints(cell):
    """Setup and hold of each data pin, one search per edge of a pair, over its side states."""
    groups = []
    done = set()
    for pin in cell.data:
        partner = cell.partner(pin)
        if partner in done:
            continue
        done.add(pin)
        for kind in ("setup_rising", "hold_falling"):
            for edge in ("rise", "fall"):
                fixed = {pin: 0}
                if partner:
                    fixed[partner] = 1
                states = cell.side_states(dict(fixed, **{cell.precharge: 1}))
                groups.append([Constraint(kind, pin, edge, side=side(state, pin, partner)) for state in states])
    return groups


def side(state, *pins):
    return tuple(sorted((pin, value) for pin, value in state.items() if pin not in pins))


def carry_legal(state):
    return state["A"] != state["A_N"] and state["B"] != state["B_N"] and not (state["C0I"] and state["C1I"])


CARRY_INPUTS = ["A", "A_N", "B", "B_N", "C0I", "C1I", "EVAL"]
PRECHARGED = {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "C0I": 0, "C1I": 0}
NORA = [f"V{bit}" for bit in range(8)]

CELLS = {
    "hvd_pch": Cell(
        name="hvd_pch", inputs=["A", "EVAL"], outputs=["Y"], functions={"Y": "EVAL & A"},
        precharge="EVAL", data=["A"],
        leakage=[("!EVAL & !A", {"EVAL": 0, "A": 0}, ()),
                 ("EVAL & !A", {"EVAL": 0, "A": 0}, (("EVAL", 1),)),
                 ("EVAL & A", {"EVAL": 0, "A": 1}, (("EVAL", 1),))]),
    "hvd_carry": Cell(
        name="hvd_carry", inputs=CARRY_INPUTS, outputs=["C0O", "C1O"],
        functions={"C1O": "EVAL & (A & B | (A ^ B) & C1I)", "C0O": "EVAL & (A_N & B_N | (A ^ B) & C0I)"},
        precharge="EVAL", pairs=[("A", "A_N"), ("B", "B_N")], data=["A", "A_N", "B", "B_N"], legal=carry_legal,
        leakage=[("!EVAL & !A & A_N & !B & B_N & !C0I & !C1I", dict(PRECHARGED, EVAL=0), ()),
                 ("EVAL & A & !A_N & !B & B_N & !C0I & !C1I", dict(PRECHARGED, EVAL=0, A=1, A_N=0), (("EVAL", 1),)),
                 ("EVAL & A & !A_N & B & !B_N & !C0I & !C1I", dict(PRECHARGED, EVAL=0, A=1, A_N=0, B=1, B_N=0),
                  (("EVAL", 1),))]),
    "hvd_sum": Cell(
        name="hvd_sum", inputs=CARRY_INPUTS, outputs=["S"],
        functions={"S": "EVAL & ((A ^ B) & C0I | !(A ^ B) & C1I)"},
        precharge="EVAL", pairs=[("A", "A_N"), ("B", "B_N")], data=["A", "A_N", "B", "B_N"], legal=carry_legal,
        leakage=[("!EVAL & !A & A_N & !B & B_N & !C0I & !C1I", dict(PRECHARGED, EVAL=0), ()),
                 ("EVAL & !A & A_N & !B & B_N & !C0I & !C1I", dict(PRECHARGED, EVAL=0), (("EVAL", 1),)),
                 ("EVAL & !A & A_N & !B & B_N & !C0I & C1I", dict(PRECHARGED, EVAL=0, C1I=1), (("EVAL", 1),))]),
    "hvd_and4_domino": Cell(
        name="hvd_and4_domino", inputs=["A", "B", "C", "D", "EVAL"], outputs=["Y"],
        functions={"Y": "EVAL & A & B & C & D"}, precharge="EVAL",
        leakage=[("!EVAL & !A & !B & !C & !D", {"EVAL": 0, "A": 0, "B": 0, "C": 0, "D": 0}, ()),
                 ("EVAL & A & B & C & !D", {"EVAL": 0, "A": 1, "B": 1, "C": 1, "D": 0}, (("EVAL", 1),)),
                 ("EVAL & A & B & C & D", {"EVAL": 0, "A": 1, "B": 1, "C": 1, "D": 1}, (("EVAL", 1),))]),
    "hvd_and8_nora": Cell(
        name="hvd_and8_nora", inputs=[*NORA, "EVAL"], outputs=["Y"],
        functions={"Y": "EVAL & V0 & V1 & V2 & V3 & V4 & V5 & V6 & V7"}, precharge="EVAL",
        leakage=[("!EVAL & !V0 & !V1 & !V2 & !V3 & !V4 & !V5 & !V6 & !V7", dict.fromkeys([*NORA, "EVAL"], 0), ()),
                 ("EVAL & V0 & V1 & V2 & V3 & V4 & V5 & V6 & !V7", dict(dict.fromkeys(NORA[:7], 1), V7=0, EVAL=0),
                  (("EVAL", 1),)),
                 ("EVAL & V0 & V1 & V2 & V3 & V4 & V5 & V6 & V7", dict(dict.fromkeys(NORA, 1), EVAL=0),
                  (("EVAL", 1),))]),
    "hvd_cvalid": Cell(
        name="hvd_cvalid", inputs=["C0", "C1"], outputs=["V"], functions={"V": "C0 | C1"},
        leakage=[("!C0 & !C1", {"C0": 0, "C1": 0}, ()), ("C0 & !C1", {"C0": 1, "C1": 0}, ()),
                 ("!C0 & C1", {"C0": 0, "C1": 1}, ())]),
    "hv_inv_x1": Cell(
        name="hv_inv_x1", inputs=["A"], outputs=["Y"], functions={"Y": "!A"},
        leakage=[("!A", {"A": 0}, ()), ("A", {"A": 1}, ())]),
    "hv_buf_x4": Cell(
        name="hv_buf_x4", inputs=["A"], outputs=["Y"], functions={"Y": "A"}, drive=4.0,
        leakage=[("!A", {"A": 0}, ()), ("A", {"A": 1}, ())]),
    "hv_nand2_x1": Cell(
        name="hv_nand2_x1", inputs=["A", "B"], outputs=["Y"], functions={"Y": "!(A & B)"},
        leakage=[("!A & !B", {"A": 0, "B": 0}, ()), ("A & !B", {"A": 1, "B": 0}, ()),
                 ("A & B", {"A": 1, "B": 1}, ())]),
    "hv_nand4_x1": Cell(
        name="hv_nand4_x1", inputs=["A", "B", "C", "D"], outputs=["Y"], functions={"Y": "!(A & B & C & D)"},
        leakage=[("!A & !B & !C & !D", {"A": 0, "B": 0, "C": 0, "D": 0}, ()),
                 ("A & B & C & !D", {"A": 1, "B": 1, "C": 1, "D": 0}, ()),
                 ("A & B & C & D", {"A": 1, "B": 1, "C": 1, "D": 1}, ())]),
    "hv_nor2_x1": Cell(
        name="hv_nor2_x1", inputs=["A", "B"], outputs=["Y"], functions={"Y": "!(A | B)"},
        leakage=[("!A & !B", {"A": 0, "B": 0}, ()), ("A & !B", {"A": 1, "B": 0}, ()),
                 ("A & B", {"A": 1, "B": 1}, ())]),
    "hvs_addcell": Cell(
        name="hvs_addcell", inputs=["A", "B", "CI", "START", "VI"], outputs=["S", "CO", "VO"],
        functions={"S": "A ^ B ^ CI", "CO": "A & B | A & CI | B & CI", "VO": "!(A ^ B) & START | (A ^ B) & VI"},
        leakage=[("!A & !B & !CI & !START & !VI", {"A": 0, "B": 0, "CI": 0, "START": 0, "VI": 0}, ()),
                 ("A & !B & CI & START & !VI", {"A": 1, "B": 0, "CI": 1, "START": 1, "VI": 0}, ()),
                 ("A & B & !CI & START & VI", {"A": 1, "B": 1, "CI": 0, "START": 1, "VI": 1}, ())]),
    "hvd_celem_a": Cell(
        name="hvd_celem_a", inputs=["A", "B"], outputs=["Z"],
        statetable=("A B", "IQ", ["L - : - : L", "H H : - : H", "H L : - : N"]), state_output={"Z": "IQ"},
        arcs=[[Arc("A", "rise", "Z", "rise", side=(("B", 1),), start=(("A", 0), ("B", 1)))],
              [Arc("A", "fall", "Z", "fall", side=(("B", 1),), start=(("A", 1), ("B", 1))),
               Arc("A", "fall", "Z", "fall", side=(("B", 0),), start=(("A", 1), ("B", 1)), prefix=(("B", 0),))],
              [Arc("B", "rise", "Z", "rise", side=(("A", 1),), start=(("A", 0), ("B", 0)), prefix=(("A", 1),))]],
        leakage=[("!A & !B & !Z", {"A": 0, "B": 0}, ()),
                 ("A & B & Z", {"A": 1, "B": 1}, ()),
                 ("A & !B & Z", {"A": 1, "B": 1}, (("B", 0),))]),
}
