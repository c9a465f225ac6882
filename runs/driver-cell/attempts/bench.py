#!/usr/bin/env python3
"""The driver's own benches on any driver netlist (NET=file), through signoff sim in a scratch project."""
import json, re, shutil, subprocess, sys, tempfile
from pathlib import Path
ROOT = Path(__file__).resolve().parents[3]
STRIP = 0.29
BASE = {
 "XE1": ("pfet_01v8", 1.0, 2, 0.15), "XE3": ("pfet_01v8", 1.0, 2, 0.15),
 "XE2": ("nfet_01v8", 1.0, 2, 0.15), "XE4": ("nfet_01v8", 1.0, 2, 0.15),
 "XH": ("pfet_01v8", 5.0, 120, 0.25), "XCV": ("nfet_01v8", 5.0, 40, 4.0),
 "XPB": ("pfet_01v8_lvt", 10.5, 2, 0.35), "XNB": ("nfet_01v8_lvt", 7.5, 2, 0.15),
 "XP1": ("pfet_01v8_lvt", 5.0, 6, 0.35), "XN1": ("nfet_01v8_lvt", 7.5, 2, 0.15),
 "XP2": ("pfet_01v8", 5.0, 6, 0.15), "XN2": ("nfet_01v8_lvt", 3.75, 4, 0.15),
 "XP3": ("pfet_01v8", 5.0, 16, 0.15), "XN3": ("nfet_01v8_lvt", 6.25, 4, 0.15),
 "XP4": ("pfet_01v8", 5.0, 40, 0.15), "XN4": ("nfet_01v8_lvt", 5.0, 12, 0.15),
 "XGD": ("nfet_01v8", 1.0, 2, 0.15), "XVD": None,
 "XHF": None, "XHS": None, "XHR": None, "XHN": ("nfet_01v8", 1.0, 2, 0.15), "XHU": ("pfet_01v8", 1.0, 2, 0.15), "XHB": ("nfet_01v8", 0.42, 1, 4.0), "XCF": None, "XEI1": ("pfet_01v8", 1.0, 2, 0.15), "XEI2": ("nfet_01v8", 0.5, 2, 0.15),
 "cin": 10.0, "rb": (0.35, 0.7), "rs": (0.35, 5.0), "wire": {},
}
def mos(name, d, g, s, b, a):
    model, f, n, l = a
    ar, pe = f*STRIP/2, f+STRIP
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l:g} W={f:g} nf=1 ad={ar:g} as={ar:g} pd={pe:g} ps={pe:g} mult={n} m={n}\n"
def netlist(sp):
    st = sorted(int(k[2:]) for k in sp if re.fullmatch(r"XP\d+", k) and sp[k])
    nets = [f"N{i}" for i in st] + ["G"]
    F = "VFRONT" if sp.get("XHF") else "VDRV"
    L = [".subckt classe_driver RFIN EN READY VDD G VSS\n",
      mos("XA1","OFF","EN","VDD","VDD",sp["XE1"]), mos("XA3","OFF","READY","VDD","VDD",sp["XE3"]),
      mos("XA2","NS","EN","VSS","VSS",sp["XE2"]), mos("XA4","OFF","READY","NS","VSS",sp["XE4"]),
      *( [f"XRS RAMP HG VSS sky130_fd_pr__res_high_po W={sp['rs'][0]:g} L={sp['rs'][1]:g} mult=1 m=1\n",
          mos("XHN","RAMP","READY","VSS","VSS",sp["XHN"]), mos("XHU","HG","EN","VDD","VDD",sp["XHU"]),
          mos("XHR","HG","HG","VDD","VDD",sp["XHR"]), mos("XHB","HG","EN","VSS","VSS",sp["XHB"])]
         if sp.get("XHR") else
         [f"XRS OFF HG VSS sky130_fd_pr__res_high_po W={sp['rs'][0]:g} L={sp['rs'][1]:g} mult=1 m=1\n"]),
      mos("XH","VDRV","HG","VDD","VDD",sp["XH"]), mos("XCV","VSS","VDRV","VSS","VSS",sp["XCV"]),
      f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={sp['cin']:g} L={sp['cin']:g} MF=1 m=1\n",
      f"XRB N1 NB VSS sky130_fd_pr__res_high_po W={sp['rb'][0]:g} L={sp['rb'][1]:g} mult=1 m=1\n",
      mos("XPB","NB","NB",F,F,sp["XPB"]), mos("XNB","NB","NB","VSS","VSS",sp["XNB"])]
    if sp.get("XHF"):
        L += [mos("XE1","ENB","EN","VDD","VDD",sp["XEI1"]), mos("XE2","ENB","EN","VSS","VSS",sp["XEI2"]),
              mos("XHF","VFRONT","ENB","VDD","VDD",sp["XHF"])]
        if sp.get("XCF"): L.append(mos("XCF","VSS","VFRONT","VSS","VSS",sp["XCF"]))
    for i,(a,y) in zip(st, zip(nets, nets[1:])):
        sup = "VDRV" if y == "G" else F
        L.append(mos(f"XP{i}",y,a,sup,sup,sp[f"XP{i}"])); L.append(mos(f"XN{i}",y,a,"VSS","VSS",sp[f"XN{i}"]))
    L.append(mos("XGD","G","OFF","VSS","VSS",sp["XGD"]))
    if sp.get("XVD"): L.append(mos("XVD","VDRV",sp.get("vdg","OFF"),"VSS","VSS",sp["XVD"]))
    if sp.get("XHS"): L.append(mos("XHS","HG","VDRV","VSS","VSS",sp["XHS"]))
    if sp.get("cm"): L.append(f"XCM VDRV HG sky130_fd_pr__cap_mim_m3_1 W={sp['cm']:g} L={sp['cm']:g} MF=1 m=1\n")
    for k,(net,c) in enumerate(sp["wire"].items()): L.append(f"CW{k} {net} VSS {c}\n")
    return "".join(L)+".ends\n"
CONF = '''include = "signoff/classe_driver.limits.toml"
name = "classe_driver"
[[cell]]
name = "classe_driver"
layout = ""
schematic = "build/netlist/classe_driver.spice"
ports = "RFIN EN READY VDD G VSS"
[[cell]]
name = "cas_400_760_gl"
layout = ""
schematic = "build/netlist/cas_400_760_gl.spice"
ports = "D G GC S B"
[spice]
init = ["set num_threads=1"]
options = "klu"
[[bench]]
name = "drive"
deck = "benches/drive.sp"
post = "python3 benches/drive.py"
as_printed = ["glow_mv", "ghigh_mv"]
[[bench]]
name = "ready"
deck = "benches/ready.sp"
post = "python3 benches/ready.py"
as_printed = ["g_ready_low_mv"]
[[bench]]
name = "hold"
deck = "benches/hold.sp"
as_printed = ["g_hold_mv"]
[[bench]]
name = "driver_rest"
deck = "benches/driver_rest.sp"
as_printed = ["vg_rest_mv", "idrain_ua"]
[[bench]]
name = "driver_off"
deck = "benches/driver_off.sp"
as_printed = ["ioff_ua", "vg_off_mv"]
'''
def variant(changes):
    sp = dict(BASE); sp["wire"] = dict(BASE["wire"])
    for k, v in changes.items():
        if k in ("cin","cm","vdg"): sp[k] = v
        elif k in ("rb","rs"): sp[k] = tuple(v)
        elif k == "wire": sp["wire"].update(v)
        elif k == "drop": 
            for s in v: sp.pop(f"XP{s}"); sp.pop(f"XN{s}")
        elif v is None: sp[k] = None
        elif isinstance(v, dict):
            m,f,n,l = sp[k]; sp[k] = (v.get("model",m), v.get("w",f), v.get("n",n), v.get("l",l))
        else: sp[k] = tuple(v)
    return sp
def run(changes, benches, corners, keep=False, pair=None, text=None):
    work = Path(tempfile.mkdtemp(prefix="dx."))
    shutil.copytree(ROOT/"benches", work/"benches")
    (work/"signoff").mkdir(); shutil.copy(ROOT/"signoff/classe_driver.limits.toml", work/"signoff")
    (work/"signoff/classe_driver.toml").write_text(CONF)
    (work/"build/netlist").mkdir(parents=True)
    (work/"build/netlist/classe_driver.spice").write_text(text or netlist(variant(changes)))
    shutil.copy(pair or ROOT/"build/netlist/cas_400_760_gl.spice", work/"build/netlist/cas_400_760_gl.spice")
    out = {}
    procs = []
    for b in benches:
        procs.append((b, subprocess.Popen(["signoff","sim","signoff/classe_driver.toml",b,"--schematic","--corner",",".join(corners)],
                     cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for b, p in procs:
        text = p.communicate()[0]
        for c in corners:
            m = re.search(rf"^{b} {c}: (.*)$", text, re.M)
            out[(b,c)] = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", m.group(1))) if m else {"error": text[-600:]}
    if not keep: shutil.rmtree(work)
    else: print("# kept", work)
    return out
if __name__ == "__main__":
    ch = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}
    benches = sys.argv[2].split(",") if len(sys.argv) > 2 else ["drive"]
    corners = sys.argv[3].split(",") if len(sys.argv) > 3 else ["ss_lv_cold","ss_lv_hot","ff_lv_hot","tt"]
    import os
    r = run(ch, benches, corners, keep="--keep" in sys.argv, text=open(os.environ["NET"]).read() if os.environ.get("NET") else None)
    want = ["pdrv_mw","duty_pct","trise_ps","tfall_ps","ghigh_mv","glow_mv","tau_periods","g_ready_low_mv","g_hold_mv","idd_hold_ua","ramp_periods","vcas_start_v","vcas_settled_v","vg_rest_mv","idrain_ua","ioff_ua","vg_off_mv","error"]
    for (b,c), v in r.items():
        print(b, c, " ".join(f"{k}={v[k]}" for k in want if k in v))
