#!/usr/bin/env python3
"""Wiring resistance of cas_40_80: hand figure against the extracted netlist at tt."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
EXTRACTED = os.path.join(ROOT, "build", "extracted", "cas_40_80.spice")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# sky130A.tech, section extract, style ngspice(): ohm per square, ohm per cut
SHEET = {"ndiff": 120.0, "mvndiff": 114.0, "li": 12.8, "metal1": 0.125, "metal2": 0.125}
CUT = {"licon": 185.0, "mcon": 9.3, "via1": 4.5}

# cas_40_80 as drawn (um)
FINGER_W = 5.0
LICONS, MCONS = 14, 13                 # cuts in one strip
LICON_Y = [0.29 + 0.34 * k for k in range(LICONS)]   # cut centres along the strip
MCON_Y = [0.34 + 0.36 * k for k in range(MCONS)]
LI_W = 0.17
GATE_TO_CONTACT = 0.14                 # gate edge to the contact column's centre
M1_FINGER_W = 0.23
M1_SPAN = 4.32                         # first to last mcon of a strip
M1_TO_COMB = 0.90                      # last mcon to the comb's edge
STRAP_W = 0.82                         # comb, metal1 and metal2 over the same box
PORT_RUN = 3.705                       # a sub-array's centre to the port at the strap's centre
VIA1_CUTS = {"S": 58, "D": 76}

# fingers and the fingers each strip serves, for both sub-arrays
SWITCH_N, CASCODE_N = 8, 16
STRIPS = {
    "switch source (S)": (SWITCH_N, "ndiff", [1, 2, 1] * 2),
    "switch drain (MID)": (SWITCH_N, "ndiff", [2, 2] * 2),
    "cascode source (MID)": (CASCODE_N, "mvndiff", [1, 2, 2, 2, 1] * 2),
    "cascode drain (D)": (CASCODE_N, "mvndiff", [2, 2, 2, 2] * 2),
}


def hand(end_strip=None):
    """Series wiring in ohm. END_STRIP, when given, is the whole resistance of a one-finger end strip."""
    m1 = SHEET["metal1"] / M1_FINGER_W * (M1_TO_COMB + M1_SPAN / 3)

    # li run from each licon to its nearest mcon, taken centre to centre, so an upper bound
    offsets = [min(abs(y - m) for m in MCON_Y) for y in LICON_Y]
    licon_li = 1 / sum(1 / (CUT["licon"] + SHEET["li"] * d / LI_W) for d in offsets)
    li = licon_li - CUT["licon"] / LICONS
    strip = licon_li + CUT["mcon"] / MCONS + m1
    rows = []

    # each finger's own diffusion, then the strip's cuts and metal1 finger, weighted by current squared
    for name, (fingers, diff, served) in STRIPS.items():
        side = SHEET[diff] * GATE_TO_CONTACT / FINGER_W
        power = sum(n * n * strip + n * side for n in served)
        if end_strip:
            ends = served.count(1)
            power += ends * (end_strip[diff] - strip - side)
        rows.append((name, f"{side:.2f} a finger + {strip:.2f} a strip", power / fingers ** 2))

    # straps: via1 to the metal2 port, then half the current each way along both metals
    along = SHEET["metal1"] * SHEET["metal2"] / (SHEET["metal1"] + SHEET["metal2"]) / STRAP_W * PORT_RUN / 2
    for net, cuts in VIA1_CUTS.items():
        rows.append((f"strap {net}", f"via1 {CUT['via1'] / cuts:.3f} + along {along:.3f}",
                     CUT["via1"] / cuts + along))
    if end_strip is None:
        print("hand figure (ohm)")
        print(f"  strip: licon {CUT['licon'] / LICONS:.3f}  li {li:.3f}  mcon {CUT['mcon'] / MCONS:.3f}  "
              f"metal1 {m1:.3f}")
        for name, detail, value in rows:
            print(f"  {name:22s} {detail:34s} {value:7.3f}")
    return sum(r[2] for r in rows)


def deck(scale_of):
    """The bench's pair and its bare reference, with each wiring resistor scaled per net."""
    lines = []
    for line in open(EXTRACTED):
        m = re.match(r"(R\S+) (\S+) (\S+) (\S+)$", line.strip())
        if m:
            net = m.group(2).split("__")[0]
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {float(m.group(4)) * scale_of(net):g}\n"
        lines.append(line)
    header = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in ("continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
                 "continuous/models_global", "continuous/models_fet", "corners/tt"):
        header.append(f".include {MODELS}/{name}.spice")
    return "\n".join(["* cas_40_80 wiring at tt, 27 C, 1.5 V"] + header + [".temp 27", "".join(lines), """
Vg g 0 1.5
Xa da g g 0 0 cas_40_80
Va da 0 0.05
XM1 ma g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8
XM2 ra g ma 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=16
Vra ra 0 0.05
.control
op
print 0.05/(-i(Va)) 0.05/(-i(Vra))
.endc
.end
"""])


def simulate(scale_of, work):
    path = os.path.join(work, "pair.sp")
    with open(path, "w") as f:
        f.write(deck(scale_of))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", path], cwd=work, env=env, capture_output=True, text=True).stdout
    values = re.findall(r"= ([-+0-9.eE]+)", out)
    if len(values) < 2:
        sys.exit(out)
    return float(values[-2]), float(values[-1])


def extracted():
    work = tempfile.mkdtemp(prefix="stack-wiring.", dir="/tmp")

    # the kit's models want ngspice's HSPICE compatibility, as signoff sets it
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    ron, bare = simulate(lambda net: 1.0, work)
    shorted, _ = simulate(lambda net: 1e-6, work)
    print(f"\nextracted at tt (ohm, work in {work})")
    print(f"  pair {ron:.3f}  bare {bare:.3f}  wiring {ron - bare:.3f} ({100 * (ron / bare - 1):.2f} %)")
    print(f"  resistors shorted {shorted:.3f}  (against bare: {shorted - bare:+.3f})")
    for net in ("S", "mid", "D"):
        alone, _ = simulate(lambda other, keep=net: 1.0 if other == keep else 1e-6, work)
        print(f"  {net:4s} alone  {alone - shorted:.3f}")
    return ron - bare, bare


if __name__ == "__main__":
    figure = hand()
    wiring, bare = extracted()
    print(f"\nhand {figure:.2f} ohm ({100 * figure / bare:.1f} % of bare), "
          f"extracted {wiring:.2f} ohm ({100 * wiring / bare:.1f} %), ratio {wiring / figure:.2f}")

    # end strips at what the extracted netlist gives one of their terminals (Rw6, Rw105)
    patched = hand({"ndiff": 93.47, "mvndiff": 90.68})
    print(f"hand with the extraction's end strips {patched:.2f} ohm, ratio {wiring / patched:.2f}")
