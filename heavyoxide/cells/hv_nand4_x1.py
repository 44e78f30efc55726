from ..layout import Gate, RowCell
from ..template import template

STACK, PULL_UP = 1.40, 2.00


def build():
    t = template()
    cell = RowCell("hv_nand4_x1", 10)
    cell.frame()

    # DEVICES
    cell.strip("n", 1, ["VSS", Gate("A", STACK), None, Gate("B", STACK), None, Gate("C", STACK), None,
                        Gate("D", STACK), "Y"])
    cell.strip("p", 1, ["VDD", Gate("A", PULL_UP), "Y", Gate("B", PULL_UP), "VDD", Gate("C", PULL_UP), "Y",
                        Gate("D", PULL_UP), "VDD"])
    cell.poly({2: "high", 4: "low", 6: "high", 8: "low"})

    # OUTPUT
    for column in (3, 7):
        x, bottom, _ = cell.strap("p", "Y", column)
        cell.wire((x, bottom), (x, t.gap_mid), flush=True)
    x_n, _, n_top = cell.strap("n", "Y", 9)
    cell.wire((x_n, n_top), (x_n, t.gap_mid), flush=True)
    cell.wire((cell.column(3), t.gap_mid), (x_n, t.gap_mid))
    cell.landing("Y", 9, 3)

    # INPUTS
    for net, column in (("A", 2), ("C", 6)):
        x, y = cell.landing(net, column, 9)
        cell.wire((x, t.gap_high), (x, y))
    for net, column in (("B", 4), ("D", 8)):
        x, y = cell.landing(net, column, 3)
        cell.wire((x, y), (x, t.gap_low))
    return cell
