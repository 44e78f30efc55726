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
    text = cost.table({("hvd_pch", "tt"): {"arc": 2.0, "leakage": 0.5}}, {("share", "tt"): (12.0, 6, 10.0)}, seconds)
    assert "| hvd_pch | tt | 2.0 | 0.0 | 0.0 | 0.5 | 2.5 |" in text
    assert "| share | tt | 12.0 | 6 | 10 | 200 |" in text
    assert text.index("| spec | 900 |") < text.index("| arcs | 40 |")
