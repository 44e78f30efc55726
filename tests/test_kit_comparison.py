import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from heavyoxide import kit_comparison as comparison
from heavyoxide.kit_comparison import ComparisonError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OURS = CASES / "kit_compare_ours.lib"
KIT = CASES / "kit_compare_kit.lib"
KIT_LEF = CASES / "kit_compare_kit.lef"
LEF_DIR = CASES / "kit_compare_lef"


def figures(name, liberty=OURS, lef_dir=LEF_DIR, output=None):
    return comparison.figures(comparison.liberty(liberty, {}), name, output, Path(lef_dir) / f"{name}.lef", {})


def kit_figures(liberty=KIT):
    return comparison.figures(comparison.liberty(liberty, {}), "kit_inv", None, KIT_LEF, {})


def point(name, liberty=OURS):
    library = comparison.liberty(liberty, {})
    cell = library.cell(name)
    load = 4 * float(cell.one("pin", "A").attributes["capacitance"])
    return comparison.pin_point(library, cell, cell.one("pin", "Y"), "A", load)


def edited(tmp_path, source, old, new, cell=None):
    """A copy of a case file with the first old after cell's opening line, or after the start, replaced."""
    text = Path(source).read_text()
    start = text.index(f"cell ({cell})") if cell else 0
    at = text.index(old, start)
    path = tmp_path / Path(source).name
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


# RATIOS
def test_ours_smaller_than_the_kits():
    # hv_small: SIZE 1 x 2 = 2 um2. Load 4 x 0.0025 = 0.01 pF. Transitions 0.05 + 10 C and 0.03 + 10 C give a
    # slew of 0.14 ns at once. cell_rise 0.02 + 0.1 s + 4 C = 0.074, cell_fall 0.01 + 0.1 s + 2 C = 0.044, so 59 ps.
    # kit_inv: SIZE 2 x 2 = 4 um2. Load 4 x 0.005 = 0.02 pF, slew 0.1 + 10 C = 0.3 ns. cell_rise
    # 0.03 + 0.2 s + 5 C = 0.19, cell_fall 0.01 + 0.2 s + 5 C = 0.17, so 180 ps.
    ours, kit = figures("hv_small"), kit_figures()
    assert (ours.area, kit.area) == pytest.approx((2.0, 4.0))
    assert (ours.delay, kit.delay) == pytest.approx((59.0, 180.0))
    assert ours.area / kit.area == pytest.approx(0.5)
    assert ours.delay / kit.delay == pytest.approx(0.3278, abs=1e-4)


def test_kits_smaller_than_ours():
    # hv_large: SIZE 2 x 4 = 8 um2. Load 4 x 0.01 = 0.04 pF, slew 0.1 + 5 C = 0.3 ns. cell_rise
    # 0.1 + 0.5 s + 5 C = 0.45, cell_fall 0.05 + 0.5 s + 5 C = 0.40, so 425 ps against the kit's 180.
    ours, kit = figures("hv_large"), kit_figures()
    assert ours.area / kit.area == pytest.approx(2.0)
    assert ours.delay == pytest.approx(425.0)
    assert ours.delay / kit.delay == pytest.approx(2.3611, abs=1e-4)


def test_capacitance_energy_and_leakage():
    # rise_power 0.001 + 0.01 s + 0.1 C = 0.0034 pJ at (0.14, 0.01), fall_power 0.002 pJ, so 2.7 fJ
    ours = figures("hv_small")
    assert (ours.capacitance, ours.energy, ours.leakage) == pytest.approx((2.5, 2.7, 10.0))
    assert ours.point.inside


# WORST PIN
@pytest.mark.parametrize("cell, pin, energy", [("hv_pair_a", "A", 1.0), ("hv_pair_b", "B", 3.0)])
def test_worst_pin_and_its_energy(cell, pin, energy):
    # Both pins see 0.01 pF and a 0.14 ns slew. The slow pin's tables are 0.05 + 0.1 s + 4 C = 104 ps, the
    # fast pin's 0.02 + 0.1 s + 4 C = 74 ps. Pin A's energy is 1 fJ and pin B's 3 fJ in both cells.
    found = figures(cell)
    assert (found.point.pin, found.delay, found.energy) == (pin, pytest.approx(104.0), pytest.approx(energy))


# FIXED POINT
def test_slew_converges():
    # Transition 0.1 + 0.5 s settles at 0.2 ns. From the middle slew 0.3 the move halves at each step and is
    # first below 0.1 % at the ninth, 0.2 + 0.1 / 2^9 = 0.2001953 ns. Delay s + 10 C = 0.3001953 ns.
    found = point("hv_converge")
    assert found.slew == pytest.approx(0.2001953125, rel=1e-9)
    assert found.delay == pytest.approx(0.3001953125, rel=1e-9)


def test_slew_that_does_not_settle_fails():
    # Transition 0.7 - s takes 0.3 to 0.4 and back for ever
    with pytest.raises(ComparisonError, match="does not settle within 50 iterations"):
        point("hv_oscillate")


# TABLE REACH
def test_point_just_inside_twice_the_index_passes():
    # Load 4 x 0.0124 = 0.0496 pF against a largest index of 0.025. Delay 0.1 + 2 C = 0.1992 ns, extrapolated.
    found = point("hv_near")
    assert found.delay == pytest.approx(0.1992)
    assert not found.inside


def test_point_beyond_twice_the_index_fails():
    # Load 4 x 0.013 = 0.052 pF, beyond 2 x 0.025
    with pytest.raises(ComparisonError, match="beyond twice its largest index"):
        point("hv_far")


def test_transposed_template(tmp_path):
    # The kit's template with load first, and its tables written that way, give the same figures
    text = KIT.read_text()
    for slew in ("input_net_transition", "input_transition_time"):
        text = text.replace(f"variable_1 : {slew};\n    variable_2 : total_output_net_capacitance;",
                            f"variable_1 : total_output_net_capacitance;\n    variable_2 : {slew};")
    for old, new in [('index_1 ("0.1, 0.5");\n          index_2 ("0.01, 0.03");',
                      'index_1 ("0.01, 0.03");\n          index_2 ("0.1, 0.5");'),
                     ('"0.1, 0.2", \\\n            "0.18, 0.28"', '"0.1, 0.18", \\\n            "0.2, 0.28"'),
                     ('"0.2, 0.4", \\\n            "0.2, 0.4"', '"0.2, 0.2", \\\n            "0.4, 0.4"'),
                     ('"0.08, 0.18", \\\n            "0.16, 0.26"', '"0.08, 0.16", \\\n            "0.18, 0.26"')]:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "kit.lib"
    path.write_text(text)
    assert kit_figures(path).delay == pytest.approx(180.0)


def test_template_of_other_variables_fails(tmp_path):
    path = edited(tmp_path, KIT, "variable_1 : input_net_transition;", "variable_1 : related_pin_transition;")
    with pytest.raises(ComparisonError, match="not of slew and load"):
        kit_figures(path)


# UNITS
@pytest.mark.parametrize("old, new, measure, value", [
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', "leakage", 10000.0),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "delay", 0.059),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "capacitance", 0.0025),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "energy", 0.0027)])
def test_units_scale(tmp_path, old, new, measure, value):
    assert getattr(figures("hv_small", edited(tmp_path, OURS, old, new)), measure) == pytest.approx(value)


@pytest.mark.parametrize("old, new", [
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1xW"'), ('time_unit : "1ns"', 'time_unit : "1fortnight"'),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,farad)"), ('voltage_unit : "1V"', 'voltage_unit : "1kV"'),
    ('time_unit : "1ns";', "")])
def test_unknown_or_missing_unit_fails(tmp_path, old, new):
    with pytest.raises(ComparisonError, match="unknown|has no"):
        figures("hv_small", edited(tmp_path, OURS, old, new))


# MISSING OR GARBLED INPUTS
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ComparisonError, match="is missing"):
        figures("hv_small", tmp_path / "nolib.lib")


@pytest.mark.parametrize("old, new, message", [
    ("  }\n}\n", "  }\n", "ends inside a group"), ("  }\n}\n", "  }\n}\n}\n", "text after the library group"),
    ('"0.05, 0.13", \\', '"0.05, 0.13, 0.2", \\', "values do not fit its index")])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(ComparisonError, match=message):
        figures("hv_small", edited(tmp_path, OURS, old, new))


def test_missing_cell_fails():
    with pytest.raises(ComparisonError, match="0 cells hv_nocell"):
        figures("hv_nocell")


def test_missing_pin_capacitance_fails(tmp_path):
    with pytest.raises(ComparisonError, match="pin A has no capacitance"):
        figures("hv_small", edited(tmp_path, OURS, "capacitance : 0.0025;", "", cell="hv_small"))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ComparisonError, match="hv_small.lef is missing"):
        figures("hv_small", lef_dir=tmp_path)


def test_lef_without_size_fails(tmp_path):
    edited(tmp_path, LEF_DIR / "hv_small.lef", "  SIZE 1.000 BY 2.000 ;\n", "")
    with pytest.raises(ComparisonError, match="has no SIZE"):
        figures("hv_small", lef_dir=tmp_path)


def test_lef_of_another_cell_fails(tmp_path):
    (tmp_path / "hv_small.lef").write_text((LEF_DIR / "hv_large.lef").read_text())
    with pytest.raises(ComparisonError, match="has no MACRO hv_small"):
        figures("hv_small", lef_dir=tmp_path)


@pytest.mark.parametrize("size, fails", [("1.000 BY 2.010", False), ("1.000 BY 2.030", True)])
def test_area_must_match_the_lef(tmp_path, size, fails):
    # 2.01 um2 is 0.5 % from the Liberty's 2, and 2.03 is 1.5 %
    edited(tmp_path, LEF_DIR / "hv_small.lef", "1.000 BY 2.000", size)
    if fails:
        with pytest.raises(ComparisonError, match="differs from the LEF's"):
            figures("hv_small", lef_dir=tmp_path)
    else:
        assert figures("hv_small", lef_dir=tmp_path).area == pytest.approx(2.01)


@pytest.mark.parametrize("old, new, message", [
    ('internal_power () {\n        related_pin : "A";', 'internal_power () {\n        related_pin : "B";',
     "1 combinational arcs and 0 internal_power groups"),
    ("cell_fall (delay_template)", "cell_other (delay_template)", "0 tables cell_fall")])
def test_missing_arc_or_table_fails(tmp_path, old, new, message):
    with pytest.raises(ComparisonError, match=message):
        figures("hv_small", edited(tmp_path, OURS, old, new, cell="hv_small"))


def test_cell_of_several_outputs_needs_one_named(tmp_path):
    path = edited(tmp_path, OURS, "    pin (Y) {\n", "    pin (Z) {\n      direction : output;\n    }\n    pin (Y) {\n",
                  cell="hv_small")
    with pytest.raises(ComparisonError, match="has 2 outputs"):
        figures("hv_small", path)
    assert figures("hv_small", path, output="Y").delay == pytest.approx(59.0)


def test_input_outside_the_function_is_left_out(tmp_path):
    extra = "    pin (C) {\n      direction : input;\n      capacitance : 0.5;\n    }\n    pin (Y) {\n"
    path = edited(tmp_path, OURS, "    pin (Y) {\n", extra, cell="hv_small")
    found = figures("hv_small", path)
    assert found.point.pin == "A" and found.delay == pytest.approx(59.0)
    assert found.capacitance == pytest.approx(500.0)


def test_output_without_arcs_fails(tmp_path):
    path = edited(tmp_path, OURS, 'related_pin : "A";', 'related_pin : "Q";', cell="hv_small")
    path = edited(tmp_path, path, 'related_pin : "A";', 'related_pin : "Q";', cell="hv_small")
    with pytest.raises(ComparisonError, match="has no arc to Y"):
        figures("hv_small", path)


# DOCUMENT
def arguments(tmp_path, *pairs):
    return ["--ours", str(OURS), "--lef-dir", str(LEF_DIR), "--kit", str(KIT), "--kit-lef", str(KIT_LEF),
            "--out", str(tmp_path / "doc" / "kit_comparison.md")] + [f"--pair={pair}" for pair in pairs]


def test_document(tmp_path, capsys):
    comparison.main(arguments(tmp_path, "hv_small=kit_inv", "hv_large=kit_inv", "hv_pair_b:Y=none") + ["--run", "CI run 7"])
    lines = (tmp_path / "doc" / "kit_comparison.md").read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by heavyoxide/kit_comparison.py from ") and lines[0].endswith("do not edit. -->")
    assert any(line.startswith("| hv_small | kit_inv | 2.00 | 4.00 | 0.500 | 59.0 (A) | 180 (A) | 0.328 |") for line in lines)
    assert any(line.startswith("| hv_large | kit_inv | 8.00 | 4.00 | 2.00 | 425 (A) | 180 (A) | 2.36 |") for line in lines)
    assert "| hv_pair_b | none | 2.00 | none | none | 104 (B to Y) | none | none | 2.50 | none | none | 3.00 | none | " \
           "none | 10.0 | none | none | inside our tables |" in lines
    assert "Made by CI run 7." in lines
    for path in (OURS, KIT, LEF_DIR / "hv_small.lef", KIT_LEF):
        assert f"| {path.as_posix()} | {hashlib.sha256(path.read_bytes()).hexdigest()[:12]} |" in lines
    assert any(line.startswith("The supplies differ, as ours are characterised at tt, 3.3 V and 25 C") for line in lines)


def test_no_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ComparisonError, match="PDK_ROOT is not set"):
        comparison.main(["--out", str(tmp_path / "out.md")])


def test_error_exits_with_its_message(tmp_path):
    result = subprocess.run([sys.executable, "-m", "heavyoxide.kit_comparison", *arguments(tmp_path, "hv_nocell=kit_inv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip().endswith("0 cells hv_nocell")
    assert result.stderr.startswith("kit_comparison: ")


def test_runs_on_the_kit_with_a_stand_in(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    out = tmp_path / "kit_comparison.md"
    comparison.main(["--ours", str(ROOT / "lib/heavyoxide_tt.lib"), "--lef-dir", str(ROOT / "lef"), "--out", str(out),
                     "--pair", "hvd_cvalid=sg13g2_or2_1"])
    text = out.read_text()
    assert "| hvd_cvalid | sg13g2_or2_1 |" in text
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" in text
