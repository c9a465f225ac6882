#!/usr/bin/env python3
"""Ideal-drive class E bench on cas_400_840: bare, extracted, and extracted with one net's wiring scaled."""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
EXTRACTED = ROOT / "build/extracted/cas_400_840.spice"
WORK = Path("/tmp/wicpa-loss")
FIGURES = ["pout_dbm", "pdc_mw", "de_pct", "pdiss_mw", "vmid_max", "vd_max", "vd_on",
           "g_far_min", "g_far_max", "gc_far_min", "gc_far_max"]

# gate nodes farthest from their ports (gate_path.py -v)
PROBES = {"g_far": "xp.g__label3xt70", "gc_far": "xp.gc__label4xt147"}

# name: (nets whose resistors are scaled, scale, keep capacitors, finger resistance of a star)
VARIANTS = {
    "extracted": ((), 1.0, True),
    "short_G": (("G",), 1e-6, True),
    "short_GC": (("GC",), 1e-6, True),
    "short_S": (("S",), 1e-6, True),
    "short_D": (("D",), 1e-6, True),
    "mid_x0.001": (("mid",), 1e-3, True),
    "short_B": (("B",), 1e-6, True),
    "no_caps": ((), 1.0, False),
    "short_all": (("G", "GC", "S", "mid", "D", "B"), 1e-6, False),
    "GC_x0.1": (("GC",), 0.1, True),
    "GC_x0.25": (("GC",), 0.25, True),
    "GC_star": (("GC",), 0.0, True, 203.0),
}


def net_of(node: str) -> str:
    return node.split("__")[0]


def write_pair(name: str, nets, scale: float, keep_caps: bool, finger: float = 0.0) -> Path:
    lines = []
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R") and net_of(fields[1]) in nets:
            if finger:
                continue
            fields[3] = f"{float(fields[3]) * scale:.6g}"
            line = " ".join(fields)
        elif finger and fields and fields[0].startswith("X") and net_of(fields[2]) in nets:
            # the net's network replaced by one resistor per finger straight from the port
            lines.append(f"Rstar{fields[0]} {net_of(fields[2])} {fields[2]} {finger}")
        elif fields and fields[0].startswith("C") and not keep_caps:
            continue
        elif finger and fields and fields[0].startswith("C"):
            # the net's wiring capacitance moved to its port, to leave no floating node
            fields[1:3] = [net_of(node) if net_of(node) in nets else node for node in fields[1:3]]
            line = " ".join(fields)
        lines.append(line)
    path = WORK / name / "pair.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(name: str, corner: str, temp: str) -> dict:
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    if name == "bare":
        pair, probes = HERE / "bare_pair.spice", ""
    else:
        pair = write_pair(name, *VARIANTS[name])
        probes = "\n".join(f"meas tran {key}_{kind} {kind} v({node}) from=$&t1 to=$&t2\n"
                           f'echo "{key}_{kind} = ${key}_{kind}"'
                           for key, node in PROBES.items() for kind in ("min", "max"))
        probes = re.sub(r"\$(\w+_m..)", r"$&\1", probes)
    deck = (HERE / "tb.sp").read_text()
    for key, value in {"PDK_ROOT": os.environ["PDK_ROOT"], "CORNER": corner, "TEMP": temp,
                       "PAIR": str(pair), "PROBES": probes}.items():
        deck = deck.replace(f"@{key}@", value)
    (folder / "tb.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "tb.log").write_text(result.stdout + result.stderr)
    return figures(name)


def figures(name: str) -> dict:
    log = WORK / name / "tb.log"
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text() if log.exists() else "", flags=re.M))
    return {key: values.get(key, "-") for key in FIGURES}


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", default=["bare", *VARIANTS])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", default="125")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--collect", action="store_true", help="read the logs of earlier runs")
    args = parser.parse_args()
    if args.collect:
        results = [figures(name) for name in args.names]
    else:
        with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
            results = list(pool.map(lambda name: run(name, args.corner, args.temp), args.names))
    print("variant corner temp " + " ".join(FIGURES))
    for name, values in zip(args.names, results):
        print(f"{name} {args.corner} {args.temp} " + " ".join(values[key] for key in FIGURES))


if __name__ == "__main__":
    main()
