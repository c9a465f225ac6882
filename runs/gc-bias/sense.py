#!/usr/bin/env python3
"""DC trip point of a GC sensor (subckt sensor GC VDD SN VSS; SN crossing VDD/2), in volts over VDD.

Usage: sense.py SENSOR.sp [NAME=VALUE ...] [CORNER ...]"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

BENCH = """
Vdd vdd 0 {vdd}
Vgc gc 0 2
XSEN gc vdd sn 0 sensor
.control
set num_threads=1
dc Vgc 1.3 4.0 0.002
let trip = v(sn) - 0.5 * v(vdd)
meas dc gc_trip when trip=0 cross=1
let over = gc_trip - v(vdd)[0]
echo "over = $&over"
.endc
.end
"""


def headers(corners: list[str]) -> dict[str, str]:
    """Each corner's model and condition lines, as signoff writes them, from one kept study run."""
    out = subprocess.run([sys.executable, str(HERE / "study.py"), "--draft", "--generator", str(HERE / "gen_ideal.sp"),
                          "--set", "vgc=2.1", "--measure", "2", "--settle", "1", "--corner", *corners, "--keep"],
                         capture_output=True, text=True)
    kept = re.search(r"^# kept (\S+)$", out.stdout, re.M)
    if not kept:
        sys.exit(f"sense: the study run failed:\n{out.stdout[-1500:]}{out.stderr[-1500:]}")
    runs = Path(kept.group(1)) / "build/signoff/classe_stage.sim.tran/spec/tran"
    found = {c: (runs / c / "run.sp").read_text().split(".include cells.spice")[0] for c in corners}
    shutil.rmtree(kept.group(1))
    return found


def main() -> int:
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    sensor = Path(sys.argv[1]).read_text()
    values = dict(a.split("=") for a in sys.argv[2:] if "=" in a)
    corners = [a for a in sys.argv[2:] if "=" not in a] or ["ss_lv_hot", "ss_lv_cold", "ff_hv_cold", "ff_hv_hot"]
    for key, value in values.items():
        sensor = sensor.replace("{" + key + "}", value)
    left = re.findall(r"\{(\w+)\}", sensor)
    if left:
        sys.exit(f"sense: sensor parameters without a value: {left}")
    row = []
    for corner, head in headers(corners).items():
        work = Path(tempfile.mkdtemp(prefix="gc-sense."))
        (work / "sense.sp").write_text(head + sensor + BENCH)
        said = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=work, capture_output=True, text=True).stdout
        m = re.search(r"^over = (\S+)$", said, re.M)
        if not m:
            sys.exit(f"sense: no trip point at {corner} (see {work})")
        row.append(f"{corner}={float(m.group(1)):.3f}")
        shutil.rmtree(work)
    print(Path(sys.argv[1]).name, " ".join(f"{k}={v}" for k, v in values.items()), " ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
