from ..layout import Gate, RowCell
from ..template import template

STACK = 1.40
OUT_N, OUT_P = 1.00, 2.00
PRECHARGE, KEEPER = 1.00, 0.30


def build():
    t = template()
    cell = RowCell("hvd_sum", 30)
    cell.frame()
    high = t.channel_high
    upper = round(t.track_y("C1S") + t.metal1_pitch, 3)  # first Metal1 track above the carry-in pads

    # DEVICES
    cell.strip("n", 1, ["S", Gate("x", OUT_N), "VSS"])
    cell.strip("n", 5, ["VSS", Gate("EVAL", STACK), None, Gate("B_N", STACK), "ra", Gate("A_N", STACK), "q"], most=2)
    cell.strip("n", 13, ["ra", Gate("A", STACK), "p", Gate("C0I", STACK), "x", Gate("C1I", STACK), "q",
                         Gate("A", STACK), "rb"], most=2)
    cell.strip("n", 23, ["p", Gate("A_N", STACK), "rb", Gate("B", STACK), None, Gate("EVAL", STACK), "VSS"], most=2)
    cell.strip("p", 1, ["S", Gate("x", OUT_P), "VDD", Gate("S", KEEPER, t.keeper_length), "x",
                        Gate("EVAL", PRECHARGE), "VDD"])
    cell.poly({2: "mid", ("p", 4): "high", 6: "low", ("n", 8): "low", ("n", 10): upper, ("n", 14): "high",
               ("n", 16): t.track_y("C0S"), ("n", 18): t.track_y("C1S"), ("n", 20): "high", ("n", 24): upper,
               ("n", 26): "low", ("n", 28): "low"})

    # OUTPUT AND KEEPER GATE
    x, _, n_top = cell.strap("n", "S", 1)
    _, p_bottom, _ = cell.strap("p", "S", 1)
    cell.wire((x, n_top), (x, p_bottom))
    cell.wire((x, t.gap_high), (cell.column(4), t.gap_high))
    cell.landing("S", 1, 5)

    # DYNAMIC NODE
    # x sits between the two carry branches, whose joins run above and below it, so it leaves on Metal2.
    x_p, p_bottom, _ = cell.strap("p", "x", 5)
    cell.wire((x_p, p_bottom), (x_p, t.gap_mid))
    cell.wire((cell.column(2), t.gap_mid), (cell.column(8), t.gap_mid), (cell.column(8), t.pmos_channel),
              (cell.column(17), t.pmos_channel), flush=True)
    _, bottom, top = cell.strap("n", "x", 17)
    cell.jumper(17, round((bottom + top) / 2, 3), t.pmos_channel)

    # STACK NODES
    for net, columns, track in (("ra", (9, 13), high), ("p", (15, 23), high), ("q", (11, 19), t.gap_mid),
                                ("rb", (21, 25), t.gap_mid)):
        cell.join("n", net, columns, track)

    # INPUTS
    cell.low_channel("EVAL", (6, 28), 6)
    cell.wire((cell.column(14), t.gap_high), (cell.column(20), t.gap_high))
    x, y = cell.landing("A", 20, 8)
    cell.wire((x, t.gap_high), (x, y))
    cell.wire((cell.column(10), upper), (cell.column(24), upper))
    x, y = cell.landing("A_N", 24, 7)
    cell.wire((x, upper), (x, y))
    for net, column, track in (("B_N", 8, 4), ("B", 26, 3)):
        x, y = cell.landing(net, column, track)
        cell.wire((x, y), (x, t.gap_low))
    # The carry-in pads grow away from each other to the least Metal1 area.
    for net, column, track, reach in (("C0I", 16, 9, 1), ("C1I", 18, 10, -1)):
        x, y = cell.landing(net, column, track)
        cell.wire((x, y), (x, round(y + reach * t.metal1_pitch / 2, 3)))
    return cell
