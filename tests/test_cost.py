import json

import pytest

from heavyoxide import cost
from heavyoxide.cost import CostError

CSV_HEAD = "cell,corner,kind,tasks,decks,transients,cpu_s\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# CHARACTERISER
def test_characteriser_rows_add_up(tmp_path):
    path = write(tmp_path / "cost.csv", CSV_HEAD + "hvd_pch,tt,arc,2,3,15,2.00\nhvd_pch,tt,arc,1,1,5,0.50\n"
                 "hvd_pch,ss,leakage,1,1,3,0.25\n")
    assert cost.characteriser(path) == {("hvd_pch", "tt"): {"arc": 2.5}, ("hvd_pch", "ss"): {"leakage": 0.25}}


@pytest.mark.parametrize("text, message", [
    (None, "missing"), (CSV_HEAD, "no row"), (CSV_HEAD + "hvd_pch,tt,arc,2,3,15,fast\n", "garbled"),
    (CSV_HEAD + "hvd_pch,tt,nokind,2,3,15,1.0\n", "garbled"), (CSV_HEAD + "hvd_pch,tt,arc\n", "garbled"),
    (CSV_HEAD + "hvd_pch,tt,arc,2,3,15,-1.0\n", "garbled")])
def test_characteriser_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "cost.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(CostError, match=message):
        cost.characteriser(path)


# BENCH DECKS
DECK = "* run at tt\n.include cells.spice\nX0 a b vdd 0 hvd_pch\nX1 a b vdd 0 hvd_pch\nX2 a b c vdd 0 hvd_and4_domino\n" \
       ".control\ntran 50p 12n\n.endc\n"
LOG = "glitch_0_y = 0.1\nTotal analysis time (seconds) = 6.5\n"


def bench_run(tmp_path, deck=DECK, log=LOG):
    folder = tmp_path / "spec" / "share" / "tt"
    write(folder / "run.sp", deck)
    if log is not None:
        write(folder / "run.log", log)
    extracted = tmp_path / "extracted"
    write(extracted / "hvd_pch.spice", ".subckt hvd_pch A EVAL Y VDD VSS\nX0 a\nX1 b\nC0 a 0 1f\n.ends\n")
    write(extracted / "hvd_and4_domino.spice", ".subckt hvd_and4_domino\nX0 a\nX1 b\nX2 c\n.ends\n")
    return folder, extracted


def test_deck_run_counts_devices_and_time(tmp_path):
    folder, extracted = bench_run(tmp_path)
    assert cost.deck_run(folder, extracted) == (6.5, 2 * 2 + 3, 12.0)


def test_deck_run_in_seconds_and_microseconds(tmp_path):
    folder, extracted = bench_run(tmp_path, DECK.replace("tran 50p 12n", "tran 1u 0.001001"))
    assert cost.deck_run(folder, extracted)[2] == pytest.approx(1.001e6)
    folder, extracted = bench_run(tmp_path, DECK.replace("tran 50p 12n", "tran 1n 3u"))
    assert cost.deck_run(folder, extracted)[2] == pytest.approx(3000)


@pytest.mark.parametrize("deck, log, message", [
    (DECK, None, "missing"), (DECK, "glitch_0_y = 0.1\n", "0 lines of CPU time"),
    (DECK, LOG + LOG, "2 lines of CPU time"), (DECK, "Total analysis time (seconds) = fast\n", "0 lines"),
    (DECK.replace("tran 50p 12n\n", ""), LOG, "0 transients"),
    (DECK.replace("hvd_and4_domino", "nocell"), LOG, "nocell.spice is missing")])
def test_deck_run_missing_or_garbled_fails(tmp_path, deck, log, message):
    folder, extracted = bench_run(tmp_path, deck, log)
    with pytest.raises(CostError, match=message):
        cost.deck_run(folder, extracted)


def test_no_bench_run_fails(tmp_path):
    with pytest.raises(CostError, match="no bench run"):
        cost.benches(tmp_path / "spec", tmp_path)


# BENCH PIECES: each piece in its own folder, and the command's pieces.csv beside them
TIMES = "piece,cpu_s,wall_s\nshare_a,9.5,10.0\nshare_b,4.0,4.5\nwhole,13.5,10.5\n"


def pieces_run(tmp_path, times=TIMES, run="ss"):
    for name in ("share_a", "share_b"):
        write(tmp_path / "spec" / "share" / run / name / "run.sp", DECK)
        write(tmp_path / "spec" / "share" / run / name / "run.log", LOG)
    if times is not None:
        write(tmp_path / "spec" / "share" / run / "pieces.csv", times)
    _, extracted = bench_run(tmp_path / "cells")
    return tmp_path / "spec", extracted


def test_pieces_carry_their_process_time_and_the_whole_run(tmp_path):
    spec, extracted = pieces_run(tmp_path)
    runs = cost.benches(spec, extracted)
    assert runs["share", "ss", "share_a"] == (6.5, 9.5, 10.0, 7, 12.0)
    assert runs["share", "ss", "whole"] == (None, 13.5, 10.5, None, None)
    assert cost.largest_piece(runs) == (9.5, ("share", "ss", "share_a"))


@pytest.mark.parametrize("times, message", [
    (None, "missing"), ("piece,cpu_s,wall_s\nshare_a,9.5,10.0\nshare_b,4.0,4.5\n", "no whole row"),
    (TIMES.replace("share_b,4.0", "share_b,fast"), "garbled"),
    (TIMES.replace("share_b,", "share_c,"), "does not list")])
def test_pieces_without_their_times_fail(tmp_path, times, message):
    spec, extracted = pieces_run(tmp_path, times)
    with pytest.raises(CostError, match=message):
        cost.benches(spec, extracted)


@pytest.mark.parametrize("order", [("share_a", "share_b"), ("share_b", "share_a")])
def test_largest_piece_is_picked_in_either_order(order):
    values = {"share_a": (1.0, 120.0, 60.0, 7, 12.0), "share_b": (1.0, 301.0, 200.0, 7, 12.0)}
    runs = {("share", "ss", name): values[name] for name in order}
    runs["share", "tt", "share_c"] = (1.0, 900.0, 800.0, 7, 12.0)
    assert cost.largest_piece(runs) == (301.0, ("share", "ss", "share_b"))
    with pytest.raises(CostError, match="no bench piece run at ff"):
        cost.largest_piece(runs, "ff")


# SIGNOFF CHECKS
def test_checks_read_seconds(tmp_path):
    path = write(tmp_path / "report.json", json.dumps({"checks": {"spec": {"seconds": 12.0}, "drc": {"seconds": 3}}}))
    assert cost.checks(path) == {"spec": 12.0, "drc": 3.0}


@pytest.mark.parametrize("text, message", [
    (None, "missing"), ("{not json", "no seconds"), (json.dumps({"checks": {"spec": {"status": "pass"}}}), "no seconds"),
    (json.dumps({"verdict": "PASS"}), "no seconds"), (json.dumps({"checks": {}}), "no check")])
def test_checks_missing_or_garbled_fail(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        write(path, text)
    with pytest.raises(CostError, match=message):
        cost.checks(path)


# TABLE
@pytest.mark.parametrize("seconds", [{"spec": 900.0, "arcs": 40.0}, {"arcs": 40.0, "spec": 900.0}])
def test_table_lists_the_longest_check_first_and_the_cost_per_device_and_ns(seconds):
    runs = {("share", "ss", "share_a"): (12.0, 13.0, 14.0, 6, 10.0),
            ("share", "ss", "whole"): (None, 13.0, 14.5, None, None)}
    text = cost.table({("hvd_pch", "tt"): {"arc": 2.0, "leakage": 0.5}}, runs, seconds)
    assert "| hvd_pch | tt | 2.0 | 0.0 | 0.0 | 0.5 | 2.5 |" in text
    assert "| share | ss | share_a | 12.0 | 13.0 | 14.0 | 6 | 10 | 217 |" in text
    assert "| share | ss | whole | | 13.0 | 14.5 | | | |" in text
    assert "costliest piece at ss: share ss share_a, 13.0 process CPU s" in text
    assert text.index("| spec | 900 |") < text.index("| arcs | 40 |")
