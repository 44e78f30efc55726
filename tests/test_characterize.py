import os
import sys
from pathlib import Path

import pytest

from heavyoxide.characterize import __main__ as characterize
from heavyoxide.characterize import measure, spice, sweep
from heavyoxide.characterize.cells import CELLS, Arc, Cell, CellError, Constraint, dynamic_arcs, evaluate, ports, static_arcs
from heavyoxide.characterize.measure import MeasureError, Wave
from heavyoxide.characterize.spice import Corner, Deck, SpiceError, Transient
from heavyoxide.characterize.sweep import Job

NS = 1e-9
VDD = 3.3
TT = Corner("tt", "tt", VDD, 25)
PCH_PORTS = ["A", "EVAL", "Y", "VDD", "VSS"]
JOB_NAMES = ["A", "EVAL", "Y", "IVDD", "IA", "IEVAL"]


def wave(time, **columns):
    names = list(columns)
    return Wave(names, [[t] + [columns[name][i] for name in names] for i, t in enumerate(time)])


def pwl(points, t):
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def job_wave(stop_ns, **pieces):
    """The columns a hvd_pch job reads, from (ns, volts) corners of each."""
    time = sorted({0.0, stop_ns} | {t for points in pieces.values() for t, _ in points})
    rows = [[t * NS] + [pwl(pieces.get(name, [(0.0, 0.0)]), t) for name in JOB_NAMES] for t in time]
    return Wave(JOB_NAMES, rows)


def job(name="hvd_pch", ports=PCH_PORTS):
    return Job(CELLS[name], ports, TT, "unused.spice", Path("unused"))


# CROSSING, DELAY AND SLEW
def test_ramp_crossing_delay_and_slew():
    w = wave([0, 1, 2, 4, 5], A=[0, 0, VDD, VDD, VDD], Y=[0, 0, 0, VDD, VDD])
    assert measure.crossing(w.time, w["A"], VDD / 2, "rise") == pytest.approx(1.5)
    assert measure.delay(w, "A", "rise", "Y", "rise", VDD) == pytest.approx(1.5)
    assert measure.slew(w, "Y", "rise", VDD) == pytest.approx(1.2)


def test_rise_and_fall_edges_are_not_swapped():
    w = wave([0, 1, 2, 3, 5, 6, 10, 11],
             A=[0, 0, VDD, VDD, VDD, 0, 0, 0], Y=[0, 0, 0, VDD, VDD, VDD, 0, 0])
    assert measure.delay(w, "A", "rise", "Y", "rise", VDD) == pytest.approx(1.0)
    assert measure.delay(w, "A", "fall", "Y", "fall", VDD) == pytest.approx(2.5)
    assert measure.slew(w, "Y", "rise", VDD) == pytest.approx(0.6)
    assert measure.slew(w, "Y", "fall", VDD) == pytest.approx(2.4)


def test_output_ahead_of_a_slow_input_gives_a_negative_delay():
    w = wave([0, 1, 2, 3, 5, 6], A=[0, 0, 0.825, 1.65, VDD, VDD], Y=[0, 0, 0, VDD, VDD, VDD])
    assert measure.delay(w, "A", "rise", "Y", "rise", VDD) == pytest.approx(-0.5)


@pytest.mark.parametrize("top, crosses", [(0.499 * VDD, False), (0.501 * VDD, True)])
def test_crossing_needs_the_level_reached(top, crosses):
    w = wave([0, 1, 2], Y=[0, top, top])
    if crosses:
        assert 0 < measure.crossing(w.time, w["Y"], VDD / 2, "rise") <= 1
    else:
        with pytest.raises(MeasureError, match="no rise"):
            measure.crossing(w.time, w["Y"], VDD / 2, "rise")


def test_crossing_before_the_start_time_is_not_counted():
    with pytest.raises(MeasureError):
        measure.crossing([0, 2, 4], [0, 2, 0], 1, "rise", after=1.5)


# INTEGRAL, ENERGY AND PEAK
def test_trapezoid_of_a_triangle():
    time, values = [0, 1, 3], [0, 2, 0]
    assert measure.integral(time, values, 0, 3) == pytest.approx(3.0)
    assert measure.integral(time, values, 0.5, 2) == pytest.approx(2.25)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(time, values, 0, 4)


def test_supply_energy_of_a_pulse_less_leakage():
    # 2 mA for 1 ns over a leakage of 1 uA, which was 3 uA before the edge: 2 pC at 3.3 V
    time = [0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 5e-9]
    current = [-3e-6, -3e-6, -2.001e-3, -2.001e-3, -1e-6, -1e-6]
    w = wave(time, IVDD=current)
    assert measure.supply_energy(w, "IVDD", VDD, 1e-9, 5e-9) * 1e12 == pytest.approx(6.6)


def test_peak_takes_the_window_ends():
    w = wave([0, 1, 3], Y=[0, 2, 0])
    assert measure.peak(w, "Y", 0, 3) == 2
    assert measure.peak(w, "Y", 1.5, 3) == pytest.approx(1.5)


@pytest.mark.parametrize("edge, level, final, verdict", [
    ("rise", 0.9, 0.901, True), ("rise", 0.9, 0.899, False),
    ("fall", 0.1, 0.099, True), ("fall", 0.1, 0.101, False)])
def test_settled_either_side_of_the_level(edge, level, final, verdict):
    w = wave([0, 1], Y=[VDD / 2, final * VDD])
    assert measure.settled(w, "Y", level * VDD, edge, 1) is verdict


# BISECTION
@pytest.mark.parametrize("thresholds", [[0.3, 1.7], [1.7, 0.3]])
def test_bisect_runs_each_search_on_its_own(thresholds):
    def works(values):
        return [value >= threshold for value, threshold in zip(values, thresholds)]

    found = measure.bisect(works, 2, -1.0, 2.0, 10)
    for value, threshold in zip(found, thresholds):
        assert threshold <= value < threshold + 3.0 / 2 ** 10


def test_bisect_stops_at_the_bottom_when_it_works_there():
    assert measure.bisect(lambda values: [True] * len(values), 2, -1.0, 2.0, 8) == [-1.0, -1.0]
    assert measure.bisect(lambda values: [], 0, -1.0, 2.0, 8) == []


def test_bisect_that_fails_at_the_top_is_an_error():
    with pytest.raises(MeasureError, match="1 of 2 searches fail"):
        measure.bisect(lambda values: [True, False], 2, -1.0, 2.0, 8)


# WAVEFORM FILES
def test_wave_reads_wrdata(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text(" 0.0 0.1 -1e-6\n\n 1e-9 3.2 -2e-6\n")
    w = Wave.read(path, ["Y", "IVDD"])
    assert w.time == [0.0, 1e-9] and w["Y"] == [0.1, 3.2] and w["IVDD"] == [-1e-6, -2e-6]


@pytest.mark.parametrize("text, message", [
    ("0 1 2\n1e-9 1 x2\n", "not a row of numbers"),
    ("0 1 2\n1e-9 1\n", "2 columns, expected 3"),
    ("0 1 2\n1e-9 1 2 3\n", "4 columns, expected 3"),
    ("0 1 2\n1e-9 1 2\n1e-9 1 2\n", "does not increase"),
    ("", "no samples")])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "p0.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        Wave.read(path, ["Y", "IVDD"])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        Wave.read(tmp_path / "p0.txt", ["Y"])


def test_wave_with_nan_fails(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text("0 0.1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        Wave.read(path, ["Y"])


def test_unknown_vector_fails():
    with pytest.raises(MeasureError, match="no vector Q"):
        wave([0, 1], Y=[0, 1])["Q"]


# BOOLEAN EXPRESSIONS
@pytest.mark.parametrize("expression, values, result", [
    ("!A & B", {"A": 1, "B": 0}, 0),               # !(A & B) would be 1
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),    # (A | B) & C would be 0
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),    # A ^ (B & C) would be 1
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),    # (A | B) ^ C would be 0
    ("!(A | B)", {"A": 0, "B": 1}, 0),
    ("EVAL & (A & B | (A ^ B) & C1I)", {"EVAL": 1, "A": 1, "B": 0, "C1I": 1}, 1)])
def test_evaluate_binds_as_liberty_does(expression, values, result):
    assert evaluate(expression, values) == result


@pytest.mark.parametrize("expression, message", [
    ("(A & B", "ends too early"), ("A & B)", "unexpected \\)"), ("A &", "unexpected None"),
    ("A & Q", "no value for Q")])
def test_bad_expression_fails(expression, message):
    with pytest.raises(CellError, match=message):
        evaluate(expression, {"A": 1, "B": 0})


# PORTS
def test_ports_follow_the_subckt_line(root):
    assert ports(root / "cells/hvd_pch.cdl") == PCH_PORTS


def test_schematic_without_subckt_fails(tmp_path):
    path = tmp_path / "hvd_pch.cdl"
    path.write_text("* hvd_pch\nMPRE x EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u\n")
    with pytest.raises(CellError, match="no .SUBCKT line"):
        ports(path)
    with pytest.raises(CellError, match="no schematic"):
        ports(tmp_path / "absent.cdl")


def test_ports_continue_on_plus_lines(tmp_path):
    path = tmp_path / "hvd_pch.cdl"
    path.write_text(".SUBCKT hvd_pch A EVAL\n+ Y VDD VSS\nMPRE x EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u\n.ENDS\n")
    assert ports(path) == PCH_PORTS


# ARCS OF THE CARRY CELL
def test_carry_arcs_leave_out_the_paired_inputs():
    cell = CELLS["hvd_carry"]
    groups = dynamic_arcs(cell)
    found = {}
    for group in groups:
        kinds = {(arc.related, arc.related_edge, arc.output, arc.output_edge) for arc in group}
        assert len(kinds) == 1
        found[kinds.pop()] = len(group)
    assert found == {("EVAL", "rise", "C0O", "rise"): 5, ("EVAL", "fall", "C0O", "fall"): 5,
                     ("C0I", "rise", "C0O", "rise"): 2,
                     ("EVAL", "rise", "C1O", "rise"): 5, ("EVAL", "fall", "C1O", "fall"): 5,
                     ("C1I", "rise", "C1O", "rise"): 2}


def test_carry_side_states_are_legal():
    cell = CELLS["hvd_carry"]
    for group in dynamic_arcs(cell):
        for arc in group:
            state = dict(arc.side, **{arc.related: 1})
            assert set(state) == set(cell.inputs)
            assert cell.legal(state) and cell.value(arc.output, state)
            if arc.related != "EVAL":
                before = dict(state, **{arc.related: 0})
                assert cell.legal(before) and not cell.value(arc.output, before)


# SWEEP DECISIONS
def grid_point(axis, value):
    return (value, 0.025) if axis == 0 else (0.25, value)


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("column", [0, 1])
@pytest.mark.parametrize("off, verdict", [(0.044, False), (0.046, True)])
def test_bend_threshold(axis, column, off, verdict):
    # The chord gives 2.0 and BEND is taken of the largest of the three values (3.0), so the edge lies 4.5 % off.
    middle = [2.0, 2.0, 0.0]
    middle[column] *= 1 + off
    results = {grid_point(axis, 1.0): (1.0, 1.0, 0.0), grid_point(axis, 2.0): (3.0, 3.0, 0.0),
               grid_point(axis, 1.5): tuple(middle)}
    assert sweep.bent(results, grid_point(axis, 1.5), [0.5, 1.0, 2.0], axis) is verdict


def setup_constraint(edge):
    return Constraint("setup_rising", "A", edge, (("EVAL", 1),))


@pytest.mark.parametrize("share, verdict", [(0.99, True), (1.01, False)])
def test_setup_pushout_limit(share, verdict):
    late = sweep.PUSHOUT * 0.2 * share
    w = job_wave(8, A=[(1.0, 0), (1.2, VDD)], EVAL=[(3.4, 0), (3.6, VDD)],
                 Y=[(3.4 + late, 0), (3.6 + late, VDD)])
    assert job().judge(setup_constraint("rise"), w, 3.5 * NS, {"A": 0, "EVAL": 0}, {"Y": 0.2 * NS}) is verdict


def test_setup_with_an_output_that_never_rises_fails():
    w = job_wave(8, A=[(1.0, 0), (1.2, VDD)], EVAL=[(3.4, 0), (3.6, VDD)])
    assert not job().judge(setup_constraint("rise"), w, 3.5 * NS, {"A": 0, "EVAL": 0}, {"Y": 0.2 * NS})


@pytest.mark.parametrize("share, verdict", [(0.99, True), (1.01, False)])
def test_quiet_output_glitch_limit(share, verdict):
    height = sweep.GLITCH * VDD * share
    w = job_wave(8, A=[(3.6, VDD), (3.8, 0)], EVAL=[(3.4, 0), (3.6, VDD)], Y=[(3.6, 0), (3.8, height), (4.0, 0)])
    assert job().judge(setup_constraint("fall"), w, 3.5 * NS, {"A": 1, "EVAL": 0}, {}) is verdict


@pytest.mark.parametrize("share, verdict", [(0.99, True), (1.01, False)])
def test_hold_needs_the_output_low_at_the_end(share, verdict):
    constraint = Constraint("hold_falling", "A", "fall", (("EVAL", 1),))
    w = job_wave(8, A=[(0.5, VDD), (3.4, VDD), (3.6, 0)], EVAL=[(0.5, 0), (0.6, VDD), (3.4, VDD), (3.6, 0)],
                 Y=[(0.6, 0), (0.8, VDD), (3.6, VDD), (3.8, sweep.GLITCH * VDD * share)])
    assert job().judge(constraint, w, 3.5 * NS, {"A": 1, "EVAL": 0}, None) is verdict


# An EVAL fall arc of hvd_pch measured from 4 ns, with Y at a given share of VDD when EVAL falls
@pytest.mark.parametrize("before, verdict", [(0.91, True), (0.89, False)])
def test_output_settled_before_the_measured_edge(before, verdict):
    arc = Arc("EVAL", "fall", "Y", "fall", side=(("A", 1),))
    w = job_wave(10, EVAL=[(0.5, 0), (0.6, VDD), (4.0, VDD), (4.1, 0)],
                 Y=[(0.5, 0), (1.5, before * VDD), (4.0, before * VDD), (4.5, 0)], A=[(0, VDD)])
    if verdict:
        delay, _, _ = job().arc_point(arc, w, 4.0 * NS, 0.002)
        assert delay > 0
    else:
        with pytest.raises(sweep.SweepError, match="before the edge"):
            job().arc_point(arc, w, 4.0 * NS, 0.002)


def test_set_up_step_grows_with_the_load():
    arc = Arc("EVAL", "fall", "Y", "fall", side=(("A", 1),))
    _, light = job().arc_stimulus(arc, 0.1, 0.002, "p0")
    _, heavy = job().arc_stimulus(arc, 0.1, 0.2, "p1")
    assert (heavy - light) / NS == pytest.approx(sweep.SETTLE_PER_PF * (0.2 - 0.002))


def carry_arc(**side):
    values = dict(A=1, A_N=0, B=1, B_N=0, C0I=0, C1I=0)
    values.update(side)
    return Arc("EVAL", "rise", "C1O", "rise", side=tuple(sorted(values.items())))


def carry_job():
    return job("hvd_carry", ["A", "A_N", "B", "B_N", "C0I", "C1I", "EVAL", "C0O", "C1O", "VDD", "VSS"])


@pytest.mark.parametrize("reverse", [False, True])
def test_each_point_from_its_slowest_side_state(monkeypatch, reverse):
    generate, propagate = carry_arc(), carry_arc(B=0, B_N=1, C1I=1)
    # offset and slope against slew: generate is the slower at the middle (0.36 against 0.35 ns) and at
    # 0.03 ns, propagate by far at 1.5 ns
    lines = {generate: (0.36, 0.0), propagate: (0.1, 1.0)}

    def arc_points(self, arc, points):
        offset, slope = lines[arc]
        return {(s, c): (offset + slope * s, slope, 0.05) for s, c in points}

    monkeypatch.setattr(Job, "arc_points", arc_points)
    arcs = [propagate, generate] if reverse else [generate, propagate]
    result = carry_job().arc_table(arcs)
    assert result.arc == generate
    # the slew steps from one state's to the other's between 0.25 and 0.6 ns, which is a bend
    assert result.delay.index_1 == [0.03, 0.1, 0.25, 0.425, 0.6, 1.5] and result.delay.index_2 == sweep.LOADS
    assert result.delay.at(0.25, 0.025) == pytest.approx(0.36)
    assert result.delay.at(1.5, 0.2) == pytest.approx(1.6)
    assert result.slew.at(0.25, 0.025) == 0.0 and result.slew.at(1.5, 0.2) == 1.0


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("excess, kept", [(0.004, 1), (0.006, 2)])
def test_side_state_dropped_unless_slower_somewhere(monkeypatch, reverse, excess, kept):
    slow, other = carry_arc(), carry_arc(B=0, B_N=1, C1I=1)

    def arc_points(self, arc, points):
        def delay(s, c):
            base = 0.3 + s
            if arc == slow:
                return base
            return base * (1 + excess) if (s, c) == (1.5, 0.2) else base * 0.9
        return {(s, c): (delay(s, c), 0.1, 0.05) for s, c in points}

    monkeypatch.setattr(Job, "arc_points", arc_points)
    arcs = [other, slow] if reverse else [slow, other]
    candidates, _ = carry_job().candidates(arcs)
    assert set(candidates) == ({slow} if kept == 1 else {slow, other})


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_constraint_of_the_side_states(monkeypatch, reverse):
    early = Constraint("setup_rising", "A", "rise", (("B", 0), ("B_N", 1), ("C0I", 0), ("C1I", 0), ("EVAL", 1)))
    late = Constraint("setup_rising", "A", "rise", (("B", 1), ("B_N", 0), ("C0I", 0), ("C1I", 1), ("EVAL", 1)))
    limits = {early: 0.05, late: 0.12}
    monkeypatch.setattr(Job, "search", lambda self, cases: [limits[case[0]] for case in cases])
    constraints = [late, early] if reverse else [early, late]
    result = carry_job().constraint_table(constraints)
    assert result.constraint == late and result.table.at(0.25, 0.25) == 0.12


def charge_simulator(pch, charges, discharged_charges):
    """A stand-in for Job.simulate whose input current carries the given charge in fC, by transient name."""
    span = pch.ramp(sweep.SLEWS[1]) + 1.5 * NS
    starts = []

    def simulate(transients, tag, options=None, initial=None):
        starts.append(initial)
        table = discharged_charges if initial else charges
        waves = {}
        for transient in transients:
            rising = transient.inputs["EVAL"][-1][1] > 0
            current = (-1 if rising else 1) * table[transient.name] * 1e-15 * VDD / span
            waves[transient.name] = Wave(["IEVAL"], [[0.0, current], [transient.stop, current]])
        return waves

    return simulate, starts


@pytest.mark.parametrize("charges, expected", [
    ({"q0": 2, "q1": 5, "q2": 3, "q3": 4}, (3, 5)),
    ({"q0": 3, "q1": 4, "q2": 2, "q3": 5}, (3, 5))])
def test_capacitance_takes_the_largest_charge(charges, expected, monkeypatch):
    pch = job()
    monkeypatch.setattr(sweep, "inner_nets", lambda netlist: ["n1", "x"])
    pch.simulate, starts = charge_simulator(pch, charges, {name: 1 for name in charges})
    rise, fall, _, _ = pch.capacitance("EVAL")
    assert (rise, fall) == pytest.approx((expected[0] * 1e-3, expected[1] * 1e-3))
    assert starts == [None, {"n1": 0.0, "x": 0.0}]


# The operating point gives the nominal figure, which signoff simulates again; the range spans both starts.
@pytest.mark.parametrize("discharged_larger", [False, True])
def test_capacitance_range_spans_both_starts_in_either_order(discharged_larger, monkeypatch):
    pch = job()
    monkeypatch.setattr(sweep, "inner_nets", lambda netlist: ["x"])
    small = {"q0": 2, "q1": 3, "q2": 2, "q3": 3}
    large = {"q0": 4, "q1": 5, "q2": 4, "q3": 5}
    operating, discharged = (small, large) if discharged_larger else (large, small)
    pch.simulate, _ = charge_simulator(pch, operating, discharged)
    rise, fall, rise_range, fall_range = pch.capacitance("EVAL")
    nominal = (2e-3, 3e-3) if discharged_larger else (4e-3, 5e-3)
    assert (rise, fall) == pytest.approx(nominal)
    assert rise_range == pytest.approx((2e-3, 4e-3)) and fall_range == pytest.approx((3e-3, 5e-3))


@pytest.mark.parametrize("count, picks", [(5, [0, 1, 2, 3, 4]), (8, list(range(8))), (9, [0, 1, 2, 3, 5, 6, 7, 8]),
                                           (15, [0, 2, 4, 6, 8, 10, 12, 14])])
def test_capacitance_sample_spreads_over_the_states(count, picks):
    assert sweep.sample(list(range(count)), 8) == picks


# NGSPICE DECKS
def pch_deck(netlist):
    transient = Transient("p0", {"A": [(0.0, VDD)], "EVAL": [(0.0, 0.0), (1e-9, 0.0), (1.4e-9, VDD)]},
                          {"Y": 25e-15}, 3e-9)
    return Deck("hvd_pch", PCH_PORTS, TT, str(netlist), [transient])


def test_deck_text():
    deck = pch_deck("hvd_pch.spice")
    lines = deck.text().splitlines()
    assert lines[0] == "* hvd_pch at tt, 3.3 V, 25 C"
    assert ".lib cornerMOShv.lib mos_tt" in lines and ".temp 25" in lines
    assert "xdut a eval y vdd vss hvd_pch" in lines
    assert "alter @veval[pwl] = [ 0 0 1e-09 0 1.4e-09 3.3 1 3.3 ]" in lines
    assert "alter cy = 2.5e-14" in lines
    assert "wrdata p0.txt v(a) v(eval) v(y) i(vvdd) i(va) i(veval)" in lines
    assert deck.names() == JOB_NAMES


def test_deck_holds_inner_nets_through_the_operating_point():
    deck = pch_deck("hvd_pch.spice")
    deck.initial = {"x": 0.0, "N1": 0.0}
    lines = deck.text().splitlines()
    at = lines.index("xdut a eval y vdd vss hvd_pch")
    assert lines[at + 1:at + 3] == [".ic v(xdut.n1)=0", ".ic v(xdut.x)=0"]
    assert not any(line.startswith(".ic") for line in pch_deck("hvd_pch.spice").text().splitlines())


EXTRACTED = """* hvd_pch, extracted
.subckt hvd_pch A EVAL Y VDD VSS
X0 x EVAL VDD VDD sg13_hv_pmos ad=0.2p w=1u l=0.45u
X1 n1 EVAL VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 x A n1 VSS sg13_hv_nmos w=1u l=0.45u
Cw0 x Y 1e-16
Cw1 Y 0 1e-16
.ends hvd_pch
"""


def test_inner_nets_are_the_nets_that_are_no_port(tmp_path):
    netlist = tmp_path / "hvd_pch.spice"
    netlist.write_text(EXTRACTED)
    assert spice.inner_nets(netlist) == ["n1", "x"]


@pytest.mark.parametrize("text, message", [
    (None, "no netlist"),
    (EXTRACTED.replace(".subckt hvd_pch A EVAL Y VDD VSS\n", ""), "no .subckt"),
    (EXTRACTED.replace("X2 x A n1 VSS", "X2 x A VSS"), "not a four-terminal device")])
def test_inner_nets_of_a_missing_or_garbled_netlist_fail(tmp_path, text, message):
    netlist = tmp_path / "hvd_pch.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.inner_nets(netlist)


def fake_ngspice(monkeypatch, returncode=0, log="", files=None):
    def execute(command, folder, environment):
        for name, content in (files or {}).items():
            (Path(folder) / name).write_text(content)
        (Path(folder) / "deck.log").write_text(log)
        return returncode, 0.25

    monkeypatch.setattr(spice, "execute", execute)


GOOD_ROWS = "0 3.3 0 0 -1e-9 0 0\n1e-9 3.3 3.3 3.3 -2e-9 0 0\n"


def test_run_reads_each_transient(tmp_path, monkeypatch):
    netlist = tmp_path / "hvd_pch.spice"
    netlist.write_text(".subckt hvd_pch A EVAL Y VDD VSS\n.ends\n")
    fake_ngspice(monkeypatch, files={"p0.txt": GOOD_ROWS})
    waves, seconds = spice.run(pch_deck(netlist), tmp_path / "run")
    assert waves["p0"]["Y"] == [0.0, 3.3] and waves["p0"]["IVDD"] == [-1e-9, -2e-9] and seconds == 0.25


# CPU SECONDS: the cost table of the characteriser counts the process's own CPU time, not the wall clock
def test_execute_counts_the_cpu_time_of_its_process(tmp_path):
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nprint('done')"
    returncode, seconds = spice.execute([sys.executable, "-c", busy], tmp_path, dict(os.environ))
    assert returncode == 0 and 0.25 < seconds < 2.0
    assert (tmp_path / "deck.log").read_text() == "done\n"
    idle = "import time\ntime.sleep(0.5)"
    returncode, seconds = spice.execute([sys.executable, "-c", idle], tmp_path, dict(os.environ))
    assert returncode == 0 and seconds < 0.25


def test_execute_returns_the_exit_code(tmp_path):
    returncode, _ = spice.execute([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, dict(os.environ))
    assert returncode == 3


def test_cost_rows_add_up_per_cell_corner_and_kind():
    tt, ss = Corner("tt", "tt", 3.3, 25), Corner("ss", "ss", 3.0, 125)
    pch = CELLS["hvd_pch"]

    def task(kind, decks, transients, seconds):
        return (kind, None, Job(pch, [], tt, "x.spice", Path("."), decks, transients, seconds), kind)
    plan = [(tt, pch, task("arc", 2, 10, 1.5)), (tt, pch, task("arc", 1, 5, 0.5)), (ss, pch, task("arc", 3, 7, 4.0)),
            (tt, pch, task("leakage", 1, 3, 0.25))]
    lines = characterize.cost_text(plan).splitlines()
    assert lines == ["cell,corner,kind,tasks,decks,transients,cpu_s", "hvd_pch,tt,arc,2,3,15,2.00",
                     "hvd_pch,ss,arc,1,3,7,4.00", "hvd_pch,tt,leakage,1,1,3,0.25"]


def test_run_without_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        spice.run(pch_deck(tmp_path / "absent.spice"), tmp_path / "run")


def test_ngspice_on_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "hvd_pch.spice"
    netlist.write_bytes(b"\x00\x17 }}} not a netlist\n.subckt\n")
    with pytest.raises(SpiceError):
        spice.run(pch_deck(netlist), tmp_path / "run")


@pytest.mark.parametrize("returncode, log, files, message", [
    (-11, "", {"p0.txt": GOOD_ROWS}, "exited with -11"),
    (0, "Error: unknown subckt: xdut a eval y vdd vss hvd_pch\n", {"p0.txt": GOOD_ROWS}, "Error"),
    (0, "doAnalyses: TRAN:  Timestep too small\n", {"p0.txt": GOOD_ROWS}, "Timestep too small"),
    (0, "", {}, "no waveform file"),
    (0, "", {"p0.txt": "0 3.3 0 0 -1e-9 0 0\n1e-9 3.3 3.3\n"}, "3 columns, expected 7")])
def test_failed_ngspice_run_fails(tmp_path, monkeypatch, returncode, log, files, message):
    netlist = tmp_path / "hvd_pch.spice"
    netlist.write_text(".subckt hvd_pch A EVAL Y VDD VSS\n.ends\n")
    fake_ngspice(monkeypatch, returncode, log, files)
    with pytest.raises(SpiceError, match=message):
        spice.run(pch_deck(netlist), tmp_path / "run")


# CORNERS AND AREA
def test_corners_come_from_the_limits_file(root):
    names = [corner.name for corner in characterize.corners(root / "signoff/hvlib.limits.toml")]
    assert names == ["tt", "ss", "ff"]


def test_corners_missing_or_empty_fail(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="missing"):
        characterize.corners(tmp_path / "absent.toml")
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(characterize.CharacterizeError, match="no corner"):
        characterize.corners(empty)


def test_area_from_the_lef_size(root, tmp_path):
    assert characterize.area("hvd_pch", root / "lef") == pytest.approx(4.8 * 5.88)
    (tmp_path / "hvd_pch.lef").write_text("MACRO hvd_pch\n  CLASS CORE ;\nEND hvd_pch\n")
    with pytest.raises(characterize.CharacterizeError, match="no SIZE"):
        characterize.area("hvd_pch", tmp_path)
    with pytest.raises(characterize.CharacterizeError, match="no LEF"):
        characterize.area("hvd_sum", tmp_path)


# ARCS OF STATIC CELLS
def edges(groups):
    return sorted({(g[0].related, g[0].related_edge, g[0].output_edge, len(g)) for g in groups})


def test_static_arcs_of_an_or_follow_the_input_edge():
    groups = static_arcs(CELLS["hvd_cvalid"])
    assert edges(groups) == [("C0", "fall", "fall", 1), ("C0", "rise", "rise", 1),
                             ("C1", "fall", "fall", 1), ("C1", "rise", "rise", 1)]
    assert all(arc.side in ((("C1", 0),), (("C0", 0),)) for group in groups for arc in group)


def test_static_arcs_invert_for_a_nand_and_split_for_an_xor():
    nand = Cell(name="nand", inputs=["A", "B"], outputs=["Y"], functions={"Y": "!(A & B)"})
    assert edges(static_arcs(nand)) == [("A", "fall", "rise", 1), ("A", "rise", "fall", 1),
                                        ("B", "fall", "rise", 1), ("B", "rise", "fall", 1)]
    xor = Cell(name="xor", inputs=["A", "B"], outputs=["Y"], functions={"Y": "A ^ B"})
    groups = [g for g in static_arcs(xor) if g[0].related == "A"]
    assert sorted(g[0].output_edge for g in groups) == ["fall", "rise"]
    assert all(len({arc.output_edge for arc in g}) == 1 for g in groups)
    assert all({arc.related_edge for arc in g} == {"rise", "fall"} for g in groups)


def test_static_arcs_keep_inputs_outside_the_function_in_the_side_states():
    groups = static_arcs(CELLS["hvs_addcell"])
    carry = [g for g in groups if g[0].output == "CO"]
    assert {(dict(arc.side)["START"], dict(arc.side)["VI"]) for g in carry for arc in g} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert {g[0].related for g in carry} == {"A", "B", "CI"}
    valid = [g for g in groups if g[0].output == "VO" and g[0].related == "START"]
    assert [len(g) for g in valid] == [8, 8]
    assert {dict(arc.side)["A"] == dict(arc.side)["B"] for g in valid for arc in g} == {True}
    assert {dict(arc.side)["CI"] for g in valid for arc in g} == {0, 1}


def test_drive_scales_the_load_index():
    job = sweep.Job(CELLS["hv_buf_x4"], [], None, "", "")
    assert job.loads == [round(4 * load, 6) for load in sweep.LOADS]
    assert job.probes[0] == (sweep.SLEWS[2], job.loads[2])
    assert sweep.Job(CELLS["hv_inv_x1"], [], None, "", "").loads == sweep.LOADS
