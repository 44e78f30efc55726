"""Comparison of our static cells with the nearest cells of the kit's standard-cell library, for doc/kit_comparison.md."""
import argparse
import hashlib
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .liberty import LibertyError, lookup, parse, table_values
from .rules import KIT

GENERATOR = "heavyoxide/kit_comparison.py"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
NONE = "none"
PAIRS = [("hv_inv_x1", None, "sg13g2_inv_1"), ("hv_buf_x4", None, "sg13g2_buf_4"),
         ("hv_nand2_x1", None, "sg13g2_nand2_1"), ("hv_nand4_x1", None, "sg13g2_nand4_1"),
         ("hv_nor2_x1", None, "sg13g2_nor2_1"), ("hvs_addcell", "S", NONE)]

FANOUT = 4
AREA_TOLERANCE = 0.01
SLEW_TOLERANCE = 0.001
ITERATIONS = 50
REACH = 2.0

CAPACITANCE_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_PW = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}
VOLTAGE_V = {"mV": 1e-3, "V": 1.0}
UNIT = r"(\d+(?:\.\d*)?)\s*([A-Za-z]+)"
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


class ComparisonError(Exception):
    pass


# READING
def digest(data):
    return hashlib.sha256(data).hexdigest()[:12]


def shown(path):
    """The path as the document prints it, with the kit's files under $PDK_ROOT so that no machine's root shows."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return Path(path).as_posix()


def read(path, sources):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    data = path.read_bytes()
    sources[shown(path)] = digest(data)
    return data.decode(errors="replace")


def scale(value, pattern, factors, path, name):
    match = re.fullmatch(pattern, value.strip())
    if not match or match[2] not in factors:
        raise ComparisonError(f"{path}: unknown {name} {value}")
    return float(match[1]) * factors[match[2]]


@dataclass
class Library:
    path: Path
    group: object
    time_ns: float
    capacitance_pf: float
    leakage_pw: float
    voltage_v: float

    def cell(self, name):
        found = self.group.find("cell", name)
        if len(found) != 1:
            raise ComparisonError(f"{self.path}: {len(found)} cells {name}")
        return found[0]

    def template(self, name):
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.group.find(kind, name)
            if found:
                return found[0]
        raise ComparisonError(f"{self.path}: no table template {name}")


def liberty(path, sources):
    text = read(path, sources)
    try:
        group = parse(text)
    except LibertyError as error:
        raise ComparisonError(f"{path}: {error}") from None
    attributes = group.attributes
    for name in ("time_unit", "leakage_power_unit", "voltage_unit"):
        if name not in attributes:
            raise ComparisonError(f"{path} has no {name}")
    load_unit = group.complex.get("capacitive_load_unit")
    if not load_unit or len(load_unit[0]) != 2:
        raise ComparisonError(f"{path} has no capacitive_load_unit")
    amount, unit = load_unit[0]
    capacitance = scale(f"{amount}{unit.lower()}", UNIT, CAPACITANCE_PF, path, "capacitive_load_unit")
    return Library(Path(path), group, scale(attributes["time_unit"], UNIT, TIME_NS, path, "time_unit"),
                   capacitance,
                   scale(attributes["leakage_power_unit"], UNIT, POWER_PW, path, "leakage_power_unit"),
                   scale(attributes["voltage_unit"], UNIT, VOLTAGE_V, path, "voltage_unit"))


def lef_area(path, cell, sources):
    """Width times height of the macro's SIZE, in um2."""
    text = read(path, sources)
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ComparisonError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise ComparisonError(f"{path}: MACRO {cell} has no SIZE")
    return float(size[1]) * float(size[2])


def number(group, name, where):
    if name not in group.attributes:
        raise ComparisonError(f"{where} has no {name}")
    try:
        return float(group.attributes[name])
    except ValueError:
        raise ComparisonError(f"{where}: {name} {group.attributes[name]} is no number") from None


# TABLES
@dataclass
class Table:
    name: str
    slews: list
    loads: list
    values: list     # values[slew][load]

    def beyond(self, slew, load):
        return slew > REACH * self.slews[-1] or load > REACH * self.loads[-1]

    def inside(self, slew, load):
        return self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]

    def at(self, slew, load):
        return lookup(self.slews, self.loads, self.values, slew, load)


def table(library, group, where):
    name = f"{where} {group.kind}"
    try:
        slews, loads, values = table_values(group)
    except LibertyError:
        raise ComparisonError(f"{library.path}: {name}: values do not fit its index") from None
    except (KeyError, IndexError, ValueError):
        raise ComparisonError(f"{library.path}: {name} is garbled") from None
    template = library.template(group.name).attributes
    axes = (template.get("variable_1"), template.get("variable_2"))
    if axes[0] in LOAD_VARIABLES and axes[1] in SLEW_VARIABLES:
        slews, loads, values = loads, slews, [list(row) for row in zip(*values)]
    elif not (axes[0] in SLEW_VARIABLES and axes[1] in LOAD_VARIABLES):
        raise ComparisonError(f"{library.path}: {name}: template {group.name} is not of slew and load")
    for index in (slews, loads):
        if not index or any(b <= a for a, b in zip(index, index[1:])):
            raise ComparisonError(f"{library.path}: {name}: index does not rise")
    return Table(name, slews, loads, values)


def one(library, group, kind, where):
    found = group.find(kind)
    if len(found) != 1:
        raise ComparisonError(f"{library.path}: {where}: {len(found)} tables {kind}")
    return table(library, found[0], where)


# FANOUT OF FOUR
@dataclass
class Point:
    pin: str
    slew: float
    load: float
    delay: float     # library time units
    energy: float    # capacitive_load_unit times voltage_unit squared
    inside: bool


def settle(rise, fall, load, where):
    """Input slew equal to the output slew that it gives at this load."""
    slew = statistics.median(rise.slews + fall.slews)
    for _ in range(ITERATIONS):
        following = (rise.at(slew, load) + fall.at(slew, load)) / 2
        if following <= 0:
            raise ComparisonError(f"{where}: slew falls to {following:g} at load {load:g}")
        if abs(following - slew) < SLEW_TOLERANCE * slew:
            return following
        slew = following
    raise ComparisonError(f"{where}: slew does not settle within {ITERATIONS} iterations at load {load:g}")


def related(group, pin):
    return pin in group.attributes.get("related_pin", "").split()


def pin_point(library, cell, output, pin, load):
    where = f"{cell.name} {pin} to {output.name}"
    arcs = [group for group in output.find("timing") if related(group, pin)
            and group.attributes.get("timing_type", "combinational") == "combinational"]
    powers = [group for group in output.find("internal_power") if related(group, pin)]
    if len(arcs) != 1 or len(powers) != 1:
        raise ComparisonError(f"{library.path}: {where}: {len(arcs)} combinational arcs and "
                              f"{len(powers)} internal_power groups, expected one of each")
    tables = {kind: one(library, arcs[0], kind, where)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables.update({kind: one(library, powers[0], kind, where) for kind in ("rise_power", "fall_power")})
    slew = settle(tables["rise_transition"], tables["fall_transition"], load, f"{library.path}: {where}")
    for found in tables.values():
        if found.beyond(slew, load):
            raise ComparisonError(f"{library.path}: {found.name}: slew {slew:g} and load {load:g} lie beyond "
                                  f"twice its largest index")
    delay = (tables["cell_rise"].at(slew, load) + tables["cell_fall"].at(slew, load)) / 2
    energy = (tables["rise_power"].at(slew, load) + tables["fall_power"].at(slew, load)) / 2
    return Point(pin, slew, load, delay, energy, all(found.inside(slew, load) for found in tables.values()))


# CELL FIGURES
@dataclass
class Figures:
    cell: str
    output: str
    area: float          # um2
    capacitance: float   # fF, the largest input pin
    leakage: float       # pW
    point: Point
    delay: float         # ps at the worst pin
    energy: float        # fJ at the same pin
    named: bool = False  # output named in the pair


def figures(library, name, output_name, lef, sources):
    cell = library.cell(name)
    where = f"{library.path}: cell {name}"
    area = lef_area(lef, name, sources)
    stated = number(cell, "area", where)
    if abs(stated - area) > AREA_TOLERANCE * area:
        raise ComparisonError(f"{where}: Liberty area {stated:g} differs from the LEF's {area:g} um2 by more than 1 %")

    # PINS
    pins = cell.find("pin")
    inputs = {pin.name: number(pin, "capacitance", f"{where} pin {pin.name}")
              for pin in pins if pin.attributes.get("direction") == "input"}
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    if not inputs:
        raise ComparisonError(f"{where} has no input pin")
    if output_name:
        outputs = [pin for pin in outputs if pin.name == output_name]
        if not outputs:
            raise ComparisonError(f"{where} has no output {output_name}")
    elif len(outputs) != 1:
        raise ComparisonError(f"{where} has {len(outputs)} outputs, name one as {name}:PIN")

    # WORST PIN
    # An input outside the output's function (START into S of hvs_addcell) has neither arc nor power to it.
    timed = [pin for pin in sorted(inputs) if any(related(group, pin) for group in outputs[0].find("timing"))
             or any(related(group, pin) for group in outputs[0].find("internal_power"))]
    if not timed:
        raise ComparisonError(f"{where} has no arc to {outputs[0].name}")
    points = [pin_point(library, cell, outputs[0], pin, FANOUT * inputs[pin]) for pin in timed]
    worst = max(points, key=lambda point: point.delay)

    # Internal energy comes in capacitive_load_unit times voltage_unit squared, not in a power unit.
    energy_fj = library.capacitance_pf * library.voltage_v ** 2 * 1000
    return Figures(name, outputs[0].name, area, max(inputs.values()) * library.capacitance_pf * 1000,
                   number(cell, "cell_leakage_power", where) * library.leakage_pw, worst,
                   worst.delay * library.time_ns * 1000, worst.energy * energy_fj, bool(output_name))


def compare(pairs, ours, lef_dir, kit, kit_lef):
    """(ours, kit) figures of each pair, the kit's None where it has no cell, the two libraries and the
    sha256 of every file read."""
    sources = {}
    our_library, kit_library = liberty(ours, sources), liberty(kit, sources)
    rows = []
    for name, output, kit_name in pairs:
        mine = figures(our_library, name, output, Path(lef_dir) / f"{name}.lef", sources)
        theirs = None if kit_name == NONE else figures(kit_library, kit_name, None, kit_lef, sources)
        rows.append((mine, theirs))
    return rows, our_library, kit_library, sources


# DOCUMENT
def figure(value):
    """Three significant digits, without an exponent."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def ratio(mine, theirs):
    return figure(mine / theirs) if theirs else "none"


def delay_text(found):
    return f"{figure(found.delay)} ({found.point.pin} to {found.output})" if found.named else \
        f"{figure(found.delay)} ({found.point.pin})"


def place(mine, theirs):
    if theirs is None:
        return "inside our tables" if mine.point.inside else "outside our tables"
    return {(True, True): "inside both tables", (False, True): "outside our tables",
            (True, False): "outside the kit's tables", (False, False): "outside both tables"}[
        mine.point.inside, theirs.point.inside]


def row_text(mine, theirs):
    cells = [mine.cell, theirs.cell if theirs else NONE]
    for measure in ("area", "delay", "capacitance", "energy", "leakage"):
        shown_mine = delay_text(mine) if measure == "delay" else figure(getattr(mine, measure))
        if theirs is None:
            cells += [shown_mine, NONE, NONE]
            continue
        shown_theirs = delay_text(theirs) if measure == "delay" else figure(getattr(theirs, measure))
        cells += [shown_mine, shown_theirs, ratio(getattr(mine, measure), getattr(theirs, measure))]
    return "| " + " | ".join(cells + [place(mine, theirs)]) + " |"


def span(values):
    low, high = min(values), max(values)
    return f"{figure(low)} times" if figure(low) == figure(high) else f"{figure(low)} to {figure(high)} times"


def note(rows):
    paired = [(mine, theirs) for mine, theirs in rows if theirs]
    alone = [mine.cell for mine, theirs in rows if theirs is None]
    lines = ["Our static row cells, drawn with the thick-oxide devices for 3.3 V, each stand beside the nearest cell "
             "of the kit's standard-cell library, with both read from their Liberty and LEF."]
    if paired:
        lines.append(f"Ours take {span([m.area / t.area for m, t in paired])} the kit's area and "
                     f"{span([m.delay / t.delay for m, t in paired])} its delay at a fanout of four.")
    if alone:
        names = " and ".join(alone)
        lines.append(f"The kit has no cell like {names}, so {'its row stands' if len(alone) == 1 else 'their rows stand'}"
                     " alone with the kit's columns marked none.")
    return " ".join(lines)


def document(rows, ours, kit, sources, source_line, run=None):
    corner = ours.group.attributes.get("default_operating_conditions")
    supplies = (f"The supplies differ, as ours are characterised at {corner + ', ' if corner else ''}"
                f"{number(ours.group, 'nom_voltage', ours.path):g} V and "
                f"{number(ours.group, 'nom_temperature', ours.path):g} C with the thick-oxide devices and the kit's "
                f"at {number(kit.group, 'nom_voltage', kit.path):g} V and "
                f"{number(kit.group, 'nom_temperature', kit.path):g} C in its Liberty {kit.group.name}.")
    lines = [f"<!-- Generated by {GENERATOR} from {source_line}; do not edit. -->", "", "# Our cells beside the kit's", "",
             note(rows), "",
             "| ours | kit | our area (um2) | kit area (um2) | ratio | our FO4 delay (ps) | kit FO4 delay (ps) | ratio | "
             "our input cap (fF) | kit input cap (fF) | ratio | our switching energy (fJ) | kit switching energy (fJ) | ratio | "
             "our leakage (pW) | kit leakage (pW) | ratio | FO4 point |",
             "|---" * 18 + "|"]
    lines += [row_text(mine, theirs) for mine, theirs in rows]
    lines += ["", supplies, "",
              "Area is the width times the height of the cell's LEF SIZE, which must agree with its Liberty area "
              "within 1 %. The delay of an input pin at a fanout of four is the mean of cell_rise and cell_fall with a "
              "load of four times that pin's capacitance and an input slew equal to the cell's own output slew at that "
              "load. That slew is the mean of rise_transition and fall_transition, found by iteration from the tables' "
              "middle slew until it moves less than 0.1 %. Tables are read by bilinear interpolation and extended "
              "linearly beyond their index, up to twice its largest entry. The cell's delay is that of its slowest "
              "input pin, named beside it, and its energy is the mean of rise_power and fall_power of that pin at the "
              "same point, which is the internal energy of one output transition without the load's C V^2. Input "
              "capacitance is the largest pin capacitance of the cell, leakage is its cell_leakage_power, and a ratio "
              "is ours over the kit's. The last column says whether that point lies inside the index of every table "
              "read for it or is extrapolated.", "", "## Sources", ""]
    if run:
        lines += [f"Made by {run}.", ""]
    lines += ["| file | sha256 |", "|---|---|"]
    lines += [f"| {path} | {value} |" for path, value in sources.items()]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def pair(text):
    match = re.fullmatch(r"(\w+)(?::(\w+))?=(\w+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text} is not OURS=KIT or OURS:OUTPUT=KIT")
    return match[1], match[2], match[3]


def kit_file(given, relative):
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ComparisonError("PDK_ROOT is not set, so the kit's Liberty and LEF can't be found; "
                              "set it or give --kit and --kit-lef")
    if not (Path(root) / KIT).is_dir():
        raise ComparisonError(f"no kit {KIT} under PDK_ROOT ({root})")
    return Path(root) / KIT / relative


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_comparison", description="Writes the comparison of our static cells "
                                     "with the nearest cells of the kit's standard-cell library.")
    parser.add_argument("--ours", default="lib/heavyoxide_tt.lib")
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--kit", help=f"default $PDK_ROOT/{KIT}/{KIT_LIBERTY}")
    parser.add_argument("--kit-lef", help=f"default $PDK_ROOT/{KIT}/{KIT_LEF}")
    parser.add_argument("--out", default="build/doc/kit_comparison.md")
    parser.add_argument("--pair", type=pair, action="append",
                        help="OURS=KIT or OURS:OUTPUT=KIT, KIT none for a cell that the kit lacks; replaces the default pairs")
    parser.add_argument("--run", help="the run that made the document, printed in it")
    args = parser.parse_args(argv)
    kit, kit_lef = kit_file(args.kit, KIT_LIBERTY), kit_file(args.kit_lef, KIT_LEF)
    rows, ours, kit_library, sources = compare(args.pair or PAIRS, args.ours, args.lef_dir, kit, kit_lef)
    source_line = f"{shown(args.ours)}, {shown(args.lef_dir)}/, {shown(kit)} and {shown(kit_lef)}"
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(rows, ours, kit_library, sources, source_line, args.run))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ComparisonError as error:
        sys.exit(f"kit_comparison: {error}")
