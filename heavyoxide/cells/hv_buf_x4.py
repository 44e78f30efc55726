from ..layout import Gate, RowCell
from ..template import template

IN_N, IN_P = 1.00, 2.00
OUT_N, OUT_P = 1.00, 2.00    # each of four fingers


def build():
    t = template()
    cell = RowCell("hv_buf_x4", 12)
    cell.frame()

    # DEVICES: input inverter onto x, four fingers onto Y
    for row, supply, width, out in (("n", "VSS", IN_N, OUT_N), ("p", "VDD", IN_P, OUT_P)):
        cell.strip(row, 1, ["x", Gate("A", width), supply, Gate("x", out), "Y", Gate("x", out), supply,
                            Gate("x", out), "Y", Gate("x", out), supply])
    cell.poly({2: "high", 4: "mid"})

    # The four output gates are joined by a poly bar through the gap, under the Y straps that cross it.
    pad = t.contact / 2 + t.poly_over_contact
    left, right = cell.column(4) - t.gate_length / 2, cell.column(10) + t.gate_length / 2
    cell.shape("GatPoly", left, t.gap_mid - pad, right, t.gap_mid + pad)

    # STAGE ONE
    x, _, n_top = cell.strap("n", "x", 1)
    _, p_bottom, _ = cell.strap("p", "x", 1)
    cell.wire((x, n_top), (x, p_bottom))
    cell.wire((x, t.gap_mid), (cell.column(4), t.gap_mid))

    # OUTPUT
    for column in (5, 9):
        x, _, n_top = cell.strap("n", "Y", column)
        _, p_bottom, _ = cell.strap("p", "Y", column)
        cell.wire((x, n_top), (x, p_bottom))
    cell.wire((cell.column(5), t.gap_high), (cell.column(9), t.gap_high))
    cell.landing("Y", 5, 3)

    # INPUT
    x, y = cell.landing("A", 2, 9)
    cell.wire((x, t.gap_high), (x, y))
    return cell
