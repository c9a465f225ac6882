"""Candidate redraws of the stage-size pair: drawn, extracted with R and C, and benched for their
gate paths, on-resistance and drain charge beside cas_400_760."""

import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "driver-power"))
import study  # noqa: E402
from wicpa import build, schematic  # noqa: E402
from wicpa.primitives import CascodePair  # noqa: E402

WORK = ROOT / "build" / "pair-redraw"
CONFIG = """include = "signoff/primitives.limits.toml"
name = "primitives"
[library]
cells = {cells}
layout = "build/pair-redraw/gds/{{cell}}.gds"
schematic = "build/pair-redraw/netlist/{{cell}}.spice"
parasitics = "rc"
"""
CORNERS = ("tt", "ss_lv_hot", "ff_hv_cold")
BENCH = """{name}
.param vds = 0.05
.param vgc = {{vdd + 0.55}}
.param vtop = {{3.6 * vdd}}
* gate paths: one port driven at f0, switch on, DRAIN at 50 mV
Vg g 0 {{vdd}}
Vgc gc 0 {{vgc}}
Vd d 0 {{vds}}
Xg d gx gc 0 0 {cell}
Vgx gx 0 dc {{vdd}} ac 1
Xc d g gcx 0 0 {cell}
Vgcx gcx 0 dc {{vgc}} ac 1
* on-resistance, G = GC = vdd
Xr dr g g 0 0 {cell}
Vr dr 0 {{vds}}
.csparam fc = {{f0}}
.control
op
let ron = 0.05 / (-i(Vr))
echo "ron_ohm = $&ron"
ac lin 1 $&fc $&fc
let rg = real(1 / (-i(Vgx)))
let rgc = real(1 / (-i(Vgcx)))
echo "rg_ohm = $&rg"
echo "rgc_ohm = $&rgc"
.endc
.end
"""
CHARGE = """{name} charge
.param vtop = {{3.6 * vdd}}
Vgc gc 0 {{vdd + 0.55}}
X1 d 0 gc 0 0 {cell}
Vd d 0 pwl(0 0 1n {{vtop}})
.control
tran 1p 1n
let q = -integ(i(Vd))
let c = q[length(q) - 1] / v(d)[length(q) - 1]
let c_pf = 1e12 * c
echo "cdrain_pf = $&c_pf"
.endc
.end
"""


def draw(name, params):
    pair = CascodePair(**params)
    build.write(pair.draw(name), WORK)
    schematic.write(name, "CascodePair", params, WORK / "netlist")
    return pair


def extract(cells):
    (WORK / "cands.toml").write_text(CONFIG.format(cells=json.dumps(cells)))
    for cell in cells:
        out = subprocess.run(["signoff", "extract", str(WORK / "cands.toml"), cell], cwd=ROOT, capture_output=True, text=True)
        if f"build/extracted/{cell}.spice" not in out.stdout:
            sys.exit(f"explore: extraction of {cell} failed:\n{out.stdout[-1500:]}{out.stderr[-1500:]}")


def bench(cell, corner):
    process, vdd, temp, rescap = study.CORNERS[corner]
    folder = WORK / "runs" / cell / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    head = study.models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n.include {ROOT}/build/extracted/{cell}.spice\n"
    found = {}
    for deck in (BENCH, CHARGE):
        title, body = deck.format(name=cell, cell=cell).split("\n", 1)
        (folder / "run.sp").write_text(title + "\n" + head + body)
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900).stdout
        found.update({k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)})
    return found


if __name__ == "__main__":
    candidates = json.loads(Path(sys.argv[1]).read_text())
    # an entry without parameters is a primitive cell, extracted by signoff from its own build
    drawn = [name for name, params in candidates.items() if params]
    for name in drawn:
        draw(name, candidates[name])
    extract(drawn)
    jobs = [(n, c) for n in candidates for c in CORNERS]
    with ThreadPoolExecutor(3) as pool:
        for (n, c), f in zip(jobs, pool.map(lambda j: bench(*j), jobs)):
            print(f"{n:16s} {c:11s} " + " ".join(f"{k} {v:.3f}" for k, v in f.items()), flush=True)
