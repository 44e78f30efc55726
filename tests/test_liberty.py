import os
import re
import shutil
import subprocess

import pytest

from heavyoxide.characterize.cells import Arc
from heavyoxide.characterize.spice import Corner
from heavyoxide.characterize.sweep import ArcResult, Table
from heavyoxide.liberty import CellView, LibertyError, library_text, parse, table_values
from heavyoxide.rules import KIT, kit_root
from heavyoxide.verilog import point

TT = Corner("tt", "tt", 3.3, 25)
EVAL_RISE = Arc("EVAL", "rise", "Y", "rise", side=(("A", 1),))
EVAL_FALL = Arc("EVAL", "fall", "Y", "fall", side=(("A", 1),))


def rows(base):
    return [[round(base, 6), round(base + 0.01, 6)], [round(base + 0.02, 6), round(base + 0.03, 6)]]


def table(base):
    return Table([0.1, 0.25], [0.01, 0.025], rows(base))


def view(arcs=None):
    # the falling arc comes first, so that list order can't pass for edge order
    arcs = arcs or [ArcResult(EVAL_FALL, table(0.3), table(0.05), table(0.16)),
                    ArcResult(EVAL_RISE, table(0.2), table(0.04), table(0.1))]
    constraints = [("A", "EVAL", "setup_rising", {"rise": table(0.03), "fall": table(0.07)})]
    return CellView("hvd_pch", 28.224, {"A": (0.0035, 0.0013), "EVAL": (0.0052, 0.0051)}, {"Y": "EVAL & A"},
                    arcs, constraints, [("!EVAL & !A", 175.0), ("EVAL & A", 219.0)])


def text(cell=None):
    return library_text("heavyoxide_tt", TT, [cell or view()], "tests/test_liberty.py")


def pin(library, name):
    return library.one("cell", "hvd_pch").one("pin", name)


# WRITER
@pytest.mark.parametrize("reverse", [False, True])
def test_output_limit_is_the_largest_load_of_its_tables(reverse):
    wide = Table([0.1, 0.25], [0.01, 0.2], rows(0.3))
    arcs = [ArcResult(EVAL_FALL, wide, table(0.05), table(0.16)), ArcResult(EVAL_RISE, table(0.2), table(0.04), table(0.1))]
    library = parse(text(view(arcs[::-1] if reverse else arcs)))
    assert float(pin(library, "Y").attributes["max_capacitance"]) == 0.2


def test_transition_limit_only_when_given():
    assert "default_max_transition" not in parse(text()).attributes
    given = library_text("heavyoxide_tt", TT, [view()], "tests/test_liberty.py", max_transition=1.5)
    assert float(parse(given).attributes["default_max_transition"]) == 1.5


def test_rise_and_fall_tables_come_from_their_own_arcs():
    y = pin(parse(text()), "Y")
    timing = y.one("timing")
    assert timing.attributes == {"related_pin": "EVAL", "timing_sense": "positive_unate",
                                 "timing_type": "combinational"}
    for kind, base in (("cell_rise", 0.2), ("cell_fall", 0.3), ("rise_transition", 0.04),
                       ("fall_transition", 0.05)):
        assert table_values(timing.one(kind)) == ([0.1, 0.25], [0.01, 0.025], rows(base)), kind
    power = y.one("internal_power")
    assert table_values(power.one("rise_power"))[2] == rows(0.1)
    assert table_values(power.one("fall_power"))[2] == rows(0.16)


def test_constraints_by_edge_of_the_data_pin():
    a = pin(parse(text()), "A")
    timing = a.one("timing")
    assert timing.attributes == {"related_pin": "EVAL", "timing_type": "setup_rising"}
    assert table_values(timing.one("rise_constraint"))[2] == rows(0.03)
    assert table_values(timing.one("fall_constraint"))[2] == rows(0.07)


def test_input_capacitance_and_leakage():
    library = parse(text())
    a = pin(library, "A")
    assert a.attributes["capacitance"] == "0.0035"
    assert (a.attributes["rise_capacitance"], a.attributes["fall_capacitance"]) == ("0.0035", "0.0013")
    cell = library.one("cell", "hvd_pch")
    assert cell.attributes["cell_leakage_power"] == "197"
    assert [g.attributes["when"] for g in cell.find("leakage_power")] == ["!EVAL & !A", "EVAL & A"]


def ranged(rise_range, fall_range):
    cell = view()
    cell.inputs["A"] = (0.0035, 0.0013, rise_range, fall_range)
    return cell


def test_capacitance_ranges_follow_the_nominal_figures():
    a = pin(parse(text(ranged((0.0030, 0.0061), (0.0011, 0.0024)))), "A")
    assert a.attributes["capacitance"] == "0.0035"
    assert a.complex["rise_capacitance_range"] == [["0.003", "0.0061"]]
    assert a.complex["fall_capacitance_range"] == [["0.0011", "0.0024"]]
    assert "rise_capacitance_range" not in pin(parse(text()), "EVAL").complex


@pytest.mark.parametrize("rise_range, fall_range", [
    ((0.0036, 0.0061), (0.0011, 0.0024)), ((0.0030, 0.0034), (0.0011, 0.0024)),
    ((0.0030, 0.0061), (0.0014, 0.0024)), ((0.0030, 0.0061), (0.0011, 0.0012))])
def test_a_range_that_leaves_out_its_nominal_figure_fails(rise_range, fall_range):
    with pytest.raises(LibertyError, match="outside its range"):
        text(ranged(rise_range, fall_range))


def test_inverting_arc_is_negative_unate():
    arcs = [ArcResult(Arc("A", "rise", "Y", "fall"), table(0.3), table(0.05), table(0.16)),
            ArcResult(Arc("A", "fall", "Y", "rise"), table(0.2), table(0.04), table(0.1))]
    assert pin(parse(text(view(arcs))), "Y").one("timing").attributes["timing_sense"] == "negative_unate"


def test_arcs_of_both_senses_fail():
    arcs = [ArcResult(EVAL_RISE, table(0.2), table(0.04), table(0.1)),
            ArcResult(Arc("EVAL", "rise", "Y", "fall"), table(0.3), table(0.05), table(0.16))]
    with pytest.raises(LibertyError, match="both senses"):
        text(view(arcs))


def test_binate_groups_are_non_unate():
    both = frozenset({True, False})
    arcs = [ArcResult(Arc("A", "rise", "Y", "rise"), table(0.3), table(0.05), table(0.16), both),
            ArcResult(Arc("A", "rise", "Y", "fall"), table(0.2), table(0.04), table(0.1), both)]
    assert pin(parse(text(view(arcs))), "Y").one("timing").attributes["timing_sense"] == "non_unate"


def test_binate_group_beside_a_unate_one_fails():
    arcs = [ArcResult(Arc("A", "rise", "Y", "rise"), table(0.3), table(0.05), table(0.16), frozenset({True, False})),
            ArcResult(Arc("A", "fall", "Y", "fall"), table(0.2), table(0.04), table(0.1))]
    with pytest.raises(LibertyError, match="both senses"):
        text(view(arcs))


def test_two_tables_of_one_output_edge_fail():
    both = frozenset({True, False})
    arcs = [ArcResult(Arc("A", "rise", "Y", "rise"), table(0.3), table(0.05), table(0.16), both),
            ArcResult(Arc("A", "fall", "Y", "rise"), table(0.2), table(0.04), table(0.1), both)]
    with pytest.raises(LibertyError, match="one output edge"):
        text(view(arcs))


# READER
def test_truncated_between_groups_fails():
    whole = text()
    with pytest.raises(LibertyError, match="ends inside a group"):
        parse(whole[:whole.index("    pin (Y) {")])


@pytest.mark.parametrize("cut", ["timing_sense", 'index_2 ("0.01'])
def test_truncated_inside_a_statement_fails(cut):
    whole = text()
    with pytest.raises(LibertyError):
        parse(whole[:whole.index(cut) + len(cut)])


def test_table_that_does_not_fit_its_index_fails():
    short = text().replace('"0.2, 0.21"', '"0.2"', 1)
    timing = pin(parse(short), "Y").one("timing")
    with pytest.raises(LibertyError, match="do not fit"):
        table_values(timing.one("cell_rise"))


def test_text_that_is_no_library_fails():
    with pytest.raises(LibertyError, match="not library"):
        parse("cell (hvd_pch) { area : 1; }")
    with pytest.raises(LibertyError, match="text after"):
        parse(text() + "}\n")


# POINT CHECK AGAINST A HAND-WRITTEN DECK
BAND = 0.25    # room for the wiring the schematic lacks; a factor of 2 or a swapped edge still falls outside


def committed_liberty(root):
    for path in (root / "lib/heavyoxide_tt.lib", root / "build/lib/heavyoxide_tt.lib"):
        if path.is_file():
            return path
    pytest.fail("neither lib/heavyoxide_tt.lib nor build/lib/heavyoxide_tt.lib exists")


def liberty_point(root):
    """cell_rise, cell_fall and rise plus fall energy of EVAL to Y at 0.25 ns and 25 fF."""
    y = pin(parse(committed_liberty(root).read_text()), "Y")
    timing = next(g for g in y.find("timing") if g.attributes["related_pin"] == "EVAL")
    power = next(g for g in y.find("internal_power") if g.attributes["related_pin"] == "EVAL")
    rise, fall = (point(timing.one(f"cell_{edge}"), 0.25, 0.025) for edge in ("rise", "fall"))
    energy = sum(point(power.one(f"{edge}_power"), 0.25, 0.025) for edge in ("rise", "fall"))
    return rise, fall, energy


def run_hand_deck(root, folder, deck, cell="hvd_pch"):
    """Output of one deck of tests/cases, run in folder on the schematic of one cell."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder)

    # The kit's MOS models are subcircuits, which ngspice calls only through X devices.
    schematic = (root / f"cells/{cell}.cdl").read_text()
    (folder / f"{cell}.cdl").write_text(re.sub(r"(?m)^M", "XM", schematic))

    result = subprocess.run(["ngspice", "-b", str(root / "tests/cases" / deck)], cwd=folder,
                            env=dict(os.environ, PDK=KIT), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return result.stdout


def simulate_point(root, folder):
    output = run_hand_deck(root, folder, "hvd_pch_point.sp")
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output))
    names = ("delay_rise", "delay_fall", "energy_rise", "energy_fall")
    assert all(name in found for name in names), output[-2000:]
    rise, fall, energy_rise, energy_fall = (float(found[name]) for name in names)
    return rise * 1e9, fall * 1e9, (energy_rise + energy_fall) * 1e12


def test_hand_written_deck_agrees_with_the_liberty(root, tmp_path):
    rise, fall, energy = liberty_point(root)
    assert abs(fall - rise) > BAND * max(rise, fall), "rise and fall too close to tell a swap"
    simulated = simulate_point(root, tmp_path)
    assert simulated[0] == pytest.approx(rise, rel=BAND)
    assert simulated[1] == pytest.approx(fall, rel=BAND)
    assert simulated[2] == pytest.approx(energy, rel=BAND)


# CONSTRAINT CHECK AGAINST A HAND-WRITTEN DECK
# One bisection step of the characteriser. The 5 ps grid of the deck and the wiring the schematic lacks (it
# sets up 5 ps and holds 3 ps sooner than the extracted cell) fit inside it; half the setup of A does not.
SLACK = 0.012      # ns
PUSHOUT = 1.1
GLITCH = 0.33      # V, 10 % of VDD


def liberty_constraints(root):
    """Rise and fall constraint of A to EVAL at 0.25 ns on both pins, by timing type."""
    a = pin(parse(committed_liberty(root).read_text()), "A")
    return {timing.attributes["timing_type"]: {edge: point(timing.one(f"{edge}_constraint"), 0.25, 0.25)
                                               for edge in ("rise", "fall")}
            for timing in a.find("timing") if timing.attributes["related_pin"] == "EVAL"}


def least_passing(offsets, verdicts, name):
    assert not verdicts[0] and verdicts[-1], f"{name}: the sweep does not bracket the boundary"
    assert verdicts == sorted(verdicts), f"{name}: passes and fails interleave"
    return round(offsets[verdicts.index(True)] * 1e9, 4)


def simulate_constraints(root, folder):
    """Least passing setup and hold of A rising on the 5 ps grid of the deck, in ns."""
    output = run_hand_deck(root, folder, "hvd_pch_constraints.sp")
    reference = re.search(r"(?m)^reference=(\S+)", output)
    rows = re.findall(r"(?m)^setup=(\S+) delay=(\S+) hold=(\S+) peak=(\S+)", output)
    assert reference and rows, output[-2000:]
    setups, delays, holds, peaks = zip(*[[float(value) for value in row] for row in rows])
    limit = PUSHOUT * float(reference.group(1))
    setup = least_passing(setups, [delay <= limit for delay in delays], "setup")

    # The peak bounds the final value, so it judges both halves of the hold criterion.
    hold = least_passing(holds, [peak < GLITCH for peak in peaks], "hold")
    return setup, hold


def test_hand_written_deck_agrees_with_the_liberty_constraints(root, tmp_path):
    liberty = liberty_constraints(root)
    for kind in ("setup_rising", "hold_falling"):
        rise, fall = liberty[kind]["rise"], liberty[kind]["fall"]
        assert abs(rise - fall) > SLACK, f"{kind}: rise and fall too close to tell a swap"
        assert abs(rise) / 2 > SLACK, f"{kind}: the rise value is too small to tell a factor of 2"
    setup, hold = simulate_constraints(root, tmp_path)
    assert setup == pytest.approx(liberty["setup_rising"]["rise"], abs=SLACK)
    assert hold == pytest.approx(liberty["hold_falling"]["rise"], abs=SLACK)


# CAPACITANCE OF A DISCHARGED STACK AGAINST A HAND-WRITTEN DECK
# The deck discharges the stack behind B of hvd_carry with one evaluate, where the characteriser holds every
# inner net at 0 V through the operating point; the schematic lacks the wiring of the extracted cell.
CAP_BAND = 0.25


def test_discharged_stack_capacitance_agrees_with_the_range(root, tmp_path):
    b = parse((root / "lib/heavyoxide_ff.lib").read_text()).one("cell", "hvd_carry").one("pin", "B")
    nominal = float(b.attributes["rise_capacitance"]) * 1e3
    high = float(b.complex["rise_capacitance_range"][0][1]) * 1e3
    assert high > nominal * (1 + CAP_BAND) / (1 - CAP_BAND), "the two starts are too close to tell apart"
    output = run_hand_deck(root, tmp_path, "hvd_carry_capacitance.sp", "hvd_carry")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    assert {"cap_op", "cap_history", "rb_before"} <= set(found), output[-2000:]
    assert found["rb_before"] < 0.5, "the evaluate left rb charged"
    assert found["cap_history"] * 1e15 == pytest.approx(high, rel=CAP_BAND)
    assert found["cap_op"] * 1e15 == pytest.approx(nominal, rel=CAP_BAND)



# LOOKUP
def test_lookup_is_exact_on_the_grid_and_bilinear_between():
    from heavyoxide.liberty import lookup
    rows = [[0.1, 0.3], [0.5, 0.9]]
    assert lookup([1.0, 2.0], [10.0, 20.0], rows, 2.0, 20.0) == 0.9
    assert lookup([1.0, 2.0], [10.0, 20.0], rows, 1.0, 10.0) == 0.1
    # (0.1 + 0.3 + 0.5 + 0.9) / 4 at the middle
    assert lookup([1.0, 2.0], [10.0, 20.0], rows, 1.5, 15.0) == pytest.approx(0.45)


def test_lookup_extends_linearly_beyond_the_index():
    from heavyoxide.liberty import lookup
    rows = [[0.1, 0.3], [0.5, 0.9]]
    # along the slew row at load 10: 0.1 + (3 - 1) * 0.4
    assert lookup([1.0, 2.0], [10.0, 20.0], rows, 3.0, 10.0) == pytest.approx(0.9)
    assert lookup([1.0, 2.0], [10.0, 20.0], rows, 1.0, 5.0) == pytest.approx(0.0)
