#!/usr/bin/env python3
"""(1+1) search of the driver's finger counts for the least power at ff, 1.35 V, 125 C with the stage's rows held."""

import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["ss_lv_cold", "ss_lv_hot", "tt_lv_hot", "ff_lv_hot"]
POUT, POUT_COLD, DE, PAE = 9.5, 9.8, 31.0, 26.0
G_LOW, G_HIGH, DUTY = 0.2, 1.2, (45.0, 75.0)


def changes(x: dict) -> dict:
    # first inverter and replica scale together, so the rest offset keeps its width ratio
    r = x["r"]
    return {"XP1": {"n": 3 * r}, "XN1": {"n": r}, "XPB": {"n": r}, "XNB": {"n": r},
            "XP2": {"n": x["P2"]}, "XN2": {"n": x["N2"]}, "XP3": {"n": x["P3"]}, "XN3": {"n": x["N3"]},
            "XP4": {"n": x["P4"]}, "XN4": {"n": x["N4"]}, "XH": {"n": x["H"]}}


def evaluate(tag: str, x: dict) -> dict:
    subprocess.run([sys.executable, "drivers.py", tag, json.dumps(changes(x))], cwd=HERE, check=True,
                   capture_output=True)
    out = subprocess.run([sys.executable, "../study.py", "--generator", "../gen_ideal.sp", "--set", "vgc=2.1",
                          "--driver-netlist", f"nets/{tag}.spice", "--corner", *CORNERS], cwd=HERE,
                         capture_output=True, text=True).stdout
    found = {}
    for line in out.splitlines():
        corner = line.split()[4]
        found[corner] = {k: float(v) for k, v in re.findall(r"(\w+)=([-\d.eE+]+|nan)", line) if k != "vgc"}
    return found


def feasible(found: dict) -> bool:
    if len(found) != len(CORNERS):
        return False
    for corner, f in found.items():
        floor = POUT_COLD if "cold" in corner else POUT
        if not (f["pout_dbm"] >= floor and f["de_pct"] >= DE and f["pae_pct"] >= PAE):
            return False
        # G must switch rail to rail: the stage also passes with G stuck near VDD at ss, -40 C
        if not (f["g_min_v"] <= G_LOW and f["g_max_v"] >= G_HIGH and DUTY[0] <= f["g_duty_pct"] <= DUTY[1]):
            return False
    return True


def main() -> int:
    start = json.loads(sys.argv[1])
    trials = int(os.environ.get("ITER", "60"))
    rng = random.Random(int(os.environ.get("SEED", "1")))
    tag = os.environ.get("TAG", "s")
    best = dict(start)
    found = evaluate(f"{tag}0", best)
    cost = found["ff_lv_hot"]["pdriver_mw"] if feasible(found) else 1e9
    print(f"0 start {json.dumps(best)} cost {cost:.3f}", flush=True)
    for trial in range(1, trials + 1):
        x = dict(best)
        for key in rng.sample(sorted(x), rng.choice([1, 1, 2])):
            if key == "r":
                x[key] = rng.choice([1, 2])
            else:
                x[key] = max(1, round(x[key] * rng.choice([0.7, 0.8, 0.9, 1.1, 1.25, 1.4])))
                if x[key] == best[key]:
                    x[key] += rng.choice([-1, 1])
                x[key] = max(1, x[key])
        found = evaluate(f"{tag}{trial}", x)
        ok = feasible(found)
        c = found.get("ff_lv_hot", {}).get("pdriver_mw", float("nan"))
        pouts = " ".join(f"{found[k]['pout_dbm']:.2f}/{found[k]['de_pct']:.0f}/{found[k]['g_min_v']:.2f}/{found[k]['g_max_v']:.2f}/{found[k]['g_duty_pct']:.0f}"
                         for k in CORNERS if k in found)
        keep = ok and c <= cost
        print(f"{trial} {'keep' if keep else ('ok' if ok else 'fail')} {json.dumps(x)} pdriver_ff {c:.3f} pout {pouts}",
              flush=True)
        if keep:
            best, cost = x, c
        else:
            (HERE / "nets" / f"{tag}{trial}.spice").unlink(missing_ok=True)
    print(f"best {json.dumps(best)} cost {cost:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
