"""The ideal gate drive's power at ff, 1.35 V, 125 C from the switch's charge, for ideal.py to agree with."""

import re
import subprocess
import sys

import study

CORNER = "ff_lv_hot"
W_UM, L_UM = 400.0, 0.15           # thin switch of cas_400_760
F0 = 2.44e9
EPS_OX = 3.9 * 8.854e-12           # F/m


def model_card():
    """toxe, cgso, cgdo and the threshold of one 5 um finger, as ngspice reads the kit's model."""
    process, vdd, temp, rescap = study.CORNERS[CORNER]
    folder = study.WORK / "hand"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    (folder / "run.sp").write_text(
        "model card\n" + study.models(process, rescap) + f".temp {temp}\nVd d 0 0.05\nVg g 0 {vdd}\n"
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1\n.control\nop\n"
        "showmod m.x1.msky130_fd_pr__nfet_01v8 : toxe cgso cgdo\nshow m.x1.msky130_fd_pr__nfet_01v8 : vth\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    card = {k: float(v) for k, v in re.findall(r"^\s+(toxe|cgso|cgdo|vth)\s+(\S+)$", out, re.M)}
    if set(card) != {"toxe", "cgso", "cgdo", "vth"}:
        sys.exit(f"hand.py: the model card gave {sorted(card)}")
    return card, vdd


def gate_wiring():
    """The extracted pair's capacitance on G: to MID, and to the nets that stay put."""
    to_mid, fixed = 0.0, 0.0
    for a, b, c in re.findall(r"^C\S* (\S+) (\S+) (\S+)$", study.PAIR.read_text(), re.M):
        if "G" in (a, b):
            other = b if a == "G" else a
            if other == "mid":
                to_mid += float(c)
            else:
                fixed += float(c)
    if not to_mid or not fixed:
        sys.exit(f"hand.py: no capacitance on G in {study.PAIR} (to MID {to_mid}, elsewhere {fixed})")
    return to_mid, fixed


if __name__ == "__main__":
    card, vdd = model_card()
    mid_swing = float(sys.argv[1])  # MID's swing in the ideal run, V (ideal.py: mid_max - mid_min)
    to_mid, fixed = gate_wiring()
    w, l = W_UM * 1e-6, L_UM * 1e-6
    cox = EPS_OX / card["toxe"]
    q = {"channel": cox * w * l * (vdd - card["vth"]),
         "overlaps": (card["cgso"] + card["cgdo"]) * w * vdd,
         "miller": (card["cgdo"] * w + to_mid) * mid_swing,
         "wiring": fixed * vdd}
    for part, charge in q.items():
        print(f"{part:9s} {1e12 * charge:.3f} pC")
    print(f"vth {card['vth']:.3f} V  cox {1e3 * cox:.2f} fF/um2")
    print(f"pgate_mw = {1e3 * vdd * sum(q.values()) * F0:.2f}")
