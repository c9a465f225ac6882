"""wicpa's command line: `wicpa size|schematic|layout|netlist`."""

import argparse
import sys
from pathlib import Path

from wicpa import build
from wicpa.blocks import classe_driver, classe_stage
from wicpa.cells import PRIMITIVE_CELLS
from wicpa.magic import MagicError
from wicpa.primitives import SizeError
from wicpa.sizing import SizingError
from wicpa.sizing import stage
from wicpa.xschem import XschemError

RECORD = Path("sizing/classe_stage.json")
BLOCKS = ["classe_stage", "classe_driver"]
LAID_OUT = {"classe_driver"}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="wicpa")
    ap.add_argument("what", choices=["size", "schematic", "layout", "netlist"])
    ap.add_argument("cells", nargs="*", help="default: every cell")
    ap.add_argument("--build", default="build", help="build folder (default build)")
    ap.add_argument("--root", default=".", help="project root, for xschem/ (default .)")
    defaults = stage.StageSpec()
    ap.add_argument("--vdd", type=float, default=defaults.vdd_v, help=f"V (default {defaults.vdd_v})")
    ap.add_argument("--f0", type=float, default=defaults.f0_hz, help=f"Hz (default {defaults.f0_hz:g})")
    ap.add_argument("--load", type=float, default=defaults.r_load_ohm, help=f"ohm (default {defaults.r_load_ohm:g})")
    ap.add_argument("--q", type=float, default=defaults.q, help=f"loaded Q of L0 and C0 (default {defaults.q:g})")
    args = ap.parse_args(argv)
    out = Path(args.build)
    root = Path(args.root)
    try:
        if args.what == "size":
            spec = stage.StageSpec(vdd_v=args.vdd, f0_hz=args.f0, r_load_ohm=args.load, q=args.q)
            record = stage.size(spec)
            shunt = record["shunt"]
            print(f"wicpa size: shunt C {shunt['total_f'] * 1e12:.3f} pF = stack {shunt['device_f'] * 1e12:.3f} pF"
                  f" + MIM {shunt['mim_f'] * 1e12:.3f} pF ({100 * shunt['mim_share']:.0f} % of it) on the schematic;"
                  f" the layout's wiring takes {shunt['wiring_f'] * 1e12:.3f} pF of the MIM's share,"
                  f" leaving {shunt['layout_mim_f'] * 1e12:.3f} pF")
            print(f"wicpa size: {stage.write(record, out / RECORD)}")
            return 0
        if args.what == "schematic":
            for path in classe_stage.write_schematics(stage.read(out / RECORD), root):
                print(f"wicpa schematic: {path}")
            return 0
        cells = args.cells or (list(PRIMITIVE_CELLS) + (BLOCKS if args.what == "netlist" else sorted(LAID_OUT)))
        unknown = [c for c in cells if c not in PRIMITIVE_CELLS and c not in BLOCKS]
        if unknown:
            print(f"wicpa: unknown cell {', '.join(unknown)}", file=sys.stderr)
            return 2
        for cell in cells:
            if cell in BLOCKS:
                if args.what == "netlist":
                    print(f"wicpa netlist: {classe_stage.write_netlist(root, out, cell)}")
                elif cell in LAID_OUT:
                    print(f"wicpa layout: {classe_driver.layout(stage.read(out / RECORD), out)}")
                else:
                    print(f"wicpa: {cell} has no layout yet", file=sys.stderr)
                    return 2
                continue
            make = build.layout if args.what == "layout" else build.netlist
            print(f"wicpa {args.what}: {make(cell, out)}")
    except (MagicError, SizeError, SizingError, XschemError) as err:
        print(f"wicpa {args.what}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
