"""wicpa's command line: `wicpa layout|netlist [CELL ...]` (`size`, `build` and `datasheet` come with the stage)."""

import argparse
import sys
from pathlib import Path

from wicpa import build
from wicpa.cells import PRIMITIVE_CELLS
from wicpa.magic import MagicError
from wicpa.primitives import SizeError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="wicpa")
    ap.add_argument("what", choices=["layout", "netlist"])
    ap.add_argument("cells", nargs="*", help="default: every primitive cell")
    ap.add_argument("--build", default="build", help="build folder (default build)")
    args = ap.parse_args(argv)
    cells = args.cells or list(PRIMITIVE_CELLS)
    unknown = [c for c in cells if c not in PRIMITIVE_CELLS]
    if unknown:
        print(f"wicpa: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    make = build.layout if args.what == "layout" else build.netlist
    try:
        for cell in cells:
            print(f"wicpa {args.what}: {make(cell, Path(args.build))}")
    except (MagicError, SizeError) as err:
        print(f"wicpa {args.what}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
