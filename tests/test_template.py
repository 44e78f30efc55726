import re

import pytest

from heavyoxide.rules import RuleError, rules
from heavyoxide.template import derive, template

# doc/template.md item: Template field
DOC_ITEMS = {
    "site hvSite width": "site_width",
    "slice height and bit pitch": "height",
    "VDD and VSS rail width": "rail_width",
    "nmos band bottom": "nmos_bottom",
    "nmos band top": "nmos_top",
    "NWell bottom edge": "nwell_bottom",
    "NWell top edge": "nwell_top",
    "pmos band bottom": "pmos_bottom",
    "pmos band top": "pmos_top",
    "pSD bottom edge": "psd_bottom",
    "pSD top edge": "psd_top",
    "gate length": "gate_length",
    "keeper gate length": "keeper_length",
    "gate contact track, low": "gap_low",
    "gate contact track, middle": "gap_mid",
    "gate contact track, high": "gap_high",
    "Metal1 channel under the nmos, low": "channel_low",
    "Metal1 channel under the nmos, high": "channel_high",
    "Metal1 channel over a free pmos band": "pmos_channel",
    "contact stack inset from the gap": "contact_inset",
    "hv_tap width": "tap_width",
    "longest row between two taps": "row_span",
    "Metal4 strap width": "metal4_strap",
}


class Altered:
    """The kit's rule table with some values changed."""

    def __init__(self, **changes):
        self.changes = {name.replace("_", "."): value for name, value in changes.items()}

    def __getitem__(self, name):
        return self.changes.get(name.replace("_", "."), rules()[name])

    def pitch(self, metal):
        return rules().pitch(metal)


def doc_table(root):
    text = (root / "doc" / "template.md").read_text()
    return {cells[0]: cells[1] for line in text.splitlines()
            if (cells := [cell.strip() for cell in line.strip().strip("|").split("|")]) and len(cells) >= 2 and cells[0] in DOC_ITEMS}


def test_doc_gives_the_generators_numbers(root):
    table, t = doc_table(root), template()
    assert set(table) == set(DOC_ITEMS)
    for item, field in DOC_ITEMS.items():
        assert float(re.match(r"[-\d.]+", table[item])[0]) == pytest.approx(getattr(t, field)), item


def test_doc_gives_the_track_positions(root):
    text = (root / "doc" / "template.md").read_text()
    for name, y in template().signal_tracks:
        assert re.search(rf"\|\s*{re.escape(name)}\s*\|\s*{y:.2f}\s*\|", text), name


def test_bands_meet_the_well_rules_exactly():
    t, table = template(), rules()
    assert t.nwell_bottom - t.nmos_top == pytest.approx(table["NW.d1"])
    assert t.pmos_bottom - t.nwell_bottom == pytest.approx(table["NW.c1"])
    assert t.pmos_bottom - t.psd_bottom == pytest.approx(table["pSD.i1"])
    assert t.psd_bottom - t.nmos_top >= table["pSD.j1"]
    assert t.nwell_top - t.pmos_top >= table["NW.e1"]


def test_row_span_is_the_longest_within_latch_up_reach():
    t, table = template(), rules()
    reach = min(table["LU.a"], table["LU.b"])
    tie_inset = (t.tap_width - t.tie_width) / 2
    assert t.row_span / 2 + tie_inset <= reach
    assert (t.row_span + t.site_width) / 2 + tie_inset > reach
    assert derive(Altered(LU_b=reach - 0.5)).row_span == pytest.approx(t.row_span - 2 * t.site_width)


def test_row_is_whole_tracks():
    t = template()
    assert t.height == pytest.approx(14 * t.metal1_pitch)
    assert t.tap_width / t.site_width == pytest.approx(round(t.tap_width / t.site_width))


def test_gap_holds_three_tracks():
    t = template()
    pad = t.contact / 2 + t.metal1_endcap
    assert t.gap_mid - t.metal1_width / 2 - (t.gap_low + pad) >= t.metal1_space - 1e-9
    assert t.gap_high - pad - (t.gap_mid + t.metal1_width / 2) >= t.metal1_space - 1e-9


def test_psd_just_past_its_space_to_nmos_gates_fails():
    t = template()
    room = t.psd_bottom - t.nmos_top
    derive(Altered(pSD_j1=room))
    with pytest.raises(RuleError, match="pSD.j1"):
        derive(Altered(pSD_j1=round(room + 0.005, 3)))


def test_gap_just_too_small_for_a_third_track_fails():
    t = template()
    spare = (t.gap_mid - t.gap_low) - (t.contact / 2 + t.metal1_endcap + t.metal1_space + t.metal1_width / 2)
    derive(Altered(M1_b=round(t.metal1_space + spare, 3)))
    with pytest.raises(RuleError, match="third M1 track"):
        derive(Altered(M1_b=round(t.metal1_space + spare + 0.005, 3)))


def test_contact_just_too_wide_for_the_column_pitch_fails():
    t = template()
    widest = round(2 * (t.site_width - t.gate_length / 2 - t.contact / 2), 3)
    derive(Altered(Cnt_f=widest / 2))
    with pytest.raises(RuleError, match="does not fit"):
        derive(Altered(Cnt_f=round(widest / 2 + 0.005, 3)))


def test_bands_that_overrun_the_row_fail():
    with pytest.raises(RuleError, match="do not fit"):
        derive(Altered(NW_c1=3.0))


def test_longer_hv_gate_wins():
    assert derive(Altered(Gat_a4=0.5)).gate_length == 0.5
    assert derive(Altered(Gat_a3=0.5)).gate_length == 0.5


def test_unknown_track_fails():
    assert template().track_y("C1V") == pytest.approx(12 * template().metal3_pitch)
    with pytest.raises(RuleError, match="no track C2V"):
        template().track_y("C2V")
