import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from heavyoxide import benches, build
from heavyoxide.benches import (ALL_HIGH, ALL_LOW, SERIES_NODE_PAIR, BenchError, held, keeper_vectors, post,
                                share_vectors, worst)
from heavyoxide.rules import KIT, kit_root

ROOT = Path(__file__).resolve().parents[1]
NORA = "hvd_and8_nora"


def run_text(kind, values, count=None):
    lines = [f"{kind}_{tag} = {value}" for tag, value in values.items()]
    lines += [f"droop_{tag} = {value / 2}" for tag, value in values.items()]
    lines.append(f"held_outputs = {len(values) if count is None else count}")
    return "noise\n" + "\n".join(lines) + "\n"


# DECKS
def test_keeper_vectors_hold_a_node_and_include_every_input_low():
    vectors = keeper_vectors()
    assert all(held(name, state) for name, state in vectors)
    carry = [state for name, state in vectors if name == "hvd_carry"]
    assert {pin: 0 for pin in carry[0]} in carry
    # A=1 B=1 with no carry in raises C1O and holds C0O
    state = {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "C0I": 0, "C1I": 0}
    assert [node.output for node in held("hvd_carry", state)] == ["C0O"]


def test_share_pairs_cover_every_first_cycle():
    pairs = [(first, second) for name, first, second in share_vectors() if name == "hvd_sum"]
    firsts = {tuple(first.values()) for first, _ in pairs}
    assert len(firsts) == 12 and all(held("hvd_sum", second) for _, second in pairs)


@pytest.mark.parametrize("cells", [None, [NORA]])
def test_every_measured_output_is_printed_once(cells):
    for bench, kind in benches.DECKS.items():
        for name, text in benches.PIECES[bench](cells):
            count = int(re.search(r'held_outputs = (\d+)', text)[1])
            assert len(re.findall(rf'echo "{kind}_', text)) == count
            assert len(re.findall(r'echo "droop_', text)) == count


# The cost table of CI reads each run's CPU time, which ngspice prints once at the end of the control block
def test_every_piece_prints_its_cpu_time_once_and_holds_one_thread():
    for bench in benches.DECKS:
        for name, text in benches.PIECES[bench]():
            lines = text.splitlines()
            assert lines.count("rusage time") == 1 and lines[lines.index("rusage time") + 1] == ".endc"
            assert lines[lines.index(".control") + 1] == "set num_threads=1"


# PIECES
@pytest.mark.parametrize("bench", ["keeper", "share"])
def test_pieces_hold_one_cell_each_and_number_every_instance_once(bench):
    numbers = []
    for name, text in benches.PIECES[bench]():
        cells = set(re.findall(r"(?m)^X\d+ .* (\w+)$", text))
        assert len(cells) == 1 and name.startswith(f"{bench}_{cells.pop()}_")
        found = [int(number) for number in re.findall(r"(?m)^X(\d+) ", text)]
        first, last = map(int, re.search(r"instances (\d+) to (\d+);", text.splitlines()[0]).groups())
        assert found == list(range(first, last + 1))
        numbers += found
    assert numbers == list(range(len(numbers)))


def test_pieces_stay_within_their_device_budget():
    for bench in benches.DECKS:
        for name, text in benches.PIECES[bench]():
            cells = re.findall(r"(?m)^X\d+ .* (\w+)$", text)
            assert len(cells) * benches.transistors(cells[0]) <= benches.PIECE_DEVICES, name
    assert len([name for name, _ in benches.share_pieces([NORA])]) >= 2


def test_ranges_cut_at_the_budget():
    assert benches.ranges([(3, "a"), (1, "b"), (1, "c")], 4) == [["a", "b"], ["c"]]
    assert benches.ranges([(5, "a"), (1, "b")], 4) == [["a"], ["b"]]
    assert benches.ranges([], 4) == []


def committed_cells():
    text = "".join(path.read_text() for path in (ROOT / "benches").glob("share_*.sp"))
    return [name for name in benches.DYNAMIC if f" {name}\n" in text]


def test_default_pieces_are_the_committed_ones(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "DRAWN", committed_cells())
    (tmp_path / "share_stale_9.sp").write_text("stale")
    assert benches.main(["write", "--out", str(tmp_path)]) == 0
    written = {path.name: path.read_text() for path in tmp_path.glob("*.sp")}
    assert written == {path.name: path.read_text() for path in (ROOT / "benches").glob("*.sp")}


def test_default_pieces_hold_only_drawn_cells(monkeypatch):
    monkeypatch.setattr(build, "DRAWN", [name for name in build.DRAWN if name != NORA])
    for bench in benches.DECKS:
        assert not any(NORA in text for _, text in benches.PIECES[bench]())
    monkeypatch.setattr(build, "DRAWN", [*build.DRAWN, NORA])
    assert any(NORA in text for _, text in benches.keeper_pieces())


# SHARE CLASSES OF hvd_and8_nora
def nora(bits):
    return {f"V{bit}": int(value) for bit, value in enumerate(bits)}


def test_a_four_device_stack_has_80_classes_that_split_its_pairs():
    for node in ("xa", "xb"):
        classes = benches.share_classes(node)
        assert len(classes) == len(set(classes)) == 80
        # every pair whose second vector keeps the node high, in exactly one class
        assert sum(len(benches.class_members(share_class)) for share_class in classes) == 16 * 15 * 16 * 16


def test_no_second_vector_completes_its_nodes_nibble():
    for node, (pins, _) in benches.STACKS.items():
        for share_class in benches.share_classes(node):
            members = benches.class_members(share_class)
            assert benches.listed_pair(share_class) in members
            assert not any(all(second[pin] for pin in pins) for _, second in members)
            assert all(node in [held.net for held in benches.held(NORA, second)] for _, second in members)


def test_unknown_node_fails():
    with pytest.raises(BenchError, match="no n-stage node xc"):
        benches.share_classes("xc")
    with pytest.raises(BenchError, match="no n-stage node Y"):
        benches.class_of("Y", ALL_HIGH, ALL_LOW)


def test_class_of_counts_from_the_foot_and_from_the_node():
    # xa runs from V0 at the node down to V3 above the foot
    share_class = benches.class_of("xa", nora("01111100"), nora("11101111"))
    assert (share_class.up, share_class.down, share_class.other_first, share_class.other_second) == (3, 3, 0, 1)
    share_class = benches.class_of("xb", nora("10000111"), nora("11111110"))
    assert (share_class.up, share_class.down, share_class.other_first, share_class.other_second) == (3, 3, 0, 1)
    assert benches.listed_pair(share_class) == (nora("00000111"), nora("11111110"))
    with pytest.raises(BenchError, match="completes the nibble of xa"):
        benches.class_of("xa", ALL_LOW, nora("11110000"))


def test_draws_are_fixed_by_the_seed_and_the_class():
    share_class = benches.share_classes("xb")[0]
    drawn = benches.drawn_pairs(share_class)
    assert len(drawn) == benches.DRAWS and drawn == benches.drawn_pairs(share_class)
    assert drawn != benches.drawn_pairs(share_class, seed=2)
    small = benches.ShareClass("xa", 4, 3, 1, 1)
    assert benches.drawn_pairs(small) == [benches.listed_pair(small)] == [(ALL_HIGH, nora("11101111"))]


def test_nora_share_list_holds_the_classes_y_and_the_full_lists_worst():
    pairs = [(first, second) for name, first, second in share_vectors([NORA])]
    keys = {(benches.bits(first), benches.bits(second)) for first, second in pairs}
    assert len(keys) == len(pairs)
    listed = [benches.listed_pair(share_class) for node in ("xa", "xb") for share_class in benches.share_classes(node)]
    drawn = [(first, second) for _, first, second in benches.read_drawn()]
    worst = [(nora(first), nora(second)) for first, second in benches.FULL_LIST_WORST.values()]
    every = [*listed, *benches.y_pairs(), *worst, *drawn]
    expected = {(benches.bits(first), benches.bits(second)) for first, second in every}
    assert keys == expected
    assert SERIES_NODE_PAIR == (nora("11111111"), nora("00001111")) and SERIES_NODE_PAIR in pairs
    assert (nora("01111100"), nora("11101111")) in pairs and (nora("00001110"), nora("11110001")) in pairs


def test_drawn_pairs_join_the_share_list(tmp_path, monkeypatch):
    path = tmp_path / "drawn.txt"
    path.write_text("# written by the class check\n01001100 00011111 xa 0.5054 0.4916\n")
    monkeypatch.setattr(benches, "DRAWN_PAIRS", path)
    assert (nora("01001100"), nora("00011111")) in benches.nora_share_pairs()


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("01001100 00011111 xa 0.5054\n", "garbled"),
    ("01001100 00011111 xc 0.5054 0.4916\n", "garbled"),
    ("0100110 00011111 xa 0.5054 0.4916\n", "not a state"),
    ("01001100 11110000 xa 0.5054 0.4916\n", "completes the nibble"),
])
def test_drawn_pairs_missing_or_garbled_fail(tmp_path, text, says):
    path = tmp_path / "drawn.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=says):
        benches.read_drawn(path)


def test_nora_keeper_list_is_stated():
    states = [state for name, state in keeper_vectors([NORA])]
    assert len(states) == 31 and states[0] == ALL_LOW
    assert nora("11110000") in states and nora("10101111") in states
    assert nora("01100010") not in states and ALL_HIGH not in states


def test_nora_nodes_hold_by_nibble():
    assert [node.net for node in held(NORA, nora("11110000"))] == ["xb", "Y"]
    assert [node.net for node in held(NORA, nora("11111110"))] == ["xb", "Y"]
    assert held(NORA, ALL_HIGH) == [] and len(held(NORA, ALL_LOW)) == 3


# CLASS CHECK
XA = benches.ShareClass("xa", 2, 1, 0, 1)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_class_check_picks_the_worst_drawn_pair_in_either_order(order):
    figures = {"0_xa": 5.0, "1_xa": 4.0, "2_xa": 6.5}
    result, = benches.judge_classes({XA: (0, list(order))}, figures)
    assert (result.worst, result.worst_index, result.excess) == (6.5, 2, 1.5)
    assert result.joined == [(2, 6.5)]


def test_a_drawn_pair_just_above_its_listed_pair_joins_and_one_just_below_does_not():
    figures = {"0_xa": 5.0, "1_xa": 5.001, "2_xa": 4.999, "3_xa": 5.0}
    result, = benches.judge_classes({XA: (0, [1, 2, 3])}, figures)
    assert result.joined == [(1, 5.001)]


def test_class_check_without_a_figure_fails():
    with pytest.raises(BenchError, match="no figure 2_xa"):
        benches.judge_classes({XA: (0, [1, 2])}, {"0_xa": 5.0, "1_xa": 4.0, "2_xb": 9.0})


@pytest.mark.parametrize("text, says", [
    ("", "no held_outputs"),
    (run_text("glitch", {"0_xa": 1.0}).replace("glitch_0_xa = 1.0", "glitch_0_xa = 1.0V"), "no number"),
    (run_text("glitch", {"0_xa": 1.0}, count=2), "1 out figures for 2"),
])
def test_class_check_with_a_missing_or_garbled_log_fails(text, says):
    with pytest.raises(BenchError, match=says):
        benches.outputs(text, "pairs")


def test_class_plan_runs_each_pair_once():
    pairs, plan = benches.class_plan(count=3)
    keys = [(benches.bits(first), benches.bits(second)) for first, second in pairs]
    assert len(keys) == len(set(keys)) and len(plan) == 160
    for share_class, (listed, drawn) in plan.items():
        assert pairs[listed] == benches.listed_pair(share_class) and 1 <= len(drawn) <= 3
        assert all(benches.class_of(share_class.node, *pairs[index]) == share_class for index in drawn)


def test_inner_holds_are_probed_in_the_free_copy(tmp_path):
    assert benches.main(["write", "--cells", NORA, "--out", str(tmp_path)]) == 0
    text = "".join(path.read_text() for path in sorted(tmp_path.glob("share_*.sp")))
    holds = re.findall(r"(?m)^VK(\d+) x(\d+)\.(\w+) 0 (\S+)$", text)
    assert len(holds) == sum(map(int, re.findall(r'inner_holds = (\d+)', text))) == 33
    for number, instance, net, level in holds:
        assert number == instance and level == {"ka": "{vdd}", "kb": "{vdd}", "yn": "0"}[net]
        assert re.search(rf"(?m)^meas tran probe\w+ FIND v\(x{int(number) - 1}\.{net}\) ", text)
    assert not any("VK" in path.read_text() for path in tmp_path.glob("keeper_*.sp"))


# FULL PAIR LIST OF ONE CELL
def test_pair_decks_split_the_full_list():
    decks = benches.pair_decks(NORA, 20000)
    instances = [re.findall(r"(?m)^X(\d+) ", deck) for deck in decks]
    assert [len(found) for found in instances] == [20000, 20000, 20000, 5280]
    assert [int(found[0]) for found in instances] == [0, 20000, 40000, 60000]
    assert all("EVALUATION" not in deck and "evaluations" not in deck for deck in decks)


def posted(tag, out, droop):
    return f"worst output: {tag}\nout_max_pct = {out}\nnode_droop_max_pct = {droop}\n"


def test_combine_names_the_worst_pair():
    pairs = benches.full_pairs(NORA)
    texts = [posted("7_y", 1.5, 30.0), posted("40001_xa", 6.25, 12.0), posted("20002_y", 2.0, 44.0),
             posted("65000_xb", 0.5, 3.0)]
    text = benches.combine(NORA, 20000, texts)
    _, first, second = pairs[40001]
    assert text.startswith(f"worst pair: 40001_xa: {benches.describe(first)}, then {benches.describe(second)}\n")
    assert "out_max_pct = 6.25\n" in text and "node_droop_max_pct = 44\n" in text


@pytest.mark.parametrize("texts, says", [
    ([posted("7_y", 1.5, 3.0)] * 4, "one from each deck"),
    ([posted("7_y", 1.5, 3.0)], "1 results for the 4 decks"),
    ([posted("7_y", 1.5, 3.0), posted("20001_y", "1.5V", 3.0), posted("40001_y", 1, 1), posted("60001_y", 1, 1)],
     "no numbers"),
])
def test_combine_refuses_missing_or_foreign_results(texts, says):
    with pytest.raises(BenchError, match=says):
        benches.combine(NORA, 20000, texts)


# POST
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_picked_in_either_order(order):
    values = {"a": 3.0, "b": 7.5}
    text = run_text("glitch", {tag: values[tag] for tag in order})
    out, droop, tag = worst([text], "share")
    assert (out, droop, tag) == (7.5, 3.75, "b")


def test_just_past_the_limit_is_printed_past_it(tmp_path):
    (tmp_path / "run.log").write_text(run_text("hold", {"0_y": 10.001, "1_c0o": 2.0}))
    text = post("keeper", tmp_path)
    assert "out_max_pct = 10.001\n" in text and "worst output: 0_y" in text


@pytest.mark.parametrize("text, says", [
    ("", "no held_outputs"),
    (run_text("hold", {"0_y": 1.0}, count=2), "1 out figures for 2"),
    (run_text("hold", {}, count=0), "no out figure"),
    (run_text("hold", {"0_y": 1.0}).replace("hold_0_y = 1.0", "hold_0_y = nan"), "nan"),
    (run_text("hold", {"0_y": 1.0}).replace("hold_0_y = 1.0", "hold_0_y = 1.0V"), "no number"),
    (run_text("glitch", {"0_y": 1.0}), "0 out figures"),
])
def test_missing_or_garbled_output_fails(text, says):
    with pytest.raises(BenchError, match=says):
        worst([text], "keeper")


def test_post_without_run_log_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="missing"):
        post("keeper", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benches.main(["post", "keeper"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert benches.main(["post", "keeper"]) == 1


# HAND CHECKS on the schematics, which the tests can reach before any extraction
def open_schematic(cell, drop, ports):
    schematic = re.sub(r"(?m)^M", "XM", (ROOT / f"cells/{cell}.cdl").read_text())
    for device in drop:
        assert f"X{device} " in schematic
        schematic = re.sub(rf"(?m)^X{device} .*\n", "", schematic)
    line = re.search(rf"(?m)^\.SUBCKT {cell} .*$", schematic)[0]
    return schematic.replace(line, f"{line} {' '.join(ports)}")


def run_case(tmp_path, deck, files, names):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases" / deck)], cwd=tmp_path,
                            env=dict(os.environ, PDK=KIT), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    (tmp_path / "run.log").write_text(result.stdout)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    assert set(names) <= set(found), result.stdout[-2000:]
    return found


# HAND CHECK: droop of x in hvd_pch without its keeper, against leakage times time over capacitance
BAND = 0.3     # the leakage moves over the droop; a factor of 2 still falls far outside


def test_keeperless_droop_agrees_with_leakage_over_capacitance(tmp_path):
    schematic = open_schematic("hvd_pch", ["MKEEP"], ["x"])
    found = run_case(tmp_path, "hvd_pch_keeperless.sp", {"hvd_pch_open.cdl": schematic},
                     ["cap", "leak", "droop", "span"])
    assert found["cap"] > 0 and found["leak"] > 0 and found["droop"] > 0
    hand = found["leak"] * found["span"] / found["cap"]
    assert found["droop"] == pytest.approx(hand, rel=BAND)


# HAND CHECK: x1 of hvd_carry without keepers meets t and rb, against the ratio of their capacitances
# With both sides equal at the end, x1 drops by (x1 - t before) * C_int / (C_x1 + C_int). The capacitances
# are averaged over each side's own swing. The carry in's own gate charge is left out, and the hand figure
# came out 17 % above the simulated one; a factor of 2 falls far outside.
SHARE_BAND = 0.3


def test_share_droop_agrees_with_the_capacitance_ratio(tmp_path):
    schematic = open_schematic("hvd_carry", ["MKEEP0", "MKEEP1"], ["x1", "t", "rb"])
    found = run_case(tmp_path, "hvd_carry_share.sp", {"hvd_carry_open.cdl": schematic},
                     ["cap_x", "cap_int", "droop", "step", "x_end", "t_end"])
    assert found["cap_x"] > 0 and found["cap_int"] > 0 and found["droop"] > 0
    assert found["x_end"] == pytest.approx(found["t_end"], abs=0.01), "x1 and t did not meet"
    hand = found["step"] * found["cap_int"] / (found["cap_x"] + found["cap_int"])
    assert found["droop"] == pytest.approx(hand, rel=SHARE_BAND)


# HAND CHECK: the keeper's slowdown of hvd_pch from the currents that discharge x with and without it.
# With the node's capacitance the same in both, the fall time from VDD to VDD / 2 goes as the integral of
# dV over the net current, so the slowdown is the ratio of the two integrals less one. The EVAL ramp and the
# lift of x above VDD are left out; the hand figure came out within 2 % of the simulated one.
SLOWDOWN_BAND = 0.3


def integral(path):
    rows = [tuple(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    assert len(rows) > 100 and all(current > 0 for _, current in rows), f"{path.name}: no usable sweep"
    return sum((b[0] - a[0]) * (1 / a[1] + 1 / b[1]) / 2 for a, b in zip(rows, rows[1:]))


def test_keeper_slowdown_agrees_with_the_currents(tmp_path):
    opened = open_schematic("hvd_pch", [], ["x"])
    bare = open_schematic("hvd_pch", ["MKEEP"], ["x"]).replace("hvd_pch", "hvd_pch_bare")
    found = run_case(tmp_path, "hvd_pch_keeper_currents.sp", {"hvd_pch_open.cdl": opened, "hvd_pch_bare.cdl": bare},
                     ["slowdown"])
    hand = 100 * (integral(tmp_path / "keeper.txt") / integral(tmp_path / "bare.txt") - 1)
    assert found["slowdown"] > 0 and hand > 0
    assert found["slowdown"] == pytest.approx(hand, rel=SLOWDOWN_BAND)


# KEEPER EFFECT IN THE SHARE RUN
def effect_text(ratios, slowdowns, count=None):
    lines = [f"ratio_{tag} = {value}" for tag, value in ratios.items()]
    lines += [f"slowdown_{tag} = {value}" for tag, value in slowdowns.items()]
    lines.append(f"evaluations = {len(ratios) if count is None else count}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_keeper_effect_picks_the_largest_in_either_order(order):
    ratios, slowdowns = {"a": 0.42, "b": 0.1}, {"a": 4.0, "b": 9.8}
    text = effect_text({t: ratios[t] for t in order}, {t: slowdowns[t] for t in order})
    assert benches.keeper_effect([text], "share") == (0.42, "a", 9.8, "b")


@pytest.mark.parametrize("text, says", [
    (effect_text({"a": 0.1}, {"a": 1.0}).replace("evaluations = 1\n", ""), "no evaluations"),
    (effect_text({"a": 0.1}, {}), "0 slowdown figures for 1"),
    (effect_text({"a": 0.1}, {"a": 1.0}, count=2), "1 ratio figures for 2"),
    (effect_text({"a": 0.1}, {"a": 1.0}).replace("ratio_a = 0.1", "ratio_a = "), "no number|0 ratio"),
])
def test_keeper_effect_refuses_missing_or_garbled_output(text, says):
    with pytest.raises(BenchError, match=says):
        benches.keeper_effect([text], "share")


def test_share_post_prints_the_keeper_figures(tmp_path):
    text = run_text("glitch", {"0_y": 9.5}) + effect_text({"1_y": 0.2}, {"1_y": 6.5})
    (tmp_path / "run.log").write_text(text)
    printed = post("share", tmp_path)
    assert "keeper_ratio_max = 0.2\n" in printed and "keeper_slowdown_max_pct = 6.5\n" in printed
    (tmp_path / "run.log").write_text(run_text("hold", {"0_y": 0.002}) + effect_text({"1_y": 0.2}, {"1_y": 6.5}))
    assert "keeper_ratio" not in post("keeper", tmp_path)


# POST OF hvd_and8_nora: Y rises, xa and xb count by their own droop
def nora_text(glitches, droops, probes=None):
    lines = [f"glitch_{tag} = {value}" for tag, value in glitches.items()]
    lines += [f"droop_{tag} = {value}" for tag, value in droops.items()]
    lines.append(f"held_outputs = {len(glitches)}")
    lines += [f"ratio_{tag} = {value}" for tag, value in {"9_xa": 0.2, "11_y": 0.35}.items()]
    lines += [f"slowdown_{tag} = {value}" for tag, value in {"9_xa": 4.0, "11_y": 41.0}.items()]
    lines += [f"probe_{tag} = {value}" for tag, value in (probes or {"9_xa": 3.3, "11_y": 0.0}).items()]
    lines += ["evaluations = 2", "inner_holds = 2"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [("0_y", "0_xa"), ("0_xa", "0_y")])
def test_rising_node_is_picked_in_either_order(order, tmp_path):
    glitches, droops = {"0_y": 6.5, "0_xa": 2.25}, {"0_y": 7.0, "0_xa": 9.5}
    text = nora_text({tag: glitches[tag] for tag in order}, {tag: droops[tag] for tag in order})
    (tmp_path / "run.log").write_text(text)
    printed = post("share", tmp_path)
    assert "worst output: 0_y\nout_max_pct = 6.5\nnode_droop_max_pct = 9.5\n" in printed
    assert "largest keeper slowdown: 11_y\nkeeper_slowdown_max_pct = 41\n" in printed


@pytest.mark.parametrize("text, says", [
    (nora_text({"0_y": 6.5}, {"0_y": 7.0, "0_xa": 9.5}).replace("held_outputs = 1", "held_outputs = 2"),
     "1 out figures for 2"),
    (nora_text({"0_y": 6.5, "0_xa": 2.25}, {"0_y": 7.0, "0_xa": 9.5}).replace("glitch_0_y = 6.5", "glitch_0_y = 6,5"),
     "no number"),
    (nora_text({"0_y": 6.5}, {"0_y": 7.0}, {"9_xa": 3.3, "11_y": ""}), "1 probe figures for 2 inner holds"),
    (nora_text({"0_y": 6.5}, {"0_y": 7.0}, {"9_xa": 3.3, "11_y": "0.0V"}), "no number"),
])
def test_nora_run_with_missing_or_garbled_figure_fails(text, says, tmp_path):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(BenchError, match=says):
        post("share", tmp_path)


# RUN: a few vectors of the share bench of hvd_and8_nora on its schematic at tt
def test_nora_share_vectors_run_on_the_schematic(tmp_path):
    mirror = (ALL_HIGH, dict(ALL_HIGH, V4=0, V5=0, V6=0, V7=0))
    pairs = [(NORA, *SERIES_NODE_PAIR), (NORA, *mirror), (NORA, ALL_HIGH, ALL_LOW)]
    deck = benches.share_text(pairs, [(NORA, ALL_HIGH, benches.evaluating(NORA, ALL_HIGH))])
    body = deck.split("\n", 1)[1].replace("\n.end\n", "\n")
    files = {f"{NORA}.cdl": open_schematic(NORA, [], []), "share.sp": body}
    found = run_case(tmp_path, f"{NORA}_share.sp", files, ["held_outputs", "evaluations", "inner_holds"])
    assert (found["held_outputs"], found["evaluations"], found["inner_holds"]) == (7, 3, 3)
    post("share", tmp_path)
    figures = {name: value for name, value in found.items()
               if name.startswith(("glitch_", "droop_", "ratio_", "slowdown_", "probe_"))}
    assert len(figures) == 2 * 7 + 3 * 3 and all(math.isfinite(value) for value in figures.values())
    assert found["glitch_0_y"] < 10
    ratios = [value for name, value in figures.items() if re.fullmatch(r"ratio_\d+_y", name)]
    assert len(ratios) == 1 and 0 < ratios[0] < 1


# A measure that fails must leave its figure empty, never the figure of the instance before it
def test_failed_measure_prints_no_stale_figure(tmp_path):
    pairs = [(NORA, *SERIES_NODE_PAIR), (NORA, ALL_HIGH, ALL_LOW)]
    deck = benches.share_text(pairs, None)
    body = deck.split("\n", 1)[1].replace("\n.end\n", "\n")
    assert "v(x1.xa)" in body
    body = body.replace("v(x1.xa)", "v(x1.nosuch)")
    files = {f"{NORA}.cdl": open_schematic(NORA, [], []), "share.sp": body}
    found = run_case(tmp_path, f"{NORA}_share.sp", files, ["held_outputs", "glitch_0_xa"])
    assert math.isfinite(found["glitch_0_xa"])
    log = (tmp_path / "run.log").read_text()
    assert re.search(r"(?m)^droop_1_xa = $", log)
    with pytest.raises(benches.BenchError, match="4 out figures for 5 held outputs"):
        post("share", tmp_path)


# HAND CHECK: keeper slowdown of the rising node Y of hvd_and8_nora, from the currents into Y
# The delay runs from xb at VDD / 2 to Y at VDD / 2, so the n-stages, alike in both copies, stay out of it.
def test_rising_keeper_slowdown_agrees_with_the_currents(tmp_path):
    cell = open_schematic(NORA, [], [])
    bare = open_schematic(NORA, ["MKEEPY1", "MKEEPY2", "MKEEPY3"], []).replace(NORA, f"{NORA}_bare")
    found = run_case(tmp_path, f"{NORA}_keeper_currents.sp", {f"{NORA}.cdl": cell, f"{NORA}_bare.cdl": bare},
                     ["slowdown"])
    hand = 100 * (integral(tmp_path / "keeper.txt") / integral(tmp_path / "bare.txt") - 1)
    assert found["slowdown"] > 0 and hand > 0
    assert found["slowdown"] == pytest.approx(hand, rel=SLOWDOWN_BAND)


# PIECES OF ONE RUN
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_takes_the_worst_over_the_pieces_in_either_order(order):
    texts = [run_text("glitch", {"0_y": 3.0, "1_y": 2.0}) + effect_text({"2_y": 0.3}, {"2_y": 4.0}),
             run_text("glitch", {"5_xa": 7.5})]
    printed = benches.report("share", [texts[k] for k in order])
    assert "worst output: 5_xa\nout_max_pct = 7.5\nnode_droop_max_pct = 3.75\n" in printed
    assert "keeper_ratio_max = 0.3\n" in printed and "keeper_slowdown_max_pct = 4\n" in printed


@pytest.mark.parametrize("texts, says", [
    ([run_text("glitch", {"0_y": 3.0}), run_text("glitch", {"0_y": 1.0})], "0_y is printed by two runs"),
    ([run_text("glitch", {"0_y": 3.0}), run_text("glitch", {"1_y": 1.0})], "no ratio figure"),
    ([run_text("glitch", {"0_y": 3.0}) + "ratio_1_y = 0.2\n", run_text("glitch", {"2_y": 1.0})], "no evaluations"),
    ([], "no run"),
])
def test_report_of_missing_or_clashing_pieces_fails(texts, says):
    with pytest.raises(BenchError, match=says):
        benches.report("share", texts)


def test_run_without_signoffs_files_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        benches.run_bench("share", {"SIGNOFF_DIR": str(tmp_path)})
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(BenchError, match="no deck piece of share"):
        benches.run_bench("share", environment, folder=tmp_path)
    (tmp_path / "share_hvd_pch_0.sp").write_text("Title\n.end\n")
    with pytest.raises(BenchError, match="no header"):
        benches.run_bench("share", environment, folder=tmp_path)


HEADER = ".lib cornerMOShv.lib mos_tt\n.temp 25\n.param vdd=3.3\n"


def schematic_files(tmp_path, cell):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(open_schematic(cell, [], []))
    return tmp_path / "header.spice", tmp_path / "cells.spice"


# RUN: the share pieces of hvd_pch on its schematic at tt, two at a time, as signoff's command runs them
def test_pieces_run_side_by_side_and_report(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    header, netlist = schematic_files(tmp_path, "hvd_pch")
    decks = benches.share_pieces(["hvd_pch"])
    pairs = benches.share_vectors(["hvd_pch"])
    decks.append(("share_hvd_pch_copy", benches.share_text(pairs, None, 100, "Charge sharing of hvd_pch again")))
    runs = benches.run_pieces(decks, tmp_path / "run", header, netlist, 2)
    assert [run.name for run in runs] == ["share_hvd_pch_0", "share_hvd_pch_copy"]
    assert all(run.cpu > 0 and run.wall > 0 for run in runs)
    times = (tmp_path / "run" / "pieces.csv").read_text().splitlines()
    assert times[0] == "piece,cpu_s,wall_s" and times[-1].startswith("whole,") and len(times) == 4
    printed = benches.report("share", [run.log() for run in runs])
    out = float(re.search(r"out_max_pct = (\S+)", printed)[1])
    assert 0 <= out < 10 and "keeper_ratio_max = " in printed
    # the copy repeats the pairs under other numbers, and must give their figures
    first, again = (benches.outputs(run.log(), "share")[0] for run in runs)
    assert sorted(first.values()) == pytest.approx(sorted(again.values()), abs=1e-3)


def test_a_piece_that_fails_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    header, netlist = schematic_files(tmp_path, "hvd_pch")
    name, deck = benches.share_pieces(["hvd_pch"])[0]
    broken = deck.replace(" hvd_pch\n", " nocell\n", 1)
    with pytest.raises(BenchError, match="share_broken"):
        benches.run_pieces([(name, deck), ("share_broken", broken)], tmp_path / "run", header, netlist, 2)


@pytest.mark.parametrize("returncode, log, says", [
    (0, "Total analysis time (seconds) = 1.0\n", None),
    (1, "", "share_a: ngspice exited with 1"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "share_a: Timestep too small"),
    (0, "tran simulation(s) aborted\n", "share_a: simulation(s) aborted"),
    (0, "Error: measure  low0_y  min(TRIG) : no such vector as 'v(x0.x)'\n", "share_a: Error"),
])
def test_a_piece_fails_on_its_exit_code_or_its_log(tmp_path, returncode, log, says):
    (tmp_path / "run.log").write_text(log)
    assert benches.PieceRun("share_a", tmp_path, returncode, 1.0, 1.0).failure() == says
