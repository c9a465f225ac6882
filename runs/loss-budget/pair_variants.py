#!/usr/bin/env python3
"""Ideal-drive class E bench (runs/stack-study/loss) on cas_400_760: bare, extracted, one net's wiring shorted."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = "cas_400_760"
EXTRACTED = ROOT / "build/loss-budget/extracted" / f"{CELL}.spice"
STAGE = ROOT / "build/netlist/classe_stage.spice"
WORK = ROOT / "build/loss-budget/variants"
FIGURES = ["pout_dbm", "pdc_mw", "de_pct", "pdiss_mw", "vmid_max", "vmid_min", "vd_max", "vd_on",
           "g_far_min", "g_far_max", "gc_far_min", "gc_far_max"]
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# gate nodes farthest from their ports (--gate-path)
PROBES = {"g_far": "xp.g__label3xt70", "gc_far": "xp.gc__label4xt151"}

# name: (scale of each net's resistors, capacitors removed: none, all, or those on a net). A
# network with the mid resistors at 1e-6 of their value stops in its operating point, so mid is
# scaled by 1e-3 instead.
SHORT = 1e-6
VARIANTS = {
    "extracted": ({}, None),
    "short_G": ({"G": SHORT}, None),
    "short_GC": ({"GC": SHORT}, None),
    "short_S": ({"S": SHORT}, None),
    "short_D": ({"D": SHORT}, None),
    "mid_x0.001": ({"mid": 1e-3}, None),
    "short_B": ({"B": SHORT}, None),
    "no_caps": ({}, "all"),
    "no_mid_caps": ({}, "mid"),
    "short_all": ({"G": SHORT, "GC": SHORT, "S": SHORT, "mid": 1e-3, "D": SHORT, "B": SHORT}, "all"),
}


class VariantError(Exception):
    pass


def net_of(node: str) -> str:
    return node.split("__")[0]


def variant_pair(text: str, scales: dict, caps_removed: str | None) -> str:
    lines, removed = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R") and net_of(fields[1]) in scales:
            fields[3] = f"{float(fields[3]) * scales[net_of(fields[1])]:.6g}"
            line = " ".join(fields)
        elif fields and fields[0].startswith("C") and caps_removed:
            if caps_removed == "all" or caps_removed in (net_of(fields[1]), net_of(fields[2])):
                removed += 1
                continue
        lines.append(line)
    if caps_removed and not removed:
        raise VariantError(f"no capacitor removed for {caps_removed}")
    return "\n".join(lines) + "\n"


def bare_pair() -> str:
    # the stage's XM1 and XM2 with their finger geometry, as one subcircuit
    text = STAGE.read_text().replace("\n+", " ")
    switch = re.search(r"^XM1 MID G VSS VSS (sky130_fd_pr__nfet_01v8 .*)$", text, re.M)
    cascode = re.search(r"^XM2 DRAIN GC MID VSS (sky130_fd_pr__nfet_g5v0d10v5 .*)$", text, re.M)
    if not (switch and cascode):
        raise VariantError(f"the stack's XM1 and XM2 are not where expected in {STAGE}")
    return (f"* {CELL} as bare devices, finger geometry as in the stage netlist\n.subckt {CELL} D G GC S B\n"
            f"XM1 mid G S B {switch.group(1)}\nXM2 D GC mid B {cascode.group(1)}\n.ends {CELL}\n")


def run(name: str, corner: str, temp: str) -> dict:
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    if name == "bare":
        pair_text, probes = bare_pair(), ""
    else:
        if not EXTRACTED.is_file():
            raise VariantError(f"no {EXTRACTED}: run signoff extract first (README.md)")
        pair_text = variant_pair(EXTRACTED.read_text(), *VARIANTS[name])
        probes = "\n".join(f"meas tran {key}_{kind} {kind} v({node}) from=$&t1 to=$&t2\n"
                           f'echo "{key}_{kind} = $&{key}_{kind}"'
                           for key, node in PROBES.items() for kind in ("min", "max"))
    (folder / "pair.spice").write_text(pair_text)
    deck = (HERE / "pair_tb.sp").read_text()
    for key, value in {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "CORNER": corner, "TEMP": temp,
                       "PAIR": str(folder / "pair.spice"), "PROBES": probes, "CELL": CELL}.items():
        deck = deck.replace(f"@{key}@", value)
    (folder / "tb.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "tb.log", "w") as log:
        subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    return figures(name)


def figures(name: str) -> dict:
    log = WORK / name / "tb.log"
    if not log.is_file():
        raise VariantError(f"no log {log}")
    text = log.read_text(errors="replace")
    if "Using KLU" not in text:
        raise VariantError(f"{log}: ngspice did not say 'Using KLU'")
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.M))
    wanted = FIGURES if name != "bare" else [k for k in FIGURES if not k.startswith(("g_far", "gc_far"))]
    for key in wanted:
        try:
            float(values[key])
        except (KeyError, ValueError):
            raise VariantError(f"{log}: {key} is {values.get(key, 'missing')!r}") from None
    return {key: values.get(key, "") for key in FIGURES}


def gate_path():
    """runs/stack-study/loss/gate_path.py's table on this cell, and its ngspice check."""
    spec = importlib.util.spec_from_file_location("gate_path", ROOT / "runs/stack-study/loss/gate_path.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.NETLIST = EXTRACTED
    module.main()
    resistors, gates = module.read(EXTRACTED)
    folder = WORK / "gate_path"
    folder.mkdir(parents=True, exist_ok=True)
    for port in ("GC", "G"):
        index, transfer = module.transfer_matrix(resistors, port, port)
        own = sorted((transfer[index[g], index[g]], g) for g in gates if net_of(g) == port)
        print(f"{port} nearest {own[0][1]}, farthest {own[-1][1]}")
        module.spice_check(port, own[-1][1], own[0][1], folder)


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", default=["bare", *VARIANTS])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", default="125")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--collect", action="store_true", help="read the logs of earlier runs")
    parser.add_argument("--gate-path", action="store_true", help="the gate nets' resistance table only")
    args = parser.parse_args()
    try:
        if args.gate_path:
            gate_path()
            return 0
        if args.collect:
            results = [figures(name) for name in args.names]
        else:
            with ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
                results = list(pool.map(lambda name: run(name, args.corner, args.temp), args.names))
    except VariantError as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    print("variant corner temp " + " ".join(FIGURES))
    for name, values in zip(args.names, results):
        print(f"{name} {args.corner} {args.temp} " + " ".join(values[key] or "-" for key in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
