"""Driver variants in the committed stage (runs/driver-study harness), the cascode gate from a source."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import study

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "driver-study"))
import run as harness  # noqa: E402

GC = {line.split()[0]: line.split()[5] for line in (HERE.parent / "driver-study/corners.txt").read_text().splitlines()
      if line.strip() and not line.startswith("#")}


def run(name, v, corner):
    process, vdd, temp, rescap = study.CORNERS[corner]
    folder = study.WORK / name / "stage" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    head, body = (HERE.parent / "driver-study/stage.sp").read_text().split("\n", 1)
    text = (head + "\n" + study.models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
            f".param qind=30\n.param gcv={GC[corner]}\n" + study.driver(v) + harness.stage_core() + body)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return {k: float(x) for k, x in re.findall(r"^(\w+) = ([-\d.e+]+)", out.stdout, re.M)}


if __name__ == "__main__":
    variants = json.loads(Path(sys.argv[1]).read_text())
    corners = sys.argv[2].split(",")
    jobs = [(n, v, c) for n, v in variants.items() for c in corners]
    with ThreadPoolExecutor(int(os.environ.get("WORKERS", "8"))) as pool:
        for (n, v, c), f in zip(jobs, pool.map(lambda j: run(*j), jobs)):
            print(f"{n:6s} {c:11s} " + " ".join(f"{k} {x:.2f}" for k, x in f.items()), flush=True)
