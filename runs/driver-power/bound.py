"""A lower bound on the driver's power: four inverters from an ideal square into the stage-size
pair, sizes searched for the least power at ff, 1.35 V, 125 C that still meets duty and edges at
the corners that bound them.  The real driver adds its input stage, its replica and its wiring."""

import json
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import study

CORNERS = ["ff_lv_hot", "ss_lv_cold", "ss_lv_hot", "ff_hv_hot"]
POWER = "ff_lv_hot"
LIMITS = {"duty": (45, 80), "rise": 150, "fall": 80}
# G's shortfall from VDD: the stage loses 0.4 to 0.8 dB with G 150 mV short at 1.35 V, 125 C (gswing.py);
# the cold and 1.65 V corners have power to spare
GHIGH_MV = {"ss_lv_hot": 60, "ff_lv_hot": 60, "tt_lv_hot": 60}
GHIGH_OTHER_MV = 150


def chain(x, models):
    """x: (pfet um, nfet um) for each stage; the first is driven by a 30 ps square."""
    t = ".subckt classe_driver RFIN EN VDD G VSS\n"
    t += "VA A0 VSS pulse(0 {vdd} 0 30p 30p {0.5 / f0 - 30p} {1 / f0})\nVS VDD S 0\n"
    nodes = [f"A{k}" for k in range(len(models))] + ["G"]
    for k, (pm, nm) in enumerate(models):
        wp, wn = x[2 * k], x[2 * k + 1]
        lp = 0.35 if pm.endswith("lvt") else 0.15
        t += study.mos(f"P{k}", nodes[k + 1], nodes[k], "S", "VDD", pm, wp, lp)
        t += study.mos(f"N{k}", nodes[k + 1], nodes[k], "VSS", "VSS", nm, wn, 0.15)
    return t + ".ends\n"


def run(tag, x, models, corner):
    process, vdd, temp, rescap = study.CORNERS[corner]
    folder = study.WORK / "bound" / tag / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    body = study.DRIVE.replace("STAGES", "").replace("NODES", "").replace("RISE", "25").replace("STEP", "200")
    body = body.replace("SETTLE", "20").replace("MEASURE", "10")
    body = body.replace("meas tran idd avg i(Vdd)", "meas tran idd avg i(v.xdrv.vs)").replace("let pdrv_mw = -1e3", "let pdrv_mw = 1e3")
    text = ("bound\n" + study.models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
            f".param qind=30\n.include {study.PAIR}\n" + chain(x, models) + body)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", out.stdout, re.M)}


def score(results, corners=CORNERS):
    power = results[CORNERS.index(POWER)].get("pdrv_mw", 99)
    bad = 0.0
    for corner, r in zip(corners, results):
        if not all(k in r for k in ("duty_pct", "trise_ps", "tfall_ps")):
            bad += 5
            continue
        lo, hi = LIMITS["duty"]
        bad += max(0, lo + 3 - r["duty_pct"]) / 3 + max(0, r["duty_pct"] - hi + 3) / 3
        bad += max(0, r["trise_ps"] - LIMITS["rise"] + 10) / 10 + max(0, r["tfall_ps"] - LIMITS["fall"] + 5) / 5
        bad += max(0, r.get("ghigh_mv", 1e3) - GHIGH_MV.get(corner, GHIGH_OTHER_MV)) / 20
    return power + bad, power, bad


def evaluate(tag, x, models):
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(lambda c: run(tag, x, models, c), CORNERS))
    return score(results), results


def main():
    spec = json.loads(sys.argv[1])
    models, x = spec["models"], [float(w) for s in spec["start"] for w in s]
    tag = os.environ.get("TAG", "b")
    rng = random.Random(int(os.environ.get("SEED", "1")))
    (best, power, bad), res = evaluate(tag, x, models)
    print(f"start cost {best:.3f} power {power:.2f} bad {bad:.2f} {[round(v, 1) for v in x]}", flush=True)
    sigma = 0.15
    for it in range(int(os.environ.get("ITER", "100"))):
        trial = [v * math.exp(sigma * rng.gauss(0, 1)) if rng.random() < 0.5 else v for v in x]
        (c, p, b), r = evaluate(tag, trial, models)
        if c < best:
            best, x, res = c, trial, r
            sigma = min(0.4, sigma * 1.5)
            print(f"it {it} cost {c:.3f} power {p:.2f} bad {b:.2f} {[round(v, 1) for v in x]}", flush=True)
        else:
            sigma = max(0.03, sigma * 0.92)
    print("best", json.dumps({"models": models, "x": [round(v, 2) for v in x]}))
    for c, r in zip(CORNERS, res):
        print(f"  {c:11s} " + " ".join(f"{k} {v:.1f}" for k, v in r.items()))


if __name__ == "__main__":
    main()
