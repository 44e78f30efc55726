import math
from dataclasses import dataclass, fields
from functools import lru_cache

from .rules import RuleError, rules, snap_up

TRACKS_PER_ROW = 14
RAIL_WIDTH = 0.44  # carries the current of a 40 um slice with room
NMOS_BAND = 1.40  # rest of the row goes to pmos
SIGNAL_TRACKS = ["EVAL", "B", "B_N", "S", "V", "A_N", "A", "C0S", "C1S", "C0V", "C1V"]
FIRST_TRACK = 2  # the lowest Metal1 track that holds a landing clear of the rail


@dataclass(frozen=True)
class Template:
    site_width: float
    height: float
    rail_width: float
    band_margin: float
    nmos_bottom: float
    nmos_top: float
    nwell_bottom: float
    nwell_top: float
    pmos_bottom: float
    pmos_top: float
    psd_bottom: float
    psd_top: float
    gate_length: float
    keeper_length: float
    poly_extension: float
    contact: float
    contact_pitch: float
    contact_to_gate: float
    active_over_contact: float
    poly_over_contact: float
    metal1_width: float
    metal1_space: float
    metal1_wide_space: float
    metal1_endcap: float
    contact_inset: float
    gap_low: float
    gap_mid: float
    gap_high: float
    channel_low: float
    channel_high: float
    pmos_channel: float
    tap_width: float
    row_span: float
    tie_width: float
    metal1_pitch: float
    metal2_pitch: float
    metal3_pitch: float
    metal4_pitch: float
    via1: float
    metal4_strap: float
    signal_tracks: tuple

    def rows(self):
        return [(field.name, getattr(self, field.name)) for field in fields(self)]

    def track_y(self, name):
        found = dict(self.signal_tracks)
        if name not in found:
            raise RuleError(f"the template has no track {name}")
        return found[name]


def short(have, need):
    return have < need - 1e-9


def derive(table):
    """The template from a rule table (anything indexable by rule name, with pitch())."""
    site = table.pitch("Metal2")
    height = round(TRACKS_PER_ROW * table.pitch("Metal1"), 3)
    contact = table["Cnt.a"]

    # BANDS
    # A drain strap stands M1.e off the rail and holds its contact with the M1 endcap.
    margin = snap_up(RAIL_WIDTH / 2 + table["M1.e"] + table["M1.c1"] - table["Cnt.c"])
    nmos_bottom = margin
    nmos_top = round(nmos_bottom + NMOS_BAND, 3)
    nwell_bottom = round(nmos_top + table["NW.d1"], 3)
    pmos_bottom = round(nwell_bottom + table["NW.c1"], 3)
    pmos_top = round(height - margin, 3)
    nwell_top = round(height + max(0.0, table["NW.c1"] - margin, table["NW.e1"] - margin), 3)
    psd_bottom = round(pmos_bottom - table["pSD.i1"], 3)
    if short(psd_bottom - nmos_top, table["pSD.j1"]):
        raise RuleError("pSD would lie closer than pSD.j1 to the nmos gates")
    tie_width = round(contact + 2 * table["Cnt.c"], 3)
    if short(pmos_top - pmos_bottom, tie_width):
        raise RuleError("the bands do not fit in the row")

    # GATE GAP
    # Poly contacts sit Cnt.e off the bands. A third M1 track runs between the two rows of pads.
    gap_low = round(nmos_top + table["Cnt.e"] + contact / 2, 3)
    gap_high = round(pmos_bottom - table["Cnt.e"] - contact / 2, 3)
    gap_mid = round((gap_low + gap_high) / 2, 3)
    pad = contact + 2 * table["M1.c1"]
    if short(gap_mid - gap_low, pad / 2 + table["M1.b"] + table["M1.a"] / 2):
        raise RuleError("the gap between the bands holds no third M1 track")
    # Two channels run under the nmos where a stack caps its contacts, the lower one M1.e off the rail.
    channel_low = snap_up(RAIL_WIDTH / 2 + table["M1.e"] + table["M1.a"] / 2)
    channel_high = round(channel_low + table["M1.a"] + table["M1.b"], 3)
    pitch = table.pitch("Metal1")
    pmos_channel = round(math.ceil(round((gap_high + table["M1.a"] + table["M1.b"]) / pitch, 6)) * pitch, 3)
    clear = table["M1.a"] / 2 + table["M1.b"] + table["M1.c1"]
    contact_inset = round(max(table["Cnt.c"], nmos_top - (gap_low - clear), (gap_high + clear) - pmos_bottom), 3)

    # COLUMNS
    # Gates and contacts alternate on the Metal2 pitch, so every column lies on the routing grid.
    gate_length = snap_up(max(table["Gat.a3"], table["Gat.a4"]))
    if short(site, gate_length / 2 + table["Cnt.f"] + contact / 2):
        raise RuleError("a contact does not fit between two gate columns")
    keeper_length = round(2 * (site - contact / 2 - table["Cnt.f"]), 3)
    tap_sites = -(-round((tie_width + 2 * table["NW.e1"]) * 1000) // round(site * 1000))

    # LATCH-UP
    # Every active must lie within LU.a and LU.b of a tie; the ties sit in the middle of the taps.
    tie_inset = (tap_sites * site - tie_width) / 2
    span_sites = int(round(2 * (min(table["LU.a"], table["LU.b"]) - tie_inset) * 1000) // round(site * 1000))

    return Template(
        site_width=site, height=height, rail_width=RAIL_WIDTH, band_margin=margin,
        nmos_bottom=nmos_bottom, nmos_top=nmos_top, nwell_bottom=nwell_bottom, nwell_top=nwell_top,
        pmos_bottom=pmos_bottom, pmos_top=pmos_top, psd_bottom=psd_bottom, psd_top=height,
        gate_length=gate_length, keeper_length=keeper_length, poly_extension=table["Gat.c"],
        contact=contact, contact_pitch=round(contact + table["Cnt.b"], 3), contact_to_gate=table["Cnt.f"],
        active_over_contact=table["Cnt.c"], poly_over_contact=table["Cnt.d"],
        metal1_width=table["M1.a"], metal1_space=table["M1.b"], metal1_wide_space=table["M1.e"], metal1_endcap=table["M1.c1"], contact_inset=contact_inset,
        gap_low=gap_low, gap_mid=gap_mid, gap_high=gap_high,
        channel_low=channel_low, channel_high=channel_high, pmos_channel=pmos_channel,
        tap_width=round(tap_sites * site, 3), row_span=round(span_sites * site, 3), tie_width=tie_width,
        metal1_pitch=table.pitch("Metal1"), metal2_pitch=site, metal3_pitch=table.pitch("Metal3"), metal4_pitch=table.pitch("Metal4"),
        via1=table["V1.a"], metal4_strap=round(2 * table.pitch("Metal4") - table["Mn.e"] - table["Mn.a"], 3),
        signal_tracks=tuple((name, round((index + FIRST_TRACK) * table.pitch("Metal3"), 3)) for index, name in enumerate(SIGNAL_TRACKS)),
    )


@lru_cache(maxsize=None)
def template():
    return derive(rules())
