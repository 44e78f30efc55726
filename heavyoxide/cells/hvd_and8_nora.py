from ..layout import Gate, RowCell
from ..template import template

STACK, PRECHARGE, KEEPER = 1.40, 1.00, 0.30
INVERTER_N, INVERTER_P = 0.60, 1.00
SERIES = 2.40
DISCHARGE_Y, DISCHARGE_M = 1.00, 0.60
NIBBLE_B = ["V7", "V6", "V5", "V4"]    # from the foot up; V4 meets xb
NIBBLE_A = ["V0", "V1", "V2", "V3"]    # from xa down to the foot


def build():
    t = template()
    cell = RowCell("hvd_and8_nora", 60)
    cell.frame()
    low, mid, high = t.gap_low, t.gap_mid, t.gap_high
    evaluate = t.track_y("EVAL")           # EVAL runs on Metal2 under its Metal3 track
    top = round(12 * t.metal1_pitch, 3)    # Metal2 of xa and xb over the pmos
    lift = round(mid - 0.01, 3)            # a Via1 on the mid track that clears the high track
    drop = round(high + 0.01, 3)           # and one on the high track that clears the mid track
    keeper = t.keeper_length

    # NIBBLE B: stack from the foot at column 2 up to xb, then its inverter, keeper and precharge
    stack = ["VSS", Gate("EVAL", STACK)]
    for net in NIBBLE_B:
        stack += [None, Gate(net, STACK)]
    cell.strip("n", 1, stack + ["xb"])
    cell.strip("n", 13, ["kb", Gate("xb", INVERTER_N), "VSS"])
    cell.strip("p", 13, ["kb", Gate("xb", INVERTER_P), "VDD", Gate("kb", KEEPER, keeper), "xb",
                         Gate("EVAL", PRECHARGE), "VDD"])

    # EVAL INVERTER
    cell.strip("n", 21, ["eb", Gate("EVAL", INVERTER_N), "VSS"])
    cell.strip("p", 21, ["eb", Gate("EVAL", INVERTER_P), "VDD"])

    # P-STAGE: series pmos, predischarge of Y and m, keeper stack and inverter of Y
    cell.strip("p", 25, ["Y", Gate("xb", SERIES), "m", Gate("xa", SERIES), "VDD"])
    cell.strip("n", 27, ["m", Gate("eb", DISCHARGE_M), "VSS", Gate("eb", DISCHARGE_Y), "Y",
                         Gate("yn", KEEPER, keeper), None, Gate("yn", KEEPER, keeper), None,
                         Gate("yn", KEEPER, keeper), "VSS", Gate("Y", INVERTER_N), "yn"])
    cell.strip("p", 37, ["VDD", Gate("Y", INVERTER_P), "yn"])

    # NIBBLE A: precharge, keeper and inverter, then the stack from xa down to the foot at column 58
    cell.strip("p", 41, ["VDD", Gate("EVAL", PRECHARGE), "xa", Gate("ka", KEEPER, keeper), "VDD",
                         Gate("xa", INVERTER_P), "ka"])
    cell.strip("n", 45, ["VSS", Gate("xa", INVERTER_N), "ka"])
    stack = ["xa"]
    for net in NIBBLE_A:
        stack += [Gate(net, STACK), None]
    cell.strip("n", 49, stack + [Gate("EVAL", STACK), "VSS"])

    stacks = {2 + 2 * k: "low" for k in range(5)} | {50 + 2 * k: "low" for k in range(5)}   # feet and inputs
    cell.poly({**{("n", column): track for column, track in stacks.items()},
               14: "high", ("p", 16): "mid", ("p", 18): "low", 22: evaluate, ("p", 26): "high",
               ("p", 28): "high", ("n", 28): "low", ("n", 30): "low", ("n", 32): "low", ("n", 34): "low",
               ("n", 36): "low", 38: "mid", ("p", 42): "low", ("p", 44): "mid", 46: "high"})

    # DYNAMIC NODES xb AND xa on the high track, out to the series pmos over Metal2
    for node, stack_top, precharge, gate in (("xb", 11, 17, 26), ("xa", 49, 43, 28)):
        x_n, _, n_top = cell.strap("n", node, stack_top)
        x_p, p_bottom, p_top = cell.strap("p", node, precharge)
        cell.wire((x_n, n_top), (x_n, high))
        cell.wire((x_p, p_bottom), (x_p, high))
        cell.wire((x_n, high), (x_p, high))
        cell.wire((x_p, p_top), (x_p, top))
        cell.via1(x_p, top)
        x_gate = cell.column(gate)
        cell.via1(x_gate, drop)
        half, end = cell.rules["Mn.a"] / 2, t.via1 / 2 + cell.rules["V1.c1"]
        cell.shape("Metal2", min(x_p, x_gate) - end, top - half, max(x_p, x_gate) + end, top + half)
        cell.shape("Metal2", x_gate - half, drop - end, x_gate + half, top + end)
        cell.wire((x_gate, high), (x_gate, round(high + 2 * t.metal1_width, 3)))

    # KEEPER GATES kb AND ka on the mid track; the pmos drain crosses the high track on Metal2
    for net, column, gate in (("kb", 13, 16), ("ka", 47, 44)):
        x, _, n_top = cell.strap("n", net, column)
        _, p_bottom, p_top = cell.strap("p", net, column)
        cell.wire((x, n_top), (x, mid))
        cell.jumper(column, lift, round((p_bottom + p_top) / 2, 3))
        cell.wire((x, mid), (cell.column(gate), mid))

    # PREDISCHARGE LINE eb on the low track
    x, _, n_top = cell.strap("n", "eb", 21)
    _, p_bottom, _ = cell.strap("p", "eb", 21)
    cell.wire((x, n_top), (x, p_bottom))
    cell.wire((x, low), (cell.column(30), low))

    # SERIES NODE m, straight down to its predischarge
    # Its lower Via1 sits low on the strap, clear of the eb line above.
    _, n_bottom, n_top = cell.strap("n", "m", 27)
    _, p_bottom, p_top = cell.strap("p", "m", 27)
    cell.jumper(27, round(n_top - 0.2, 3), round((p_bottom + p_top) / 2, 3))
    cell.wire((cell.column(27), n_bottom), (cell.column(27), round(n_bottom - t.metal1_width, 3)))

    # OUTPUT Y on the mid track to the inverter gate
    x_p, p_bottom, _ = cell.strap("p", "Y", 25)
    x_n, _, n_top = cell.strap("n", "Y", 31)
    cell.wire((x_p, p_bottom), (x_p, mid))
    cell.wire((x_n, n_top), (x_n, mid))
    cell.wire((x_p, mid), (cell.column(38), mid))
    cell.landing("Y", 31, 4)

    # KEEPER LINE yn on the low track
    x, _, n_top = cell.strap("n", "yn", 39)
    _, p_bottom, _ = cell.strap("p", "yn", 39)
    cell.wire((x, n_top), (x, p_bottom))
    cell.wire((cell.column(32), low), (x, low))

    # EVAL: the feet and precharge gates come down from the low track, the inverter's pad sits on the line
    for column in (2, 18, 42, 58):
        cell.wire((cell.column(column), low), (cell.column(column), evaluate))
    cell.bar("EVAL", [2, 18, 22, 42, 58], evaluate, pin=True)
    cell.wire((cell.column(22), evaluate), (cell.column(22), round(evaluate + 2 * t.metal1_width, 3)))

    # INPUTS
    for column, net in zip((4, 6, 8, 10), NIBBLE_B):
        x, y = cell.landing(net, column, 4)
        cell.wire((x, y), (x, low))
    for column, net in zip((50, 52, 54, 56), NIBBLE_A):
        x, y = cell.landing(net, column, 4)
        cell.wire((x, y), (x, low))
    return cell
