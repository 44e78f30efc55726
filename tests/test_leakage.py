from pathlib import Path

import pytest
from test_benches import run_case

from heavyoxide.liberty import LibertyError, parse

ROOT = Path(__file__).resolve().parents[1]

# HAND CHECK: leakage of hvd_cvalid with both inputs low, against the off currents of MN0, MN1 and MPOUT.
# The Liberty of 44fce1f, characterised with rshunt=1e12, gave 186.32 pW in this state, where the devices
# leak about 1.2 pW; a leakage that carries the shunt current must fall outside the factor.
FACTOR = 2
STATE = "!C0 & !C1"
SHUNTED_PW = 186.32


def liberty_leakage(text, cell, when):
    """Leakage power of one cell in one state, in the library's unit."""
    found = [group for group in parse(text).one("cell", cell).find("leakage_power")
             if group.attributes.get("when") == when]
    if len(found) != 1:
        raise LibertyError(f"{cell}: {len(found)} leakage states {when}")
    try:
        return float(found[0].attributes["value"])
    except (KeyError, ValueError):
        raise LibertyError(f"{cell}: leakage of {when} has no number") from None


def agrees(value, hand, factor=FACTOR):
    if not (value > 0 and hand > 0):
        return False
    return hand / factor <= value <= hand * factor


def hand_leakage(folder):
    found = run_case(folder, "hvd_cvalid_leakage.sp", {}, ["n_off", "p_off", "hand_pw"])
    assert found["n_off"] > 0 and found["p_off"] > 0
    return found["hand_pw"]


def test_liberty_leakage_agrees_with_the_off_currents(tmp_path):
    hand = hand_leakage(tmp_path)
    value = liberty_leakage((ROOT / "lib/heavyoxide_tt.lib").read_text(), "hvd_cvalid", STATE)
    assert agrees(value, hand), f"Liberty {value} pW, off currents {hand:.3f} pW"
    assert not agrees(SHUNTED_PW, hand)


@pytest.mark.parametrize("ratio, verdict", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False),
                                            (1.0, True)])
def test_factor_of_two_either_way(ratio, verdict):
    assert agrees(1.2 * ratio, 1.2) is verdict


@pytest.mark.parametrize("value, hand", [(0.0, 1.2), (-1.2, 1.2), (1.2, 0.0), (float("nan"), 1.2)])
def test_zero_negative_or_nan_never_agrees(value, hand):
    assert not agrees(value, hand)


LIBRARY = """library (x) {
  cell (hvd_cvalid) {
    leakage_power () {
      when : "!C0 & !C1";
      value : %s;
    }
  }
}
"""


def test_leakage_is_read_by_state():
    assert liberty_leakage(LIBRARY % "1.19", "hvd_cvalid", STATE) == 1.19


@pytest.mark.parametrize("text, cell, when, message", [
    (LIBRARY % "1.19", "hvd_cvalid", "C0 & !C1", "0 leakage states"),
    (LIBRARY % "1.19", "hvd_pch", STATE, "0 groups cell"),
    (LIBRARY % "none", "hvd_cvalid", STATE, "no number"),
    (LIBRARY.replace("value : %s;\n", ""), "hvd_cvalid", STATE, "no number"),
    ((LIBRARY % "1.19")[:60], "hvd_cvalid", STATE, "ends inside"),
    ("", "hvd_cvalid", STATE, "ends inside"),
])
def test_missing_or_garbled_leakage_fails(text, cell, when, message):
    with pytest.raises(LibertyError, match=message):
        liberty_leakage(text, cell, when)
