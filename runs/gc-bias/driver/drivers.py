#!/usr/bin/env python3
"""Driver netlists (subckt classe_driver RFIN EN VDD G VSS) written from size tables into nets/."""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
from wicpa.sizing import driver as sizing  # noqa: E402

STRIP = 0.29

# the cell as drawn: wicpa/sizing/driver.py (model, finger width um, fingers, L um)
CELL = {**sizing.ARRAYS, "cin": sizing.CIN_SIDE_UM, "rb": sizing.RB[1:]}


def mos(name: str, d: str, g: str, s: str, b: str, array: tuple) -> str:
    model, finger, count, length = array
    area, perimeter, squares = finger * STRIP / 2, finger + STRIP, STRIP / finger
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={length:g} W={finger:g} nf=1 ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g} sa=0 sb=0 sd=0\n+ mult={count} m={count}\n")


def netlist(spec: dict) -> str:
    stages = sorted(int(k[2:]) for k in spec if k.startswith("XP") and k[2:].isdigit())
    if len(stages) % 2:
        sys.exit("drivers: the chain needs an even number of inverters")
    nets = [f"N{i}" for i in stages] + ["G"]
    lines = [".subckt classe_driver RFIN EN VDD G VSS\n",
             mos("XE1", "ENB", "EN", "VDD", "VDD", spec["XE1"]),
             mos("XE2", "ENB", "EN", "VSS", "VSS", spec["XE2"]),
             mos("XH", "VDRV", "ENB", "VDD", "VDD", spec["XH"]),
             mos("XCV", "VSS", "VDRV", "VSS", "VSS", spec["XCV"]),
             f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={spec['cin']:g} L={spec['cin']:g} MF=1 m=1\n",
             f"XRB N1 NB VSS sky130_fd_pr__res_high_po W={spec['rb'][0]:g} L={spec['rb'][1]:g} mult=1 m=1\n",
             mos("XPB", "NB", "NB", "VDRV", "VDRV", spec["XPB"]),
             mos("XNB", "NB", "NB", "VSS", "VSS", spec["XNB"])]
    for i, (a, y) in zip(stages, zip(nets, nets[1:])):
        lines.append(mos(f"XP{i}", y, a, "VDRV", "VDRV", spec[f"XP{i}"]))
        lines.append(mos(f"XN{i}", y, a, "VSS", "VSS", spec[f"XN{i}"]))
    lines.append(mos("XGD", "G", "ENB", "VSS", "VSS", spec["XGD"]))
    return "".join(lines) + ".ends\n"


def variant(changes: dict) -> dict:
    """The cell with CHANGES: a full array, a dict of fields (model, w, n, l) to replace,
    'drop': [stage numbers] to remove, cin, rb."""
    spec = dict(CELL)
    for stage in changes.get("drop", []):
        spec.pop(f"XP{stage}")
        spec.pop(f"XN{stage}")
    for name, value in changes.items():
        if name == "drop":
            continue
        if isinstance(value, dict):
            model, finger, count, length = spec[name]
            spec[name] = (value.get("model", model), value.get("w", finger), value.get("n", count), value.get("l", length))
        else:
            spec[name] = tuple(value) if isinstance(value, list) else value
    return spec


def main() -> int:
    # usage: drivers.py NAME 'JSON changes'
    name, changes = sys.argv[1], json.loads(sys.argv[2]) if len(sys.argv) > 2 else {}
    out = HERE / "nets" / f"{name}.spice"
    out.parent.mkdir(exist_ok=True)
    out.write_text(f"* driver {name}: {json.dumps(changes)}\n" + netlist(variant(changes)))
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
