from ..layout import RowCell
from ..template import template


def build():
    t = template()
    cell = RowCell("hv_tap", round(t.tap_width / t.site_width))
    cell.frame(psd=False)
    cell.tie("n", cell.sites // 2, "VSS")
    cell.tie("p", cell.sites // 2, "VDD")
    return cell
