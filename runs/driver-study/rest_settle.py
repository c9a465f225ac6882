"""Rest levels at the 13 corners and the bias settling of each driver variant."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from drivers import VARIANTS, replica_driver
from run import HERE, ROOT, SPICEINIT, WORK, models

sys.path.insert(0, str(ROOT / "benches"))
from settle import time_constant  # noqa: E402


def deck(template, variant, corner, kind):
    name, process, vdd, temp, rescap, _ = corner
    folder = WORK / variant / f"{kind}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    inv1, rep, tail = VARIANTS[variant]
    head, body = (HERE / template).read_text().split("\n", 1)
    (folder / "run.sp").write_text(head + "\n" + models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n"
                                   ".param f0=2.44e9\n" + replica_driver(inv1, rep, tail) + body)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return out.stdout


def main():
    corners = [line.split() for line in (HERE / "corners.txt").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    variants = sys.argv[1:] or list(VARIANTS)
    jobs = [(v, c) for v in variants for c in corners]
    with ThreadPoolExecutor(6) as pool:
        rests = list(pool.map(lambda j: deck("rest.sp", j[0], j[1], "rest"), jobs))
        settles = list(pool.map(lambda j: deck("settle.sp", j[0], j[1], "settle"), jobs))
    for (variant, corner), rest, settle in zip(jobs, rests, settles):
        f = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", rest, re.M)}
        rows = re.findall(r"^period \S+ n1 (\S+) vdrv (\S+)", settle, re.M)
        n1 = time_constant([float(r[0]) for r in rows]) if rows else float("nan")
        vdrv = time_constant([float(r[1]) for r in rows]) if rows else float("nan")
        print(f"{variant:4s} {corner[0]:11s} vg_rest_mv {f.get('vg_rest_mv', float('nan')):9.4f}  "
              f"idriver_ua {f.get('idriver_ua', float('nan')):7.1f}  tau_n1_periods {n1:5.2f}  tau_vdrv_periods {vdrv:5.2f}")


if __name__ == "__main__":
    main()
