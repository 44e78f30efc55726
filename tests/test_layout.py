import pytest

from heavyoxide.layout import Gate, LayoutError, RowCell, nm
from heavyoxide.rules import rules
from heavyoxide.template import template


def widths(low, high):
    return [round(low + step / 100, 2) for step in range(round((high - low) * 100) + 1)]


@pytest.mark.parametrize("row", ["n", "p"])
def test_straps_clear_a_wire_on_the_gap_tracks_for_every_width(row):
    t = template()
    widest = t.nmos_top - t.nmos_bottom if row == "n" else t.pmos_top - t.pmos_bottom
    track = t.gap_low if row == "n" else t.gap_high
    for width in widths(0.32, widest):
        cell = RowCell("probe", 6)
        cell.strip(row, 1, ["a", Gate("g", width), "b"])
        for net in "ab":
            _, bottom, top = cell.strap(row, net, 1 if net == "a" else 3)
            space = track - t.metal1_width / 2 - top if row == "n" else bottom - (track + t.metal1_width / 2)
            assert space >= rules()["M1.b"] - 1e-9, (row, width, space)


@pytest.mark.parametrize("row", ["n", "p"])
def test_diffusion_just_too_narrow_for_a_contact_fails(row):
    t = template()
    least = round(t.contact_inset + t.contact + t.active_over_contact, 3)
    RowCell("probe", 6).strip(row, 1, ["a", Gate("g", least), "b"])
    with pytest.raises(LayoutError, match="holds no contact"):
        RowCell("probe", 6).strip(row, 1, ["a", Gate("g", round(least - 0.005, 3)), "b"])


def test_landings_keep_off_the_rails():
    cell = RowCell("probe", 6)
    cell.landing("A", 1, 2)
    cell.landing("B", 2, 12)
    for track in (1, 13):
        with pytest.raises(LayoutError, match=f"track {track} lies closer than M1.b"):
            cell.landing("C", 3, track)


def cell_with_a_lone_pad():
    cell = RowCell("probe", 4)
    cell.frame()
    cell.strip("n", 1, ["VSS", Gate("g", 1.0), None])
    cell.poly({("n", 2): "low"})
    return cell


def test_lone_gate_pad_is_below_the_least_metal1_area(tmp_path):
    with pytest.raises(LayoutError, match=r"below M1.d at \(0.96, 2.04\)"):
        cell_with_a_lone_pad().write(tmp_path / "probe.gds")


def test_pad_with_a_pin_wire_meets_the_least_area(tmp_path):
    cell = cell_with_a_lone_pad()
    x, y = cell.landing("g", 2, 4)
    cell.wire((x, y), (x, template().gap_low))
    cell.write(tmp_path / "probe.gds")


@pytest.mark.parametrize("width", widths(0.32, 1.40))
def test_capped_stacks_clear_both_channels(width):
    t = template()
    cell = RowCell("probe", 6)
    cell.strip("n", 1, ["VSS", Gate("g", width), "a"], most=2)
    _, bottom, _ = cell.strap("n", "a", 3)
    assert bottom - (t.channel_high + t.metal1_width / 2) >= rules()["M1.b"] - 1e-9, width
    _, supply, _ = cell.strap("n", "VSS", 1)
    assert supply <= bottom


def test_channels_keep_off_the_rail_and_each_other():
    t, table = template(), rules()
    assert t.channel_low - t.metal1_width / 2 - t.rail_width / 2 >= table["M1.e"] - 1e-9
    assert t.channel_high - t.channel_low - t.metal1_width >= table["M1.b"] - 1e-9
    assert t.pmos_channel - t.gap_high - t.metal1_width >= table["M1.b"] - 1e-9
    assert round(t.pmos_channel / t.metal1_pitch, 6).is_integer()


def test_metal2_pin_grows_to_the_least_area_and_holds_its_vias():
    t, table = template(), rules()
    cell = RowCell("probe", 6)
    cell.pin2("C", 2, 2.52)
    cell.pin2("D", 4, 1.68, 3.78)
    for net, heights in (("C", [2.52]), ("D", [1.68, 3.78])):
        x1, y1, x2, y2 = cell.pins[net][0]
        assert (x2 - x1) * (y2 - y1) >= table["Mn.d"] - 1e-9
        for y in heights:
            assert y1 <= y - t.via1 / 2 - table["V1.c1"] + 1e-9 and y + t.via1 / 2 + table["V1.c1"] <= y2 + 1e-9


def test_flush_wire_ends_half_its_width_past_the_point():
    t = template()
    cell = RowCell("probe", 6)
    cell.wire((1.0, 1.0), (1.0, 2.0), flush=True)
    box = cell.metal1.bbox()
    assert box.bottom == nm(1.0 - t.metal1_width / 2) and box.top == nm(2.0 + t.metal1_width / 2)
