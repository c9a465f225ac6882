#!/usr/bin/env python3
"""Min/max of nodes over time windows, from a kept study run."""
import subprocess
import sys
from pathlib import Path

import numpy as np

run = Path(sys.argv[1])
nodes = sys.argv[2].split(",")
stop_ns = float(sys.argv[3]) if len(sys.argv) > 3 else 24.6
steps = int(sys.argv[4]) if len(sys.argv) > 4 else 7
pre = (run / "run.sp").read_text().split(".control")[0]
vecs = " ".join(f"v({n})" for n in nodes)

# the signoff runs use hsa compatibility, needed by the nf-scaled driver arrays
(run / ".spiceinit").write_text("set ngbehavior=hsa\n")
(run / "probe.sp").write_text(pre + f".control\nset num_threads=1\ntran 2e-12 {stop_ns}e-9 0 4e-12\n"
                              f"wrdata probe.txt {vecs}\n.endc\n.end\n")
subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run, capture_output=True)
data = np.loadtxt(run / "probe.txt")
t = data[:, 0]
cols = [data[:, i] for i in range(1, data.shape[1], 2)]
for start in np.linspace(0, stop_ns - 0.5, steps):
    i, j = np.searchsorted(t, start * 1e-9), np.searchsorted(t, (start + 0.41) * 1e-9)
    print(f"t={start:5.1f}ns " + " ".join(f"{n.split('.')[-1]}={c[i:j].min():.2f}/{c[i:j].max():.2f}"
                                        for n, c in zip(nodes, cols)))
