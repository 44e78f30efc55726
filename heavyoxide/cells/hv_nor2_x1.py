from ..layout import Gate, RowCell
from ..template import template

PULL_DOWN, STACK = 1.00, 2.40


def build():
    t = template()
    cell = RowCell("hv_nor2_x1", 6)
    cell.frame()

    # DEVICES
    cell.strip("n", 1, ["VSS", Gate("A", PULL_DOWN), "Y", Gate("B", PULL_DOWN), "VSS"])
    cell.strip("p", 1, ["VDD", Gate("A", STACK), None, Gate("B", STACK), "Y"])
    cell.poly({2: "high", 4: "low"})

    # OUTPUT
    x_n, _, n_top = cell.strap("n", "Y", 3)
    x_p, p_bottom, _ = cell.strap("p", "Y", 5)
    cell.wire((x_n, n_top), (x_n, t.gap_mid), flush=True)
    cell.wire((x_p, p_bottom), (x_p, t.gap_mid), flush=True)
    cell.wire((x_n, t.gap_mid), (x_p, t.gap_mid))
    cell.landing("Y", 5, 10)

    # INPUTS
    x, y = cell.landing("A", 2, 9)
    cell.wire((x, t.gap_high), (x, y))
    x, y = cell.landing("B", 4, 3)
    cell.wire((x, y), (x, t.gap_low))
    return cell
