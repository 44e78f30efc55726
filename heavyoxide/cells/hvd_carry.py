from ..layout import Gate, RowCell
from ..template import template

STACK = 1.40
OUT_N, OUT_P = 0.60, 2.40
PRECHARGE, KEEPER = 1.00, 0.30


def build():
    t = template()
    cell = RowCell("hvd_carry", 32)
    cell.frame()
    high = t.channel_high

    # DEVICES
    cell.strip("n", 1, ["C0O", Gate("x0", OUT_N), "VSS"])
    cell.strip("n", 5, ["VSS", Gate("EVAL", STACK), None, Gate("B_N", STACK), "ra", Gate("A_N", STACK), "x0",
                        Gate("C0I", STACK), "t", Gate("A", STACK), "ra"], most=2)
    cell.strip("n", 17, ["rb", Gate("A_N", STACK), "t", Gate("C1I", STACK), "x1", Gate("A", STACK), "rb",
                         Gate("B", STACK), None, Gate("EVAL", STACK), "VSS"], most=2)
    cell.strip("n", 29, ["VSS", Gate("x1", OUT_N), "C1O"])
    cell.strip("p", 1, ["C0O", Gate("x0", OUT_P), "VDD", Gate("C0O", KEEPER, t.keeper_length), "x0",
                        Gate("EVAL", PRECHARGE), "VDD"])
    cell.strip("p", 25, ["VDD", Gate("EVAL", PRECHARGE), "x1", Gate("C1O", KEEPER, t.keeper_length), "VDD",
                         Gate("x1", OUT_P), "C1O"])
    cell.poly({2: "mid", ("p", 4): "high", 6: "low", ("n", 8): "low", ("n", 10): "high", ("n", 12): "low",
               ("n", 14): t.pmos_channel, ("n", 18): "high", ("n", 20): "low", ("n", 22): t.pmos_channel,
               ("n", 24): "low", 26: "low", ("p", 28): "high", 30: "mid"})

    # OUTPUTS AND KEEPER GATES
    for out, column, keeper in (("C0O", 1, 4), ("C1O", 31, 28)):
        x, _, n_top = cell.strap("n", out, column)
        _, p_bottom, _ = cell.strap("p", out, column)
        cell.wire((x, n_top), (x, p_bottom))
        cell.wire((x, t.gap_high), (cell.column(keeper), t.gap_high))

    # DYNAMIC NODES
    for node, gate, p_column, n_column in (("x0", 2, 5, 11), ("x1", 30, 27, 21)):
        x_p, p_bottom, _ = cell.strap("p", node, p_column)
        x_n, _, n_top = cell.strap("n", node, n_column)
        cell.wire((x_p, p_bottom), (x_p, t.gap_mid))
        cell.wire((x_n, n_top), (x_n, t.gap_mid))
        cell.wire((cell.column(gate), t.gap_mid), (x_n, t.gap_mid))

    # STACK NODES
    # ra and rb run under the stack on the upper channel, t over it on the middle track.
    for net, columns, track in (("ra", (9, 15), high), ("rb", (17, 23), high), ("t", (13, 19), t.gap_mid)):
        cell.join("n", net, columns, track)

    # INPUTS
    cell.low_channel("EVAL", (6, 26), 6)
    cell.wire((cell.column(10), t.gap_high), (cell.column(18), t.gap_high))
    cell.landing("A_N", 16, 7)
    cell.wire((cell.column(14), t.pmos_channel), (cell.column(22), t.pmos_channel))
    cell.landing("A", 18, 8)
    for net, column, track in (("B_N", 8, 4), ("B", 24, 3)):
        x, y = cell.landing(net, column, track)
        cell.wire((x, y), (x, t.gap_low))

    # CARRY PINS
    for net, column, track in (("C0I", 12, "C0S"), ("C1I", 20, "C1S")):
        x, y = cell.column(column), 4 * t.metal1_pitch
        cell.wire((x, t.gap_low), (x, y))
        cell.pin2(net, column, y, t.track_y(track))
    # The output drains reach the carry out tracks, so the pins sit on them.
    cell.pin2("C0O", 1, t.track_y("C0V"))
    cell.pin2("C1O", 31, t.track_y("C1V"))
    return cell
