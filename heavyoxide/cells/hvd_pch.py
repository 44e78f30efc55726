from ..layout import Gate, RowCell
from ..template import template


def build():
    t = template()
    cell = RowCell("hvd_pch", 10)
    cell.frame()

    # DEVICES
    cell.strip("p", 1, ["Y", Gate("x", 2.40), "VDD", Gate("Y", 0.30, t.keeper_length), "x", Gate("EVAL", 1.00), "VDD"])
    cell.strip("n", 1, ["Y", Gate("x", 1.40), "VSS"])
    cell.strip("n", 5, ["VSS", Gate("EVAL", 1.40), None, Gate("A", 1.40), "x"])
    cell.poly({2: "mid", ("p", 4): "high", 6: "high", ("n", 8): "low"})

    # OUTPUT AND KEEPER GATE
    y_x, _, y_n_top = cell.strap("n", "Y", 1)
    _, y_p_bottom, _ = cell.strap("p", "Y", 1)
    cell.wire((y_x, y_n_top), (y_x, y_p_bottom))
    cell.wire((y_x, t.gap_high), (cell.column(4), t.gap_high))

    # DYNAMIC NODE
    x_p, x_p_bottom, _ = cell.strap("p", "x", 5)
    x_n, _, x_n_top = cell.strap("n", "x", 9)
    cell.wire((x_p, x_p_bottom), (x_p, t.gap_mid))
    cell.wire((cell.column(2), t.gap_mid), (x_n, t.gap_mid), (x_n, x_n_top))

    # PINS
    cell.landing("Y", 1, 4)
    eval_x, eval_y = cell.landing("EVAL", 6, 8)
    cell.wire((eval_x, t.gap_high), (eval_x, eval_y))
    a_x, a_y = cell.landing("A", 8, 4)
    cell.wire((a_x, a_y), (a_x, t.gap_low))
    return cell
