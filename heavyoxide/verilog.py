import argparse
import re
import sys
from pathlib import Path

from .liberty import LibertyError, lookup, parse, table_values

LIBERTY = "build/lib/heavyoxide_tt.lib"
SLEW, LOAD = 0.25, 0.025    # ns and pF: the point of the tables that the specify block quotes
BLOCK = re.compile(r"\n  // SPECIFY.*?endspecify\n", re.DOTALL)


class VerilogError(Exception):
    pass


def point(group, first, second):
    """The table at one slew and load, between grid points by bilinear interpolation.

    A cell of another drive has a scaled load index, so the quoted load may fall between its points.
    """
    index_1, index_2, rows = table_values(group)
    if not (index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]):
        raise VerilogError(f"{group.kind}: the point at {first} and {second} lies outside the tables")
    return lookup(index_1, index_2, rows, first, second)


def value(number):
    return f"{number:.3f}"


def specify(cell, source):
    """The specify block of one Liberty cell: delays at one table point, setup and hold at the middle."""
    lines = [f"  // SPECIFY, written by heavyoxide/verilog.py from {source}", "  specify"]
    for pin in cell.find("pin"):
        middles = {}
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if not related:
                raise VerilogError(f"{cell.name} {pin.name}: a timing group has no related_pin")
            if kind == "combinational":
                delays = {edge: point(timing.one(f"cell_{edge}"), SLEW, LOAD)
                          for edge in ("rise", "fall") if timing.find(f"cell_{edge}")}
                if not delays:
                    raise VerilogError(f"{cell.name} {related}-{pin.name}: no delay table")
                if len(delays) == 2:
                    lines.append(f"    ({related} => {pin.name}) = ({value(delays['rise'])}, {value(delays['fall'])});")
                else:
                    lines.append(f"    ({related} => {pin.name}) = {value(next(iter(delays.values())))};")
            elif kind in ("setup_rising", "hold_falling"):
                for edge, word in (("rise", "posedge"), ("fall", "negedge")):
                    group = timing.one(f"{edge}_constraint")
                    index_1, index_2, rows = table_values(group)
                    limit = rows[len(index_1) // 2][len(index_2) // 2]
                    middles[(related, kind, edge)] = limit
                    check = "$setup" if kind == "setup_rising" else "$hold"
                    # $setup and $hold take no negative limit, so one is raised to zero, and a check whose
                    # whole table is negative never binds and is left out.
                    if max(max(row) for row in rows) < 0:
                        lines.append(f"    // no {check} of {word} {pin.name}: negative over the whole table")
                        continue
                    limit = max(limit, 0.0)
                    if kind == "setup_rising":
                        lines.append(f"    $setup({word} {pin.name}, posedge {related}, {value(limit)});")
                    else:
                        lines.append(f"    $hold(negedge {related}, {word} {pin.name}, {value(limit)});")
            else:
                raise VerilogError(f"{cell.name} {pin.name}: timing type {kind} has no Verilog form here")

        # Data held while EVAL is high, from the setup before its rise to the hold after its fall. The
        # offsets of $nochange may be negative, so these carry the measured values.
        for related in sorted({related for related, _, _ in middles}):
            for edge, word in (("rise", "posedge"), ("fall", "negedge")):
                setup, hold = middles.get((related, "setup_rising", edge)), middles.get((related, "hold_falling", edge))
                if setup is None or hold is None:
                    raise VerilogError(f"{cell.name} {pin.name}: setup to {related} without hold, or hold without setup")
                lines.append(f"    $nochange(posedge {related}, {word} {pin.name}, {value(setup)}, {value(hold)});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def with_specify(model, block):
    """The hand-written model with its specify block replaced, or added before endmodule."""
    bare = BLOCK.sub("", model)
    if bare.count("endmodule") != 1:
        raise VerilogError("a cell model must hold exactly one endmodule")
    return bare.replace("endmodule", "\n" + block + "endmodule")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes each cell model with a specify block from Liberty.")
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--models", default="cells")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    path = Path(args.liberty)
    if not path.is_file():
        raise VerilogError(f"no Liberty {path}")
    library = parse(path.read_text())
    cells = {cell.name: cell for cell in library.find("cell")}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    models = sorted(Path(args.models).glob("*.v"))
    if not models:
        raise VerilogError(f"no cell models in {args.models}")
    source = f"lib/{path.name}"
    for model in models:
        text = model.read_text()
        if model.stem in cells:
            text = with_specify(text, specify(cells[model.stem], source))
        (out / model.name).write_text(text)
        print(f"wrote {out / model.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (VerilogError, LibertyError) as error:
        sys.exit(f"verilog: {error}")
