#!/usr/bin/env python3
"""Pump alone: ideal complementary clocks at 2.44 GHz, VP into a load capacitor, one corner."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_dc import CORNERS, header

BENCH = """
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0 {edge} {edge} {high} 409.8p)
Vckb ckb 0 pulse({vdd} 0 0 {edge} {edge} {high} 409.8p)
XP ck ckb vdd vp 0 pump
CL vp 0 {cload}
.ic v(vp)={vdd}
.control
set num_threads=1
tran 2p 10n 0 4p
meas tran vp4 find v(vp) at=1.64n
meas tran vp10 find v(vp) at=4.1n
meas tran vp20 find v(vp) at=8.2n
meas tran idd avg i(Vdd) from=8n to=10n
.endc
.end
"""


def main() -> int:
    pump = Path(sys.argv[1]).read_text()
    values = dict(a.split("=") for a in sys.argv[3:])
    corner = sys.argv[2]
    values.setdefault("edge", "60p")
    values.setdefault("high", "145p")
    values.setdefault("cload", "10p")
    bench = BENCH
    for key, value in values.items():
        pump = pump.replace("{" + key + "}", value)
        bench = bench.replace("{" + key + "}", value)
    work = Path(tempfile.mkdtemp(prefix="gc-tripler-pump."))
    (work / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (work / "pump.sp").write_text(header(*CORNERS[corner]) + pump + bench.replace("{vdd}", str(CORNERS[corner][1])))
    said = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=work, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", said, re.M))
    print(corner, " ".join(f"{k}={v}" for k, v in values.items()),
          " ".join(f"{k}={float(found.get(k, 'nan')):.3f}" for k in ("vp4", "vp10", "vp20")))
    shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
