# Sweeps of the design study: square drive, fixed cascode gate, at the corners named below.
import csv
import itertools
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).parent
CORNERS = {"ss_lv_hot": ("ss", 125, 1.35), "ss_lv_cold": ("ss", -40, 1.35), "ff_hv_cold": ("ff", -40, 1.65)}

# table: (thin um, cascode um, drawn shunt MIM pF, cascode gate above VDD in V)
TABLES = {
    # the cascode gate at VDD and above, stacks inside and outside the 0.894 pF
    "gate": [(400, wc, mim, above) for wc, mim, above in itertools.product(
        (800, 1000, 1600, 2400, 3000), (0.0001, 0.2, 0.45), (0.0, 0.55, 1.05))],
}


def run(point):
    corner, thin, cascode, mim, above = point
    process, temp, vdd = CORNERS[corner]
    text = (HERE / "ideal_drive.sp").read_text()
    for key, value in {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "CORNER": process, "TEMP": temp,
                       "VDD": vdd, "THIN": thin, "CASCODE": cascode, "MIM": f"{mim}p", "LFEED": "2.387n",
                       "Q": 2.5, "GC": round(vdd + above, 3)}.items():
        text = text.replace(f"@{key}@", str(value))
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(text)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    if len(figures) != 4:
        raise SystemExit(f"no figures at {point}:\n{out.stdout[-1500:]}")
    return figures


def main(table: str, corners: list[str], jobs: int = 4):
    points = [(corner, *row) for corner in corners for row in TABLES[table]]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run, points))
    path = HERE / f"{table}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by runs/design-study/study.py " + " ".join(sys.argv[1:])])
        writer.writerow(["corner", "thin_um", "cascode_um", "mim_pf", "gate_above_vdd_v",
                         "pout_dbm", "de_pct", "vds_sw_max", "vds_cas_max"])
        for point, figures in zip(points, results):
            writer.writerow([*point, figures["pout_dbm"], figures["de_pct"], figures["vds_sw_max"],
                             figures["vds_cas_max"]])
    print(path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2].split(","), int(sys.argv[3]) if len(sys.argv) > 3 else 4)
