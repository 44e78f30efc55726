from ..layout import Gate, RowCell
from ..template import template

OUT_N, OUT_P = 1.00, 2.00


def build():
    t = template()
    cell = RowCell("hv_inv_x1", 4)
    cell.frame()

    # DEVICES
    cell.strip("n", 1, ["Y", Gate("A", OUT_N), "VSS"])
    cell.strip("p", 1, ["Y", Gate("A", OUT_P), "VDD"])
    cell.poly({2: "mid"})

    # OUTPUT
    x, _, n_top = cell.strap("n", "Y", 1)
    _, p_bottom, _ = cell.strap("p", "Y", 1)
    cell.wire((x, n_top), (x, p_bottom))
    cell.landing("Y", 1, 6)

    # INPUT
    x, y = cell.landing("A", 2, 4)
    cell.wire((x, y), (x, t.gap_mid))
    return cell
