import klayout.db as db

from ..layout import RowCell, nm
from ..template import template


def build():
    t = template()
    cell = RowCell("hv_tap", round(t.tap_width / t.site_width))
    cell.frame(psd=False)
    cell.tie("n", cell.sites // 2, "VSS")
    cell.tie("p", cell.sites // 2, "VDD")

    # pSD across the whole cell, as in every other cell, with a hole over the NWell tie only.
    # A tap without pSD in its upper half meets a neighbour's pSD corner to corner across the VDD rail.
    x = cell.column(cell.sites // 2)
    clear = max(cell.rules["pSD.d1"], (cell.rules["pSD.b"] - t.tie_width) / 2)
    hole = db.Box(nm(x - t.tie_width / 2 - clear), nm(t.pmos_bottom - clear),
                  nm(x + t.tie_width / 2 + clear), nm(t.pmos_top + clear))
    band = db.Region(db.Box(0, nm(t.psd_bottom), nm(cell.width), nm(t.psd_top))) - db.Region(hole)
    cell.cell.shapes(cell.layout.layer(*cell.rules.layer("pSD"))).insert(band)
    return cell
