from ..layout import Gate, RowCell
from ..template import template

PULL_DOWN, STACK_N = 1.00, 1.40
STACK_P = 2.40
OUT_N, OUT_P = 1.00, 2.00
LANES = {"P": 3.96, "X": 4.44, "k": 4.92}  # Metal1 over the capped pmos straps, a site apart


def flat_via(cell, x, y):
    """A Via1 whose Metal1 pad lies along the row, so that it clears a wire on the next gap track."""
    t, r = cell.t, cell.rules
    along, across = t.via1 / 2 + r["V1.c1"], t.via1 / 2 + r["V1.c"]
    cell.shape("Metal1", x - along, y - across, x + along, y + across)
    cell.shape("Via1", x - t.via1 / 2, y - t.via1 / 2, x + t.via1 / 2, y + t.via1 / 2)


def riser(cell, column, bottom, top, flat=()):
    """A Metal2 jumper on a column, with flat Metal1 pads at the heights listed in flat."""
    t, x = cell.t, cell.column(column)
    half, end = cell.rules["Mn.a"] / 2, t.via1 / 2 + cell.rules["V1.c1"]
    for y in (bottom, top):
        if y in flat:
            flat_via(cell, x, y)
        else:
            cell.via1(x, y)
    cell.shape("Metal2", x - half, bottom - end, x + half, top + end)


def lane(cell, y, first, last, supplies, tight=()):
    """Metal1 along the row from column first to last, over Metal2 where it crosses a VDD strap.

    At a column in tight the Metal2 stops at the via and encloses it across the row instead.
    """
    half, end = cell.rules["Mn.a"] / 2, cell.t.via1 / 2 + cell.rules["V1.c1"]
    stops = [first]
    for column in sorted(supplies):
        if first < column < last:
            stops += [column - 1, column + 1]
            left, right = column - 1, column + 1
            for side in (left, right):
                flat_via(cell, cell.column(side), y)
                if side in tight:
                    cell.shape("Metal2", cell.column(side) - half, y - end, cell.column(side) + half, y + end)
            cell.shape("Metal2", cell.column(left) - (half if left in tight else end), y - half,
                       cell.column(right) + (half if right in tight else end), y + half)
    stops.append(last)
    for left, right in zip(stops[::2], stops[1::2]):
        cell.wire((cell.column(left), y), (cell.column(right), y), flush=True)


def build():
    t = template()
    cell = RowCell("hvs_addcell", 50)
    cell.frame()
    low, mid, high = t.gap_low, t.gap_mid, t.gap_high
    x = cell.column

    # DEVICES: CO = NOR(k, u) and u = NOR(X, CI)
    cell.strip("n", 1, ["VSS", Gate("k", PULL_DOWN), "CO", Gate("u", PULL_DOWN), "VSS", Gate("X", PULL_DOWN), "u",
                        Gate("CI", PULL_DOWN), "VSS"])
    cell.strip("p", 1, ["CO", Gate("k", STACK_P), None, Gate("u", STACK_P), "VDD", Gate("X", STACK_P), None,
                        Gate("CI", STACK_P), "u"], most=2)

    # DEVICES: SN = AOI21(X&CI | u), S = INV(SN)
    cell.strip("n", 11, ["VSS", Gate("CI", STACK_N), "m", Gate("X", STACK_N), "SN", Gate("u", PULL_DOWN), "VSS",
                         Gate("SN", OUT_N), "S"])
    cell.strip("p", 11, ["y", Gate("CI", STACK_P), "SN", Gate("X", STACK_P), "y", Gate("u", STACK_P), "VDD",
                         Gate("SN", OUT_P), "S"], most=2)

    # DEVICES: VN = AOI22(X&START | P&VI), VO = INV(VN)
    cell.strip("n", 21, ["VSS", Gate("VI", STACK_N), "f", Gate("P", STACK_N), "VN", Gate("X", STACK_N), "g",
                         Gate("START", STACK_N), "VSS", Gate("VN", OUT_N), "VO"])
    cell.strip("p", 21, ["h", Gate("VI", STACK_P), "VDD", Gate("P", STACK_P), "h", Gate("X", STACK_P), "VN",
                         Gate("START", STACK_P), "h"], most=2)
    cell.strip("p", 31, ["VO", Gate("VN", OUT_P), "VDD", Gate("P", OUT_P), "X"], most=2)

    # DEVICES: X = INV(P), P = AOI21(A&B | k), k = NOR(A, B)
    cell.strip("n", 33, ["VSS", Gate("P", OUT_N), "X"])
    cell.strip("n", 37, ["VSS", Gate("k", PULL_DOWN), "P", Gate("A", STACK_N), "e", Gate("B", STACK_N), "VSS",
                         Gate("B", PULL_DOWN), "k", Gate("A", PULL_DOWN), "VSS"])
    cell.strip("p", 37, ["P", Gate("k", STACK_P), "w", Gate("A", STACK_P), "VDD", Gate("B", STACK_P), "w"], most=2)
    cell.strip("p", 45, ["k", Gate("A", STACK_P), None, Gate("B", STACK_P), "VDD"], most=2)

    cell.poly({2: "high", 4: "mid", 6: "high", 8: "low", 12: "low", 14: "mid", 16: "mid", 18: "low",
               22: "low", 24: "high", 26: "low", 28: "low", ("n", 30): "mid", ("p", 32): "mid",
               34: "high", 38: "high", 40: "mid", 42: "low", ("n", 44): "low", 46: "mid", ("p", 48): "low"})

    def top(row, net, column):
        return cell.strap(row, net, column)[2]

    def bottom(row, net, column):
        return cell.strap(row, net, column)[1]

    def middle(row, net, column):
        _, low_end, high_end = cell.strap(row, net, column)
        return round((low_end + high_end) / 2, 3)

    # CARRY OUT
    cell.wire((x(3), top("n", "CO", 3)), (x(3), low), (x(1), low), (x(1), bottom("p", "CO", 1)), flush=True)
    cell.pin2("CO", 1, middle("p", "CO", 1), t.track_y("C0V"))

    # NOR OUTPUT u, over the pmos from column 9 to 16 where no lane runs at that height
    cell.wire((x(7), top("n", "u", 7)), (x(7), mid), flush=True)
    cell.wire((x(9), bottom("p", "u", 9)), (x(9), mid), flush=True)
    cell.wire((x(4), mid), (x(9), mid), flush=True)
    cell.wire((x(9), top("p", "u", 9)), (x(9), LANES["P"]), (x(16), LANES["P"]), (x(16), mid), flush=True)

    # CARRY IN
    cell.wire((x(8), low), (x(12), low), flush=True)
    y_via = round(4 * t.metal1_pitch, 3)  # in the nmos band, clear of the gap tracks
    # The via pad is carried up to the track at its own width, which leaves no notch under the wire.
    across = t.via1 / 2 + cell.rules["V1.c"]
    cell.shape("Metal1", x(12) - across, y_via, x(12) + across, low)
    cell.pin2("CI", 12, y_via, t.track_y("C0S"))

    # SUM
    cell.wire((x(11), bottom("p", "y", 11)), (x(11), high), (x(15), high), (x(15), bottom("p", "y", 15)), flush=True)
    cell.wire((x(15), top("n", "SN", 15)), (x(15), low), flush=True)
    riser(cell, 13, mid, middle("p", "SN", 13), flat=(mid,))
    cell.wire((x(13), mid), (x(13), low), (x(18), low), flush=True)
    cell.wire((x(19), top("n", "S", 19)), (x(19), bottom("p", "S", 19)))
    cell.landing("S", 19, 5)

    # VALID
    cell.bar("h", [21, 25], middle("p", "h", 21))
    cell.wire((x(25), bottom("p", "h", 25)), (x(25), high), (x(29), high), (x(29), bottom("p", "h", 29)), flush=True)
    cell.wire((x(25), top("n", "VN", 25)), (x(25), mid), flush=True)
    riser(cell, 27, mid, middle("p", "VN", 27), flat=(mid,))
    cell.wire((x(25), mid), (x(32), mid), flush=True)
    cell.wire((x(22), low), (x(20), low), flush=True)
    cell.pin2("VI", 20, low, t.track_y("C1S"))
    x_start, y_start = cell.landing("START", 28, 2)
    cell.wire((x_start, y_start), (x_start, low))
    cell.via1(x(31), middle("p", "VO", 31))
    cell.pin2("VO", 31, middle("n", "VO", 31), middle("p", "VO", 31), t.track_y("C1V"))

    # HALF ADDER
    cell.wire((x(35), top("n", "X", 35)), (x(35), bottom("p", "X", 35)))
    riser(cell, 35, middle("p", "X", 35), LANES["X"])
    cell.wire((x(37), bottom("p", "P", 37)), (x(37), low), (x(39), low), (x(39), top("n", "P", 39)), flush=True)
    cell.wire((x(37), top("p", "P", 37)), (x(37), LANES["P"]), flush=True)
    riser(cell, 45, middle("n", "k", 45), middle("p", "k", 45))
    cell.wire((x(45), top("p", "k", 45)), (x(45), LANES["k"]), flush=True)
    cell.bar("w", [39, 43], middle("p", "w", 39))
    cell.wire((x(40), mid), (x(46), mid), flush=True)
    x_a, y_a = cell.landing("A", 46, 8)
    cell.wire((x_a, mid), (x_a, y_a))
    cell.wire((x(42), low), (x(48), low), flush=True)
    x_b, y_b = cell.landing("B", 44, 3)
    cell.wire((x_b, y_b), (x_b, low))

    # LANES: k, X and P from the half adder to their gates on the left
    supplies = (5, 17, 23, 33, 41)
    # The tiler's Via2 island on VO reaches to within Mn.b of column 32 at the top lane's height, so that
    # lane's Metal2 stops at its via there.
    for net, first, last in (("k", 2, 45), ("X", 6, 35), ("P", 24, 37)):
        lane(cell, LANES[net], first, last, supplies, tight=(32,) if net == "k" else ())
    for column, net, pad in ((2, "k", high), (38, "k", high), (6, "X", high), (24, "P", high), (34, "P", high)):
        cell.wire((x(column), pad), (x(column), LANES[net]), flush=True)
    riser(cell, 14, mid, LANES["X"], flat=(mid,))
    riser(cell, 26, low, LANES["X"], flat=(low,))
    # The pads under the two risers grow along their tracks to the least Metal1 area.
    cell.wire((x(14), mid), (x(14) + 0.3, mid), flush=True)
    cell.wire((x(26), low), (x(26) + 0.3, low), flush=True)
    return cell
