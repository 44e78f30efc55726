from dataclasses import dataclass

import klayout.db as db

from .rules import rules, snap_down, snap_up
from .template import template

NM = 1000


class LayoutError(Exception):
    pass


def nm(value):
    return round(value * NM)


@dataclass
class Gate:
    net: str
    width: float
    length: float = 0.0

    def __post_init__(self):
        self.length = self.length or template().gate_length


class RowCell:
    """One cell on hvSite. Columns are numbered on the Metal2 pitch from the left edge."""

    def __init__(self, name, sites):
        self.name, self.sites = name, sites
        self.rules, self.t = rules(), template()
        self.layout = db.Layout()
        self.layout.dbu = 1 / NM
        self.cell = self.layout.create_cell(name)
        self.width = round(sites * self.t.site_width, 3)
        self.metal1 = db.Region()
        self.pins = {}
        self.gates = {}  # (row, column): Gate
        self.straps = {}  # (row, net, column x): (x, bottom, top)

    # SHAPES
    def shape(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*self.rules.layer(layer))).insert(box)
        if layer == "Metal1":
            self.metal1.insert(box)
        return box

    def column(self, index):
        return round(index * self.t.site_width, 3)

    # TEMPLATE
    def frame(self, psd=True):
        """Rails, NWell, pSD, ThickGateOx and the boundary."""
        t, half = self.t, self.t.rail_width / 2
        self.shape("NWell", 0, t.nwell_bottom, self.width, t.nwell_top)
        if psd:
            self.shape("pSD", 0, t.psd_bottom, self.width, t.psd_top)
        self.shape("ThickGateOx", 0, 0, self.width, t.height)
        self.shape("prBoundary.boundary", 0, 0, self.width, t.height)
        self.pin("VSS", 0, -half, self.width, half)
        self.pin("VDD", 0, t.height - half, self.width, t.height + half)

    def band(self, row, width):
        """(bottom, top) of an active of this width, held against the gate gap."""
        if row == "n":
            return round(self.t.nmos_top - width, 3), self.t.nmos_top
        return self.t.pmos_bottom, round(self.t.pmos_bottom + width, 3)

    # DEVICES
    def strip(self, row, first, items, most=None):
        """A diffusion from column first: net, Gate, net, ... net. A net of None is left without contact.

        most caps the contacts of every net but the row's supply, so that the band below or above them stays free.
        """
        t, gate_space = self.t, self.rules["Gat.d"]
        gates = [(first + index, item) for index, item in enumerate(items) if isinstance(item, Gate)]
        for column, gate in gates:
            self.gates[row, column] = gate
            x, (bottom, top) = self.column(column), self.band(row, gate.width)
            self.shape("Activ", x - gate.length / 2, bottom, x + gate.length / 2, top)
        for index, net in enumerate(items[::2]):
            column = first + 2 * index
            x = self.column(column)
            left = self.gates.get((row, column - 1)) if index else None
            right = self.gates.get((row, column + 1)) if 2 * index + 1 < len(items) else None
            reach = t.contact / 2 + t.active_over_contact
            edge_left = x - t.site_width + left.length / 2 if left else x - reach
            edge_right = x + t.site_width - right.length / 2 if right else x + reach
            widths = [gate.width for gate in (left, right) if gate]
            narrow, wide = min(widths), max(widths)
            self._active(row, edge_left, edge_right, narrow)
            contact_left, contact_right = edge_left, edge_right
            if wide > narrow:
                if left.width > right.width:
                    edge_right_wide = edge_right - gate_space
                    self._active(row, edge_left, edge_right_wide, wide)
                    contact_right = edge_right_wide
                else:
                    edge_left_wide = edge_left + gate_space
                    self._active(row, edge_left_wide, edge_right, wide)
                    contact_left = edge_left_wide
            if net:
                cap = None if net == {"n": "VSS", "p": "VDD"}[row] else most
                self._contacts(row, x, edge_left, edge_right, contact_left, contact_right, narrow, wide, left, right, net, cap)

    def _active(self, row, x1, x2, width):
        bottom, top = self.band(row, width)
        self.shape("Activ", x1, bottom, x2, top)

    def _contacts(self, row, x, edge_left, edge_right, wide_left, wide_right, narrow, wide, left, right, net, most=None):
        """Contacts down the column, in the wide part of the diffusion where they fit there."""
        t = self.t
        reach = t.contact / 2
        low = edge_left + (t.contact_to_gate if left else t.active_over_contact) + reach
        high = edge_right - (t.contact_to_gate if right else t.active_over_contact) - reach
        wide_low = max(low, wide_left + t.active_over_contact + reach)
        wide_high = min(high, wide_right - t.active_over_contact - reach)
        if wide_low <= wide_high + 1e-9:
            center, width = min(max(x, wide_low), wide_high), wide
        else:
            center, width = min(max(x, low), high), narrow
        center = round(center, 3)
        bottom, top = self.band(row, width)
        # Stacks start contact_inset from the gap, so a wire on a gap track clears their straps.
        room = top - bottom - t.contact_inset - t.active_over_contact - t.contact
        if room < -1e-9:
            raise LayoutError(f"{self.name}: a {width:g} um diffusion holds no contact clear of the gap tracks")
        count = int(room / t.contact_pitch + 1e-9) + 1
        if most:
            count = min(count, most)
        span = (count - 1) * t.contact_pitch + t.contact
        start = round(top - t.contact_inset - span if row == "n" else bottom + t.contact_inset, 3)
        for index in range(count):
            y = start + index * t.contact_pitch
            self.shape("Cont", center - reach, y, center + reach, y + t.contact)
        strap = (center - reach, start - t.metal1_endcap, center + reach, start + span + t.metal1_endcap)
        self.shape("Metal1", *strap)
        supply = {"n": "VSS", "p": "VDD"}[row]
        if net == supply:
            rail = 0 if row == "n" else t.height
            self.shape("Metal1", center - reach, min(strap[1], rail), center + reach, max(strap[3], rail))
        self.straps[row, net, x] = (center, strap[1], strap[3])

    def tie(self, row, column, net):
        """A well or substrate tie over the whole band, strapped to its rail."""
        t, x = self.t, self.column(column)
        width = round(t.nmos_top - t.nmos_bottom if row == "n" else t.pmos_top - t.pmos_bottom, 3)
        bottom, top = self.band(row, width)
        left, right = x - t.tie_width / 2, x + t.tie_width / 2
        self.shape("Activ", left, bottom, right, top)
        if row == "n":
            grow = self.rules["pSD.c"]
            self.shape("pSD", left - grow, bottom - grow, right + grow, top + grow)
        self._contacts(row, x, left, right, left, right, width, width, None, None, net)

    def poly(self, pads):
        """Gate poly, one piece where both rows share a gate net, with contacts in the gap.

        pads gives the gap track of each contact by column, or by (row, column) for a gate of one row.
        A track is low, mid or high, or a height in um for a contact outside the gap.
        """
        t, extension = self.t, self.t.poly_extension
        columns = sorted({column for _, column in self.gates})
        for column in columns:
            x = self.column(column)
            n, p = self.gates.get(("n", column)), self.gates.get(("p", column))
            pieces = [[n, p]] if n and p and n.net == p.net else [[n, None], [None, p]]
            for lower, upper in pieces:
                if not lower and not upper:
                    continue
                track = pads.get(column) if lower and upper else pads.get(("n" if lower else "p", column))
                pad = self.track(track)
                reach = t.contact / 2 + t.poly_over_contact
                bottom = self.band("n", lower.width)[0] - extension if lower else None
                # A pad under a narrow nmos reaches a Metal2 line at that height.
                if lower and pad is not None and pad < self.band("n", lower.width)[0]:
                    bottom = pad - reach
                top = self.band("p", upper.width)[1] + extension if upper else None
                # A gate of one row reaches into the gap as far as its contact.
                if bottom is None:
                    bottom = t.pmos_bottom - extension if pad is None else min(t.pmos_bottom - extension, pad - reach)
                if top is None:
                    top = t.nmos_top + extension if pad is None else max(t.nmos_top + extension, pad + reach)
                length = max(gate.length for gate in (lower, upper) if gate)
                self.shape("GatPoly", x - length / 2, bottom, x + length / 2, top)
                if pad is not None:
                    self.shape("Cont", x - t.contact / 2, pad - t.contact / 2, x + t.contact / 2, pad + t.contact / 2)
                    self.shape("Metal1", x - t.contact / 2, pad - t.contact / 2 - t.metal1_endcap,
                               x + t.contact / 2, pad + t.contact / 2 + t.metal1_endcap)

    def track(self, name):
        """Height of a gap track by name, or the height itself."""
        if name is None or isinstance(name, (int, float)):
            return name
        return {"low": self.t.gap_low, "mid": self.t.gap_mid, "high": self.t.gap_high}[name]

    # WIRING
    def wire(self, *points, flush=False):
        """An M1 path through (x, y) points, reaching an endcap beyond each end, or half its width if flush."""
        t = self.t
        half = t.metal1_width / 2
        over = half if flush else t.contact / 2 + t.metal1_endcap
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"{self.name}: the wire from {(x1, y1)} to {(x2, y2)} is not straight")
            if y1 == y2:
                self.shape("Metal1", min(x1, x2) - over, y1 - half, max(x1, x2) + over, y1 + half)
            else:
                self.shape("Metal1", x1 - half, min(y1, y2) - over, x1 + half, max(y1, y2) + over)

    def low_channel(self, net, columns, landing):
        """Low gap pads of one net joined on the lower channel under the nmos, with the pin on track 2 of one column."""
        t, low = self.t, self.t.channel_low
        for column in columns:
            self.wire((self.column(column), t.gap_low), (self.column(column), low), flush=True)
        self.wire((self.column(min(columns)), low), (self.column(max(columns)), low), flush=True)
        x, y = self.landing(net, landing, 2)
        # The landing is carried down to the channel at its own width, which leaves no notch above the channel.
        across = t.via1 / 2 + self.rules["V1.c"]
        self.shape("Metal1", x - across, low, x + across, y)

    def join(self, row, net, columns, track):
        """Contact straps of one net joined on a horizontal track, each reached from its nearer end."""
        for column in columns:
            x, bottom, top = self.strap(row, net, column)
            self.wire((x, top if track > top else bottom), (x, track), flush=True)
        self.wire((self.column(min(columns)), track), (self.column(max(columns)), track), flush=True)

    def strap(self, row, net, column):
        return self.straps[row, net, self.column(column)]

    def pin(self, net, x1, y1, x2, y2):
        self.shape("Metal1", x1, y1, x2, y2)
        self.shape("Metal1.pin", x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))
        if len(self.pins[net]) == 1:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.cell.shapes(self.layout.layer(*self.rules.layer("Metal1.text"))).insert(db.Text(net, nm(x), nm(y)))

    def landing(self, net, column, track):
        """A pin pad for one via on the routing grid: column on the Metal2 pitch, track on the Metal1 pitch."""
        t = self.t
        x, y = self.column(column), round(track * t.metal1_pitch, 3)
        across, along = t.via1 / 2 + self.rules["V1.c"], t.via1 / 2 + self.rules["V1.c1"]
        clear = t.rail_width / 2 + t.metal1_space + along
        if y < clear - 1e-9 or y > t.height - clear + 1e-9:
            raise LayoutError(f"{self.name}: a landing on track {track} lies closer than M1.b to a rail")
        self.pin(net, x - across, y - along, x + across, y + along)
        return x, y

    def via1(self, x, y):
        """A Via1 with its Metal1 pad, V1.c on the sides and V1.c1 at the ends."""
        t = self.t
        across, along = t.via1 / 2 + self.rules["V1.c"], t.via1 / 2 + self.rules["V1.c1"]
        self.shape("Metal1", x - across, y - along, x + across, y + along)
        self.shape("Via1", x - t.via1 / 2, y - t.via1 / 2, x + t.via1 / 2, y + t.via1 / 2)

    def pin2(self, net, column, via, *heights):
        """A Metal2 pin on a column, joined by one Via1 at height via to the Metal1 below.

        The pin holds a whole via point at via and at each of heights, and is at least Mn.d in area.
        """
        t, x = self.t, self.column(column)
        half, end = self.rules["Mn.a"] / 2, t.via1 / 2 + self.rules["V1.c1"]
        bottom, top = min((via, *heights)) - end, max((via, *heights)) + end
        grow = max(0.0, self.rules["Mn.d"] / (2 * half) - (top - bottom)) / 2
        bottom, top = snap_down(bottom - grow), snap_up(top + grow)
        self.via1(x, via)
        self.shape("Metal2", x - half, bottom, x + half, top)
        self.shape("Metal2.pin", x - half, bottom, x + half, top)
        self.pins.setdefault(net, []).append((x - half, bottom, x + half, top))
        self.cell.shapes(self.layout.layer(*self.rules.layer("Metal2.text"))).insert(db.Text(net, nm(x), nm(via)))
        return x

    def jumper(self, column, low, high):
        """A Metal2 strap on a column joining the Metal1 at two heights, over whatever Metal1 runs between."""
        t, x = self.t, self.column(column)
        half, end = self.rules["Mn.a"] / 2, t.via1 / 2 + self.rules["V1.c1"]
        for y in (low, high):
            self.via1(x, y)
        self.shape("Metal2", x - half, min(low, high) - end, x + half, max(low, high) + end)

    def bar(self, net, columns, y, pin=False):
        """A Metal2 line along the row at height y, with one Via1 down to the Metal1 at each column."""
        t = self.t
        half, end = self.rules["Mn.a"] / 2, t.via1 / 2 + self.rules["V1.c1"]
        for column in columns:
            self.via1(self.column(column), y)
        left, right = self.column(min(columns)) - end, self.column(max(columns)) + end
        self.shape("Metal2", left, y - half, right, y + half)
        if pin:
            self.shape("Metal2.pin", left, y - half, right, y + half)
            self.pins.setdefault(net, []).append((left, y - half, right, y + half))
            x = self.column(min(columns))
            self.cell.shapes(self.layout.layer(*self.rules.layer("Metal2.text"))).insert(db.Text(net, nm(x), nm(y)))

    def check(self):
        """Metal1 pieces below M1.d; the kit's deck would find them too, but later and far from the cause."""
        least = round(self.rules["M1.d"] * NM * NM)
        small = [piece.bbox() for piece in self.metal1.merged().each() if piece.area() < least]
        if small:
            where = ", ".join(f"({box.center().x / NM:g}, {box.center().y / NM:g})" for box in small)
            raise LayoutError(f"{self.name}: Metal1 below M1.d at {where}")

    def write(self, path):
        self.check()
        self.layout.write(str(path))
