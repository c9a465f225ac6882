"""Driver variants in the drive bench, with the supply current of each stage apart."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WORK = ROOT / "build" / "driver-power"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PAIR = ROOT / "build/driver-power/extracted/cas_400_760.spice"   # capacitance only, see README.md

CORNERS = {
    "tt": ("tt", 1.5, 27, "typical"),
    "tt_lv_cold": ("tt", 1.35, -40, "typical"), "tt_lv_hot": ("tt", 1.35, 125, "typical"),
    "tt_hv_cold": ("tt", 1.65, -40, "typical"), "tt_hv_hot": ("tt", 1.65, 125, "typical"),
    "ss_lv_cold": ("ss", 1.35, -40, "high"), "ss_lv_hot": ("ss", 1.35, 125, "high"),
    "ss_hv_cold": ("ss", 1.65, -40, "high"), "ss_hv_hot": ("ss", 1.65, 125, "high"),
    "ff_lv_cold": ("ff", 1.35, -40, "low"), "ff_lv_hot": ("ff", 1.35, 125, "low"),
    "ff_hv_cold": ("ff", 1.65, -40, "low"), "ff_hv_hot": ("ff", 1.65, 125, "low"),
}


sys.path.insert(0, str(HERE.parent / "driver-study"))
from run import models  # noqa: E402  the kit's model files, as signoff sim includes them


def mos(name, d, g, s, b, model, w, l, finger=5.0):
    # fingers of about FINGER um, each with half of a 0.29 um shared strip on either side, as the cell draws them
    nf = max(1, round(w / finger))
    wf = w / nf
    strip = 0.29
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={wf:.4g} nf=1 mult={nf} m={nf} "
            f"ad={wf * strip / 2:.4g} as={wf * strip / 2:.4g} pd={wf + strip:.4g} ps={wf + strip:.4g}\n")


def driver(v):
    """v: dict of sizes.  Stage k's pfets take their supply through VS{k}, for the breakdown."""
    t = ".subckt classe_driver RFIN EN VDD G VSS\n"
    t += mos("E1", "ENB", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.15, 1)
    t += mos("E2", "ENB", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.15, 0.5)
    t += mos("H", "VDRV", "ENB", "VDD", "VDD", "pfet_01v8", v.get("header", 600), 0.25)
    t += mos("CV", "VSS", "VDRV", "VSS", "VSS", "nfet_01v8", v.get("decap", 200), 4)
    c = v.get("cin", 10)
    t += f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1\n"
    t += f"XRB N1 NB VSS sky130_fd_pr__res_high_po W=0.35 L={v.get('rb', 0.7)} mult=1\n"
    rp, rn = v["rep"]
    t += "VS0 VDRV S0 0\n"
    t += mos("PB", "NB", "NB", "S0", "VDRV", "pfet_01v8_lvt", rp, 0.35, min(rp, 5.25))
    t += mos("NB", "NB", "NB", "VSS", "VSS", "nfet_01v8_lvt", rn, 0.15, min(rn, 7.5))
    nodes = ["N1", "N2", "N3", "N4", "N5", "N6", "N7"]
    stages = v["stages"]
    for k, (wp, wn, pm, nm) in enumerate(stages):
        out = "G" if k == len(stages) - 1 else nodes[k + 1]
        lp = 0.35 if pm == "pfet_01v8_lvt" else v.get("lp", 0.15)
        t += f"VS{k + 1} VDRV S{k + 1} 0\n"
        t += mos(f"P{k + 1}", out, nodes[k], f"S{k + 1}", "VDRV", pm, wp, lp)
        t += mos(f"N{k + 1}", out, nodes[k], "VSS", "VSS", nm, wn, 0.15)
    for node, cap in v.get("wire", {}).items():
        t += f"CW{node} {node} VSS {cap}\n"
    t += mos("GD", "G", "ENB", "VSS", "VSS", "nfet_01v8", 2, 0.15, 1)
    return t + ".ends\n"


DRIVE = """
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Xdrv rfin en vddp g 0 classe_driver
Vgc gc 0 {vdd + 0.75}
Vpa pa 0 {vdd}
Lf pa f1 3.45n
Rf f1 d {2 * 3.14159265 * f0 * 3.45n / qind}
Cs d 0 44f
C0 d o1 0.466p
L0 o1 o2 6.52n
R0 o2 load {2 * 3.14159265 * f0 * 6.52n / qind}
Rl load 0 50
Xpair d g gc 0 0 cas_400_760
.csparam period = {1 / f0}
.csparam vsupply = {vdd}
.control
let t1 = SETTLE * period
let t2 = (SETTLE + MEASURE) * period
let tstep = period / STEP
tran $&tstep $&t2 0 $&tstep
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let pdrv_mw = -1e3 * vsupply * idd
echo "pdrv_mw = $&pdrv_mw"
STAGES
NODES
meas tran gmin min v(g) from=$&t1 to=$&t2
meas tran gmax max v(g) from=$&t1 to=$&t2
let vh = vsupply / 2
let v20 = gmin + 0.2 * (gmax - gmin)
let v80 = gmin + 0.8 * (gmax - gmin)
meas tran up when v(g)=$&vh rise=RISE
meas tran down when v(g)=$&vh fall=1 td=$&up
let duty_pct = 100 * (down - up) / period
meas tran r20 when v(g)=$&v20 rise=RISE
meas tran r80 when v(g)=$&v80 rise=1 td=$&r20
meas tran f80 when v(g)=$&v80 fall=RISE
meas tran f20 when v(g)=$&v20 fall=1 td=$&f80
let trise_ps = 1e12 * (r80 - r20)
let tfall_ps = 1e12 * (f20 - f80)
let glow_mv = 1e3 * gmin
let ghigh_mv = 1e3 * (vsupply - gmax)
echo "duty_pct = $&duty_pct"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "glow_mv = $&glow_mv"
echo "ghigh_mv = $&ghigh_mv"
.endc
.end
"""

REST = """
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Rsrc rfin 0 50
Xdrv rfin en vddp g 0 classe_driver
Vgc gc 0 {vdd}
Vd d 0 {vdd}
Xpair d g gc 0 0 cas_400_760
.control
op
let vg_rest_mv = 1e3 * v(g)
let idrain_ua = -1e6 * i(Vd)
let idriver_ua = -1e6 * i(Vdd)
let vn1 = v(xdrv.n1)
let vn2 = v(xdrv.n2)
echo "vg_rest_mv = $&vg_rest_mv"
echo "idrain_ua = $&idrain_ua"
echo "idriver_ua = $&idriver_ua"
echo "vn1 = $&vn1"
echo "vn2 = $&vn2"
.endc
.end
"""


def run(name, v, corner, bench="drive"):
    process, vdd, temp, rescap = CORNERS[corner]
    folder = WORK / name / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = DRIVE if bench == "drive" else REST
    stages = "".join(f"meas tran i{k} avg i(v.xdrv.vs{k}) from=$&t1 to=$&t2\nlet p{k}_mw = 1e3 * vsupply * i{k}\n"
                     f'echo "p{k}_mw = $&p{k}_mw"\n' for k in range(len(v["stages"]) + 1))
    body = body.replace("STAGES", stages).replace("RISE", str(int(os.environ.get("SETTLE", "40")) + int(os.environ.get("MEASURE", "20")) // 2))
    body = body.replace("STEP", os.environ.get("STEP", "200"))
    body = body.replace("SETTLE", os.environ.get("SETTLE", "40")).replace("MEASURE", os.environ.get("MEASURE", "20"))
    probe = lambda n: "v(g)" if n == "g" else f"v(xdrv.{n})"
    nodes = "".join(f"meas tran {n}lo min {probe(n)} from=$&t1 to=$&t2\nmeas tran {n}hi max {probe(n)} from=$&t1 to=$&t2\n"
                    f"meas tran {n}av avg {probe(n)} from=$&t1 to=$&t2\n"
                    f"let {n}b = {probe(n)} gt vsupply / 2\nmeas tran {n}du avg {n}b from=$&t1 to=$&t2\n"
                    f'echo "{n}lo = $&{n}lo"\necho "{n}hi = $&{n}hi"\necho "{n}du = $&{n}du"\n'
                    for n in ["n1", "n2", "n3", "n4", "n5", "n6"][:len(v["stages"])] + ["g"] if os.environ.get("NODES"))
    body = body.replace("NODES", nodes)
    text = (f"{name} {bench}\n" + models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
            f".param qind=30\n.include {PAIR}\n" + driver(v) + body)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return {k: float(x) for k, x in re.findall(r"^(\w+) = ([-\d.e+]+)", out.stdout, re.M)}


def sweep(variants, corners, bench="drive", workers=7):
    jobs = [(n, v, c) for n, v in variants.items() for c in corners]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda j: run(*j, bench=bench), jobs))
    for (n, v, c), f in zip(jobs, results):
        print(f"{n:8s} {c:11s} " + "  ".join(f"{k} {x:7.2f}" for k, x in f.items()), flush=True)
    return results


if __name__ == "__main__":
    variants = json.loads(Path(sys.argv[1]).read_text())
    only = sys.argv[3].split(",") if len(sys.argv) > 3 else list(CORNERS)
    sweep(variants, only, bench=sys.argv[2] if len(sys.argv) > 2 else "drive")
