"""Tables of one cell at one corner: delay, slew, energy, constraints, capacitance and leakage."""
from dataclasses import dataclass

from . import measure
from .cells import Arc, Constraint
from .measure import MeasureError
from .spice import OPTIONS, SEARCH_OPTIONS, Deck, Transient, inner_nets, run

NS, PF = 1e-9, 1e-12
SLEWS = [0.03, 0.1, 0.25, 0.6, 1.5]              # ns, 20 % to 80 %
LOADS = [0.002, 0.008, 0.025, 0.07, 0.2]         # pF
CONSTRAINT_SLEWS = [0.05, 0.25, 1.0]             # ns
BEND = 0.03                # a midpoint this far off the chord gets its own index point
PREFIX_STEP = 3.0          # ns between the events that set up a state
SETTLE_PER_PF = 40         # ns of settling added per pF of load
SETUP_RANGE = (-1.0, 2.0)  # ns
HOLD_RANGE = (-1.5, 2.0)   # ns
SEARCH_STEPS = 8
GLITCH = 0.1               # share of VDD that a quiet output may reach
SAMPLE = 8                 # side states of a capacitance
DOMINANCE = 0.005          # a side state nowhere slower than another by more than this is dropped
PUSHOUT = 1.1              # delay of a late data pin against early data


OPPOSITE = {"rise": "fall", "fall": "rise"}


class SweepError(Exception):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, first, second):
        return self.values[self.index_1.index(first)][self.index_2.index(second)]


@dataclass
class ArcResult:
    arc: Arc
    delay: Table
    slew: Table
    energy: Table
    senses: frozenset = frozenset()    # related edge equal to output edge, over every arc of the group


@dataclass
class ConstraintResult:
    constraint: Constraint
    table: Table


@dataclass
class Job:
    """One cell, one corner, one netlist; each method runs its decks in folder."""
    cell: object
    ports: list
    corner: object
    netlist: str
    folder: object
    decks: int = 0
    transients: int = 0
    seconds: float = 0.0

    @property
    def loads(self):
        """The load index, scaled by the cell's drive."""
        return [round(load * self.cell.drive, 6) for load in LOADS]

    @property
    def probes(self):
        loads = self.loads
        return [(SLEWS[2], loads[2])] + [(s, c) for s in (SLEWS[0], SLEWS[-1]) for c in (loads[0], loads[-1])]

    # STIMULI
    def ramp(self, slew_ns):
        return slew_ns / 0.6 * NS

    def waveforms(self, start, events):
        """PWL points of every input from start values and (pin, value, time, ramp) events."""
        vdd = self.corner.vdd
        points = {pin: [(0.0, vdd * start[pin])] for pin in self.cell.inputs}
        for pin, value, at, ramp in sorted(events, key=lambda event: event[2]):
            last = points[pin][-1][1]
            points[pin] += [(at, last), (at + ramp, vdd * value)]
        return points

    def prefixed(self, start, prefix, step=PREFIX_STEP):
        """Start values and set-up events: a dynamic cell starts in precharge and raises EVAL first."""
        start, prefix = dict(start), list(prefix)
        pin = self.cell.precharge
        if pin and start.get(pin) == 1:
            start[pin] = 0
            prefix.insert(0, (pin, 1))
        events = [(p, v, (0.5 + step * k) * NS, 0.1 * NS) for k, (p, v) in enumerate(prefix)]
        edge = (1.0 + step * len(prefix)) * NS
        return start, events, edge

    def simulate(self, transients, tag, options=OPTIONS, initial=None):
        self.decks += 1
        deck = Deck(self.cell.name, self.ports, self.corner, self.netlist, transients, options, initial or {})
        waves, seconds = run(deck, self.folder / f"{tag}{self.decks}")
        self.seconds += seconds
        self.transients += len(transients)
        return waves

    # DELAY, SLEW AND ENERGY
    def arc_stimulus(self, arc, slew_ns, load_pf, name):
        if arc.start:
            start, prefix = dict(arc.start), list(arc.prefix)
        else:
            start = dict(arc.side)
            start[arc.related] = 0 if arc.related_edge == "rise" else 1
            prefix = []
        # The p-stage of hvd_and8_nora drives its load straight from two series pmos, and at ss it needs
        # more than the plain step to charge 0.2 pF, so each set-up step waits as long as the edge does.
        start, events, edge = self.prefixed(start, prefix, PREFIX_STEP + SETTLE_PER_PF * load_pf)
        value = 1 if arc.related_edge == "rise" else 0
        events.append((arc.related, value, edge, self.ramp(slew_ns)))
        stop = edge + self.ramp(slew_ns) + (2.0 + SETTLE_PER_PF * load_pf) * NS
        transient = Transient(name, self.waveforms(start, events), {o: 1e-18 for o in self.cell.outputs}, stop)
        transient.loads[arc.output] = load_pf * PF
        return transient, edge

    def arc_point(self, arc, wave, edge, load_pf):
        vdd = self.corner.vdd
        final = 0.9 * vdd if arc.output_edge == "rise" else 0.1 * vdd
        if not measure.settled(wave, arc.output, vdd - final, OPPOSITE[arc.output_edge], edge):
            raise SweepError(f"{self.cell.name} {arc.related}-{arc.output} {arc.output_edge}: "
                             "output had not settled before the edge")
        if not measure.settled(wave, arc.output, final, arc.output_edge, wave.time[-1]):
            raise SweepError(f"{self.cell.name} {arc.related}-{arc.output} {arc.output_edge}: output did not settle")
        delay = measure.delay(wave, arc.related, arc.related_edge, arc.output, arc.output_edge, vdd, edge)
        slew = measure.slew(wave, arc.output, arc.output_edge, vdd, edge)
        energy = measure.supply_energy(wave, "IVDD", vdd, edge, wave.time[-1])
        if arc.output_edge == "rise":
            energy -= load_pf * PF * vdd * vdd
        return delay / NS, slew / NS, energy / PF

    def arc_points(self, arc, points):
        transients, edges = [], []
        for number, (slew_ns, load_pf) in enumerate(points):
            transient, edge = self.arc_stimulus(arc, slew_ns, load_pf, f"p{number}")
            transients.append(transient)
            edges.append(edge)
        waves = self.simulate(transients, "arc")
        return {point: self.arc_point(arc, waves[f"p{n}"], edges[n], point[1]) for n, point in enumerate(points)}

    def candidates(self, arcs):
        """The side states that may be the slowest somewhere, with their delays at the probe points.

        A state is dropped when another is at least as slow, within DOMINANCE, at the middle and the four
        corners of the table. Of two states that are alike everywhere the first is kept.
        """
        probes = self.probes
        found = [self.arc_points(arc, probes) for arc in arcs] if len(arcs) > 1 else [{}]
        if len(arcs) == 1:
            return arcs, found
        totals = [sum(delays[p][0] for p in probes) for delays in found]

        def covers(other, index):
            if not all(found[other][p][0] >= found[index][p][0] - DOMINANCE * abs(found[index][p][0]) for p in probes):
                return False
            return totals[other] > totals[index] or totals[other] == totals[index] and other < index

        keep = [i for i in range(len(arcs)) if not any(covers(j, i) for j in range(len(arcs)) if j != i)]
        return [arcs[i] for i in keep], [found[i] for i in keep]

    def arc_table(self, arcs):
        """Delay, slew and energy tables, each point from the side state that is slowest there."""
        senses = frozenset(arc.related_edge == arc.output_edge for arc in arcs)
        arcs, known = self.candidates(arcs)
        slews, loads = list(SLEWS), self.loads
        grid = [(s, c) for s in slews for c in loads]
        middles_1 = [((a + b) / 2, loads[2]) for a, b in zip(slews, slews[1:])]
        middles_2 = [(slews[2], (a + b) / 2) for a, b in zip(loads, loads[1:])]
        results = []
        for arc, done in zip(arcs, known):
            found = dict(done)
            found.update(self.arc_points(arc, [p for p in grid + middles_1 + middles_2 if p not in found]))
            results.append(found)

        def slowest(point):
            return max(range(len(arcs)), key=lambda k: results[k][point][0])

        # BENDS
        combined = {point: results[slowest(point)][point] for point in results[0]}
        extra_1 = [s for (s, c) in middles_1 if bent(combined, (s, c), slews, 0)]
        extra_2 = [c for (s, c) in middles_2 if bent(combined, (s, c), loads, 1)]
        slews, loads = sorted(slews + extra_1), sorted(loads + extra_2)
        missing = [(s, c) for s in slews for c in loads if (s, c) not in results[0]]
        if missing:
            for arc, found in zip(arcs, results):
                found.update(self.arc_points(arc, missing))

        def table(column):
            return Table(slews, loads, [[results[slowest((s, c))][(s, c)][column] for c in loads] for s in slews])
        middle = (SLEWS[2], self.loads[2])
        return ArcResult(arcs[slowest(middle)], table(0), table(1), table(2), senses)

    # CONSTRAINTS
    def constraint_stimulus(self, constraint, related_ns, data_ns, offset_ns, name):
        cell, pin = self.cell, constraint.pin
        partner = cell.partner(pin)
        old = 0 if constraint.edge == "rise" else 1
        start = dict(constraint.side)
        start[pin] = old
        if partner:
            start[partner] = 1 - old
        start[cell.precharge] = 0
        events = []
        related = 3.5 * NS
        if constraint.kind == "setup_rising":
            events.append((cell.precharge, 1, related - self.ramp(related_ns) / 2, self.ramp(related_ns)))
            data = related - offset_ns * NS
        else:
            events.append((cell.precharge, 1, 0.5 * NS, 0.1 * NS))
            events.append((cell.precharge, 0, related - self.ramp(related_ns) / 2, self.ramp(related_ns)))
            data = related + offset_ns * NS
        events.append((pin, 1 - old, data - self.ramp(data_ns) / 2, self.ramp(data_ns)))
        if partner:
            events.append((partner, old, data - self.ramp(data_ns) / 2, self.ramp(data_ns)))
        stop = max(related, data) + self.ramp(max(related_ns, data_ns)) + 3.0 * NS
        loads = {output: LOADS[2] * PF for output in cell.outputs}
        return Transient(name, self.waveforms(start, events), loads, stop, maximum=1e-10), related, start

    def states(self, constraint, start):
        """Inputs while EVAL is high, before and after the data edge of a constraint run."""
        cell, pin = self.cell, constraint.pin
        old = dict(start, **{cell.precharge: 1})
        new = dict(old, **{pin: 1 - old[pin]})
        partner = cell.partner(pin)
        if partner:
            new[partner] = 1 - old[partner]
        return old, new

    def judge(self, constraint, wave, related, start, reference):
        """The outputs that must stay low never pass 10 % of VDD, and those that must rise do so in time."""
        cell, vdd = self.cell, self.corner.vdd
        old, new = self.states(constraint, start)
        for output in cell.outputs:
            if constraint.kind == "setup_rising":
                if not cell.value(output, new):
                    if measure.peak(wave, output, 0.0, wave.time[-1]) > GLITCH * vdd:
                        return False
                    continue
                try:
                    late = measure.delay(wave, cell.precharge, "rise", output, "rise", vdd, related - 1 * NS)
                except MeasureError:
                    return False
                if reference is not None and late > PUSHOUT * reference[output]:
                    return False
            else:
                if not cell.value(output, old) and measure.peak(wave, output, 0.0, wave.time[-1]) > GLITCH * vdd:
                    return False
                if measure.interpolate(wave.time, wave[output], wave.time[-1]) > GLITCH * vdd:
                    return False
        return True

    def reference_delays(self, cases):
        """EVAL to output delays of setup cases with the data settled long before, one deck for all."""
        transients, contexts = [], []
        for number, (constraint, related_ns, data_ns) in enumerate(cases):
            transient, related, start = self.constraint_stimulus(constraint, related_ns, data_ns, SETUP_RANGE[1],
                                                                 f"r{number}")
            transients.append(transient)
            contexts.append((constraint, related, start))
        waves = self.simulate(transients, "ref", SEARCH_OPTIONS)
        cell, vdd = self.cell, self.corner.vdd
        found = []
        for number, (constraint, related, start) in enumerate(contexts):
            _, new = self.states(constraint, start)
            wave = waves[f"r{number}"]
            found.append({o: measure.delay(wave, cell.precharge, "rise", o, "rise", vdd, related - 1 * NS)
                          for o in cell.outputs if cell.value(o, new)})
        return found

    def search(self, cases):
        """Least setup or hold of each (constraint, related slew, data slew) case, side by side."""
        setup = cases[0][0].kind == "setup_rising"
        references = self.reference_delays(cases) if setup else [None] * len(cases)

        def works(offsets):
            transients, contexts = [], []
            for number, ((constraint, related_ns, data_ns), offset) in enumerate(zip(cases, offsets)):
                transient, related, start = self.constraint_stimulus(constraint, related_ns, data_ns, offset, f"c{number}")
                transients.append(transient)
                contexts.append((constraint, related, start))
            waves = self.simulate(transients, "search", SEARCH_OPTIONS)
            return [self.judge(c, waves[f"c{n}"], related, start, references[n])
                    for n, (c, related, start) in enumerate(contexts)]

        low, high = SETUP_RANGE if setup else HOLD_RANGE
        return measure.bisect(works, len(cases), low, high, SEARCH_STEPS)

    def constraint_table(self, constraints):
        middle = CONSTRAINT_SLEWS[1]
        if len(constraints) > 1:
            values = self.search([(c, middle, middle) for c in constraints])
            constraint = constraints[max(range(len(constraints)), key=lambda index: values[index])]
        else:
            constraint = constraints[0]
        points = [(r, d) for r in CONSTRAINT_SLEWS for d in CONSTRAINT_SLEWS]
        values = self.search([(constraint, r, d) for r, d in points])
        found = dict(zip(points, values))
        rows = [[found[(r, d)] for d in CONSTRAINT_SLEWS] for r in CONSTRAINT_SLEWS]
        return ConstraintResult(constraint, Table(list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS), rows))

    # CAPACITANCE AND LEAKAGE
    def capacitance(self, pin):
        """Rising and falling charge over swing of one input, in pF: the largest over up to eight legal side
        states from the operating point, and the range over those states and two starts.

        The pin switches alone, so the partner of a pair stays where it was and does not double the
        coupling between the two. From the operating point a stack node that no device reaches rests where
        leakage holds it. The second start holds every inner net at 0 V through the operating point, as
        evaluates that discharged the stacks leave them. At ff and -40 C it doubles the capacitance of B
        in hvd_carry.
        """
        cell, vdd = self.cell, self.corner.vdd
        partner = cell.partner(pin)
        transients, plans = [], []
        states = cell.side_states({pin: 0})
        for state in sample(states, SAMPLE):
            for edge in ("rise", "fall"):
                old = 0 if edge == "rise" else 1
                before = dict(state, **{pin: old})
                if partner:
                    before[partner] = 1 - old
                if cell.legal and not cell.legal(before):
                    continue
                # While EVAL is high an input may only rise, and the pin of a pair not at all
                evaluating = cell.precharge and state.get(cell.precharge) and pin != cell.precharge
                if evaluating and (edge == "fall" or partner):
                    continue
                start, events, edge_time = self.prefixed(before, [])
                ramp = self.ramp(SLEWS[1])
                events.append((pin, 1 - old, edge_time, ramp))
                stop = edge_time + ramp + 1.5 * NS
                loads = {output: LOADS[2] * PF for output in cell.outputs}
                name = f"q{len(transients)}"
                transients.append(Transient(name, self.waveforms(start, events), loads, stop))
                plans.append((name, edge, edge_time))
        discharged = {net: 0.0 for net in inner_nets(self.netlist)}
        found = []
        for waves in (self.simulate(transients, "cap"), self.simulate(transients, "cap", initial=discharged)):
            values = {"rise": [], "fall": []}
            for name, edge, edge_time in plans:
                wave = waves[name]
                charge = measure.integral(wave.time, wave[f"I{pin}"], edge_time, wave.time[-1])
                values[edge].append((-charge if edge == "rise" else charge) / vdd / PF)
            found.append(values)
        if not found[0]["rise"] or not found[0]["fall"]:
            raise SweepError(f"{cell.name} {pin}: no legal state switches it both ways")
        spans = [[value for values in found for value in values[edge]] for edge in ("rise", "fall")]
        return (max(found[0]["rise"]), max(found[0]["fall"]),
                (min(spans[0]), max(spans[0])), (min(spans[1]), max(spans[1])))

    def leakage(self):
        """Power from every source at the end of a long hold in each listed state, in pW."""
        cell, vdd = self.cell, self.corner.vdd
        transients = []
        for number, (when, start, prefix) in enumerate(cell.leakage):
            start, events, edge = self.prefixed(start, prefix)
            transient = Transient(f"l{number}", self.waveforms(start, events), {o: LOADS[0] * PF for o in cell.outputs},
                                  50e-6, step=1e-11, maximum=1e-6)
            transients.append(transient)
        waves = self.simulate(transients, "leak")
        values = []
        for number, (when, start, prefix) in enumerate(cell.leakage):
            wave = waves[f"l{number}"]
            power = -vdd * wave["IVDD"][-1]
            for pin in cell.inputs:
                power -= wave[pin][-1] * wave[f"I{pin}"][-1]
            values.append((when, power / PF))
        return values


def sample(states, most):
    """At most that many states, spread evenly from the first to the last."""
    if len(states) <= most:
        return list(states)
    picks = sorted({round(k * (len(states) - 1) / (most - 1)) for k in range(most)})
    return [states[k] for k in picks]


def bent(results, middle, index, axis):
    """The simulated middle of an index interval lies off the chord by more than BEND of the largest of the
    three values, in delay or slew. The largest, because a delay that passes through zero is no bend."""
    low = max(value for value in index if value < middle[axis])
    high = min(value for value in index if value > middle[axis])
    ends = [list(middle), list(middle)]
    ends[0][axis], ends[1][axis] = low, high
    first, second = results[tuple(ends[0])], results[tuple(ends[1])]
    share = (middle[axis] - low) / (high - low)
    for column in (0, 1):
        chord = first[column] + share * (second[column] - first[column])
        scale = max(abs(first[column]), abs(second[column]), abs(results[middle][column]))
        if abs(results[middle][column] - chord) > BEND * scale:
            return True
    return False
