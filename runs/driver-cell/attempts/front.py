import sys, json
def mos(name, d, g, s, b, model, w, n, l):
    ar, pe = w*0.29/2, w+0.29
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w} nf=1 ad={ar:g} as={ar:g} pd={pe:g} ps={pe:g} mult={n} m={n}\n"
c = {"pb": ("pfet_01v8_lvt",10.5,2,0.35), "nb": ("nfet_01v8_lvt",7.5,2),
     "p1": ("pfet_01v8_lvt",5,6,0.35), "n1": ("nfet_01v8_lvt",7.5,2),
     "p2": ("pfet_01v8_lvt",5,8,0.35), "n2": ("nfet_01v8_lvt",5,4),
     "p3": ("pfet_01v8_lvt",5,16,0.35), "n3": ("nfet_01v8_lvt",5,8),
     "p4": ("pfet_01v8",5,50,0.15), "n4": ("nfet_01v8_lvt",5,12),
     "rb": 0.7, "cin": 10, "hf": 80, "bias": "replica", "rfb": 2, "roff": 30, "roffm": "res_xhigh_po",
     "wire": {"N1": 29e-15, "NB": 18e-15, "N2": 22e-15, "N3": 33e-15, "N4": 63e-15, "G": 66e-15, "VFRONT": 200e-15, "VDRV": 500e-15, "HG": 132e-15, "OFF": 28e-15, "ENB": 52e-15}}
c.update(json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
L = [".subckt classe_driver RFIN EN READY VDD G VSS\n",
 mos("XE1","ENB","EN","VDD","VDD","pfet_01v8",1,2,0.15), mos("XE2","ENB","EN","VSS","VSS","nfet_01v8",0.5,2,0.15),
 mos("XHF","VFRONT","ENB","VDD","VDD","pfet_01v8",5,c["hf"],0.25), mos("XCF","VSS","VFRONT","VSS","VSS","nfet_01v8",5,16,4),
 mos("XA1","OFF","EN","VDD","VDD","pfet_01v8",1,2,0.15), mos("XA2","OFF","READY","VDD","VDD","pfet_01v8",1,2,0.15),
 mos("XA3","NS","EN","VSS","VSS","nfet_01v8",1,2,0.15), mos("XA4","OFF","READY","NS","VSS","nfet_01v8",1,2,0.15),
 "XRS OFF HG VSS sky130_fd_pr__res_high_po W=0.35 L=1 mult=1 m=1\n",
 "XCM HG VDRV sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1\n",
 mos("XH","VDRV","HG","VDD","VDD","pfet_01v8",5,160,0.2), mos("XCV","VSS","VDRV","VSS","VSS","nfet_01v8",5,80,4),
 mos("XVD","VDRV","HG","VSS","VSS","nfet_01v8",1,4,0.15),
 f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={c['cin']} L={c['cin']} MF=1 m=1\n",
 mos("XN1H","N1","OFF","VSS","VSS","nfet_01v8",1,2,0.15), mos("XGD","G","OFF","VSS","VSS","nfet_01v8",1,2,0.15),
 mos("XP1","N2","N1","VFRONT","VFRONT",*c["p1"]), mos("XN1","N2","N1","VSS","VSS",*c["n1"],0.15),
 mos("XP2","N3","N2","VFRONT","VFRONT",*c["p2"]), mos("XN2","N3","N2","VSS","VSS",*c["n2"],0.15),
 mos("XP3","N4","N3","VFRONT","VFRONT",*c["p3"]), mos("XN3","N4","N3","VSS","VSS",*c["n3"],0.15),
 mos("XP4","G","N4","VDRV","VDRV",*c["p4"]), mos("XN4","G","N4","VSS","VSS",*c["n4"],0.15)]
if c["bias"] == "replica":
    L += [f"XRB N1 NB VSS sky130_fd_pr__res_high_po W=0.35 L={c['rb']} mult=1 m=1\n",
          mos("XPB","NB","NB","VFRONT","VFRONT",*c["pb"]), mos("XNB","NB","NB","VSS","VSS",*c["nb"],0.15)]
else:
    L += [f"XRB N2 N1 VSS sky130_fd_pr__res_high_po W=0.35 L={c['rfb']} mult=1 m=1\n",
          f"XROFF N1 VSS VSS sky130_fd_pr__{c['roffm']} W=0.35 L={c['roff']} mult=1 m=1\n"]
    c["wire"].pop("NB", None)
for k, (net, cap) in enumerate(c["wire"].items()):
    L.append(f"CW{k} {net} VSS {cap}\n")
open(sys.argv[1], "w").write("".join(L) + ".ends\n")
