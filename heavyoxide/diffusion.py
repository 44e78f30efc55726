import argparse
import sys
from pathlib import Path

import klayout.db as db

from .build import DRAWN
from .layout import NM, nm
from .rules import rules
from .template import template

# A stack's contacts stop at two so that a channel can pass below them (RowCell.strip, most=2)
CAPPED = 2
TOLERANCE_NM = 1


class DiffusionError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DiffusionError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DiffusionError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DiffusionError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, name):
    found = layout.find_layer(*rules().layer(name))
    if found is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(found)).merged()


def um(value):
    return value / NM


def islands(activ, poly, contacts):
    """Diffusion islands that hold neither a gate nor a contact, as places in um."""
    bare = activ - activ.interacting(poly) - activ.interacting(contacts)
    return [(um(p.bbox().center().x), um(p.bbox().center().y)) for p in bare.each()]


def extent(piece, x1, x2, y):
    """Bottom and top of the diffusion piece under both edges of a contact column at height y, in dbu."""
    spans = []
    for x in (x1 + 1, x2 - 1):
        cut = piece & db.Region(db.Box(x, -10**7, x + 1, 10**7))
        hits = [p.bbox() for p in cut.each() if p.bbox().bottom <= y <= p.bbox().top]
        if not hits:
            return None
        spans.append((hits[0].bottom, hits[0].top))
    return max(s[0] for s in spans), min(s[1] for s in spans)


def columns(activ, poly, contacts):
    """Contact columns on source and drain diffusion: (piece bottom, piece top, x1, x2, [(bottom, top) of each contact])."""
    found = []
    for piece in (activ - poly).each():
        single = db.Region(piece)
        inside = contacts & single
        by_x = {}
        for contact in inside.each():
            box = contact.bbox()
            by_x.setdefault((box.left, box.right), []).append((box.bottom, box.top))
        for (x1, x2), stack in sorted(by_x.items()):
            stack.sort()
            span = extent(single, x1, x2, (stack[0][0] + stack[-1][1]) // 2)
            if span is None:
                raise DiffusionError(f"contact column at x {um((x1 + x2) / 2):.3f} lies off its diffusion")
            found.append((span[0], span[1], x1, x2, stack))
    return found


def column_problems(column, t):
    """What is wrong with one contact column; the first contact sits contact_inset from the gate gap and every
    further one a contact pitch on, as many as fit, or two on a stack."""
    bottom, top, x1, x2, stack = column
    pitch, size, inset, enclosure = (nm(value) for value in (t.contact_pitch, t.contact, t.contact_inset,
                                                             t.active_over_contact))
    fit = (top - bottom - inset - enclosure - size) // pitch + 1
    x, y = um((x1 + x2) / 2), um((stack[0][0] + stack[-1][1]) / 2)
    place = f"column at ({x:.3f}, {y:.3f})"
    problems = []
    for (low, _), (high, _) in zip(stack, stack[1:]):
        if abs(high - low - pitch) > TOLERANCE_NM:
            problems.append(f"{place}: contacts {um(high - low):.3f} um apart, pitch {t.contact_pitch:g}")
    gap_side = top < nm(t.gap_mid)
    anchor = top - inset - stack[-1][1] if gap_side else stack[0][0] - (bottom + inset)
    if abs(anchor) > TOLERANCE_NM:
        problems.append(f"{place}: first contact {um(anchor):.3f} um off {t.contact_inset:g} from the gate gap")
    if len(stack) != fit and not (fit > CAPPED and len(stack) == CAPPED):
        problems.append(f"{place}: {len(stack)} contacts where {fit} fit")
    return problems


def check(path):
    """Every problem of one cell's GDS, and the count of contact columns and islands checked."""
    layout, top = read(path)
    activ, poly, contacts = (region(layout, top, name) for name in ("Activ", "GatPoly", "Cont"))
    t = template()
    problems = [f"diffusion island at ({x:.3f}, {y:.3f}) holds no gate and no contact"
                for x, y in islands(activ, poly, contacts)]
    found = columns(activ, poly, contacts)
    for column in found:
        problems += column_problems(column, t)
    return problems, len(found), activ.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Diffusion islands and contact columns of the built cells.")
    parser.add_argument("cells", nargs="*", default=DRAWN)
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    failed = False
    for name in args.cells:
        try:
            problems, count, pieces = check(Path(args.gds) / f"{name}.gds")
        except DiffusionError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        for problem in problems:
            print(f"{name}: {problem}")
        failed |= bool(problems)
        print(f"{name}: {pieces} diffusion islands, {count} contact columns, {len(problems)} problems")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
