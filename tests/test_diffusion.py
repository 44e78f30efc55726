import klayout.db as db
import pytest

from heavyoxide import diffusion
from heavyoxide.build import DRAWN
from heavyoxide.diffusion import DiffusionError, check, column_problems
from heavyoxide.layout import nm
from heavyoxide.rules import rules
from heavyoxide.template import template


def edited(built, tmp_path, cell, edit):
    """A copy of one built cell with edit applied to its top cell."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    edit(layout, layout.top_cell())
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def delete_contact(x, y):
    def edit(layout, top):
        shapes = top.shapes(layout.layer(*rules().layer("Cont")))
        hits = [shape for shape in shapes.each() if shape.bbox().contains(db.Point(nm(x), nm(y)))]
        assert len(hits) == 1, f"no single contact at ({x}, {y})"
        shapes.erase(hits[0])
    return edit


def copy_shifted(layer, box, dx):
    def edit(layout, top):
        top.shapes(layout.layer(*rules().layer(layer))).insert(
            db.Box(nm(box[0] + dx), nm(box[1]), nm(box[2] + dx), nm(box[3])))
    return edit


# DRAWN CELLS
@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cells_are_clean(built, cell):
    problems, _, _ = check(built / "gds" / f"{cell}.gds")
    assert problems == []


# CASES OF THE LAYOUT-FAULT REVIEW
@pytest.mark.parametrize("cell, x, y, says", [
    ("hvd_celem_a", 4.32, 1.65, "first contact"),
    ("hvd_carry", 9.12, 1.31, "1 contacts where 4 fit"),
    ("hvd_carry", 14.88, 3.57, "0.680 um apart")])
def test_a_deleted_contact_of_a_column_is_found(built, tmp_path, cell, x, y, says):
    problems, _, _ = check(edited(built, tmp_path, cell, delete_contact(x, y)))
    assert len(problems) >= 1 and any(says in problem for problem in problems), problems


def test_a_shifted_copy_of_an_active_is_an_island(built, tmp_path):
    path = edited(built, tmp_path, "hvd_pch", copy_shifted("Activ", (2.25, 0.42, 2.655, 1.82), -0.48))
    problems, _, _ = check(path)
    assert problems == ["diffusion island at (1.972, 1.120) holds no gate and no contact"]


# The rail-side contact of a column that fits three leaves two contacts from the gap, which is also how a
# stack's capped column looks, so the check passes it. Listed on signoff/pending.
@pytest.mark.xfail(strict=True, reason="listed miss: a column that fits three and keeps two reads as capped")
def test_the_rail_side_contact_of_a_column_of_three(built, tmp_path):
    problems, _, _ = check(edited(built, tmp_path, "hvd_cvalid", delete_contact(0.48, 0.97)))
    assert problems


# LIMITS OF ONE COLUMN
def column(count, first=0.0, pitch=None, height=1.40, row="n"):
    """An nmos or pmos column of the template, its first contact first um past contact_inset from the gap."""
    t = template()
    pitch = t.contact_pitch if pitch is None else pitch
    if row == "n":
        top = t.nmos_top
        bottom = round(top - height, 3)
        tops = [top - t.contact_inset - first - k * pitch for k in range(count)]
        stack = sorted((nm(y - t.contact), nm(y)) for y in tops)
    else:
        bottom = t.pmos_bottom
        top = round(bottom + height, 3)
        lows = [bottom + t.contact_inset + first + k * pitch for k in range(count)]
        stack = [(nm(y), nm(y + t.contact)) for y in lows]
    return nm(bottom), nm(top), nm(1.0), nm(1.0 + t.contact), stack


def fit(height):
    t = template()
    return int((height - t.contact_inset - t.active_over_contact - t.contact) / t.contact_pitch + 1e-9) + 1


@pytest.mark.parametrize("row", ["n", "p"])
def test_a_full_column_passes_and_one_short_fails(row):
    full = fit(1.40)
    assert full > 3
    assert column_problems(column(full, row=row), template()) == []
    problems = column_problems(column(full - 1, row=row), template())
    assert len(problems) == 1 and problems[0].endswith(f"{full - 1} contacts where {full} fit")


def test_a_capped_stack_of_two_passes_and_one_fails():
    assert column_problems(column(2), template()) == []
    assert len(column_problems(column(1), template())) == 1


@pytest.mark.parametrize("off, verdict", [(0.0, 0), (0.001, 0), (0.005, 1), (-0.005, 1)])
def test_first_contact_off_the_inset(off, verdict):
    assert len(column_problems(column(2, first=off), template())) == verdict


@pytest.mark.parametrize("extra, verdict", [(0.0, 0), (0.005, 1), (-0.005, 1)])
def test_contacts_off_the_pitch(extra, verdict):
    t = template()
    problems = column_problems(column(2, pitch=t.contact_pitch + extra), t)
    assert len(problems) == verdict and all("apart" in problem for problem in problems)


# INPUTS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(DiffusionError, match="no GDS"):
        check(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "hvd_pch.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(DiffusionError, match="can't be read"):
        check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(DiffusionError, match="2 top cells"):
        check(path)


def test_main_fails_on_a_problem_or_a_missing_cell(built, tmp_path, capsys):
    edited(built, tmp_path, "hvd_carry", delete_contact(9.12, 1.31))
    assert diffusion.main(["hvd_carry", "--gds", str(tmp_path)]) == 1
    assert diffusion.main(["hvd_pch", "--gds", str(tmp_path)]) == 1
    assert diffusion.main(["hvd_pch", "--gds", str(built / "gds")]) == 0
    out = capsys.readouterr().out
    assert "hvd_carry: column at (9.120, 1.650): 1 contacts where 4 fit" in out
    assert f"hvd_pch: no GDS {tmp_path / 'hvd_pch.gds'}" in out
