#!/usr/bin/env python3
"""Driver waveforms of a kept study run: level, mean and duty of chosen nodes over the last ten periods."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

run = Path(sys.argv[1])
nodes = sys.argv[2].split(",")
stop_ns = 24.6
deck = (run / "run.sp").read_text()
vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
vecs = " ".join(f"v({n})" for n in nodes)
(run / "wave.sp").write_text(deck.split(".control")[0] + f".control\nset num_threads=1\ntran 1e-12 {stop_ns}e-9 0 2e-12\n"
                             f"linearize\nwrdata wave.txt {vecs}\n.endc\n.end\n")
# the study's ngspice settings (ngbehavior=hsa among them) sit two folders up, not in the run's folder
init = run.parents[2] / "spice/.spiceinit"
(run / ".spiceinit").write_text(init.read_text())
(run / "wave.txt").unlink(missing_ok=True)
subprocess.run(["ngspice", "-b", "wave.sp"], cwd=run, capture_output=True)
data = np.loadtxt(run / "wave.txt")
time = data[:, 0]
last = time >= (stop_ns - 10 / 2.44) * 1e-9
for name, column in zip(nodes, range(1, data.shape[1], 2)):
    v = data[last, column]
    t = time[last]
    edges = []
    for sign in (1, -1):
        low, high = (0.1 * vdd, 0.9 * vdd) if sign > 0 else (0.9 * vdd, 0.1 * vdd)
        start = np.where((sign * (v[:-1] - low) < 0) & (sign * (v[1:] - low) >= 0))[0]
        stop = np.where((sign * (v[:-1] - high) < 0) & (sign * (v[1:] - high) >= 0))[0]
        spans = [t[stop[stop > i][0]] - t[i] for i in start if np.any(stop > i)]
        edges.append(f"{1e12 * np.mean(spans):.0f}" if spans else "-")
    print(f"{run.name} {name.split('.')[-1]}: min {v.min():.3f} max {v.max():.3f} mean {v.mean():.3f} "
          f"duty {100 * np.mean(v > vdd / 2):.1f} % rise {edges[0]} fall {edges[1]} ps")
