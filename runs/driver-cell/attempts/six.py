import sys, json
def mos(name, d, g, s, b, model, w, n, l):
    ar, pe = w*0.29/2, w+0.29
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w} nf=1 ad={ar:g} as={ar:g} pd={pe:g} ps={pe:g} mult={n} m={n}\n"
cfg = json.loads(sys.argv[2]) if len(sys.argv) > 2 else {}
stages = cfg.get("stages", [
  ("pfet_01v8_lvt", 5, 4, 0.35, "nfet_01v8_lvt", 5, 2),
  ("pfet_01v8_lvt", 5, 6, 0.35, "nfet_01v8_lvt", 7.5, 2),
  ("pfet_01v8", 5, 10, 0.15, "nfet_01v8", 5, 5),
  ("pfet_01v8", 5, 16, 0.15, "nfet_01v8", 5, 8),
  ("pfet_01v8", 5, 30, 0.15, "nfet_01v8", 5, 15),
  ("pfet_01v8", 5, 50, 0.15, "nfet_01v8", 5, 25)])
rfb = cfg.get("rfb", 3); roff = cfg.get("roff", 200); roffm = cfg.get("roffm", "res_high_po"); roffto = cfg.get("roffto", "VSS")
cin = cfg.get("cin", 22)
wire = cfg.get("wire", 25e-15)
n = len(stages)
nets = [f"N{i+1}" for i in range(n)] + ["G"]
L = [".subckt classe_driver RFIN EN READY VDD G VSS\n",
 mos("XE1","ENB","EN","VDD","VDD","pfet_01v8",1,2,0.15), mos("XE2","ENB","EN","VSS","VSS","nfet_01v8",0.5,2,0.15),
 mos("XHF","VFRONT","ENB","VDD","VDD","pfet_01v8",5,cfg.get("hf",80),0.25), mos("XCF","VSS","VFRONT","VSS","VSS","nfet_01v8",5,16,4),
 mos("XA1","OFF","EN","VDD","VDD","pfet_01v8",1,2,0.15), mos("XA2","OFF","READY","VDD","VDD","pfet_01v8",1,2,0.15),
 mos("XA3","NS","EN","VSS","VSS","nfet_01v8",1,2,0.15), mos("XA4","OFF","READY","NS","VSS","nfet_01v8",1,2,0.15),
 "XRS OFF HG VSS sky130_fd_pr__res_high_po W=0.35 L=1 mult=1 m=1\n",
 "XCM HG VDRV sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1\n",
 mos("XH","VDRV","HG","VDD","VDD","pfet_01v8",5,160,0.2), mos("XCV","VSS","VDRV","VSS","VSS","nfet_01v8",5,80,4),
 mos("XVD","VDRV","HG","VSS","VSS","nfet_01v8",1,4,0.15),
 f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={cin} L={cin} MF=1 m=1\n",
 f"XRB N2 N1 VSS sky130_fd_pr__res_high_po W=0.35 L={rfb} mult=1 m=1\n",
 f"XROFF N1 {roffto} VSS sky130_fd_pr__{roffm} W=0.35 L={roff} mult=1 m=1\n",
 mos("XN1H","N1","OFF","VSS","VSS","nfet_01v8",1,2,0.15), mos("XGD","G","OFF","VSS","VSS","nfet_01v8",1,2,0.15)]
for i, (pm, pw, pn, pl, nm, nw, nn) in enumerate(stages):
    sup = "VDRV" if i == n - 1 else "VFRONT"
    L.append(mos(f"XP{i+1}", nets[i+1], nets[i], sup, sup, pm, pw, pn, pl))
    L.append(mos(f"XN{i+1}", nets[i+1], nets[i], "VSS", "VSS", nm, nw, nn, 0.15))
for k, net in enumerate(nets[1:]):
    L.append(f"CW{k} {net} VSS {wire if net != 'G' else 66e-15}\n")
L.append("CWV VFRONT VSS 200f\nCWD VDRV VSS 500f\n")
open(sys.argv[1], "w").write("".join(L) + ".ends\n")
