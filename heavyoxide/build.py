import argparse
import importlib
import sys
from pathlib import Path

DRAWN = ["hv_tap", "hv_fill", "hvd_pch", "hvd_carry", "hvd_sum", "hvd_celem_a", "hvd_cvalid", "hvd_and4_domino",
         "hvd_and8_nora", "hv_inv_x1", "hv_buf_x4", "hv_nand2_x1", "hv_nand4_x1", "hv_nor2_x1", "hvs_addcell"]


def generate(name):
    return importlib.import_module(f"heavyoxide.cells.{name}").build()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the GDS of the drawn cells.")
    parser.add_argument("cells", nargs="*", default=DRAWN)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        generate(name).write(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
