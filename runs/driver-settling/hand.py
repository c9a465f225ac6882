"""The bias node's time constant at tt from its parts, against the settle bench's figure."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "driver-study"))
from run import SPICEINIT, models  # noqa: E402
from wicpa.primitives.mim import unit_capacitance  # noqa: E402
from wicpa.primitives.resistor import device_resistance  # noqa: E402
from wicpa.sizing import driver  # noqa: E402

F0 = 2.44e9
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 4.15e-9   # thin oxide, 4.15 nm

REPLICA = """replica at tt, 1.5 V, 27 C: its small-signal resistance, from a copy fed 1 uA more
{models}.temp 27
Vdd vdrv 0 1.5
XPB nb nb vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L={lp} W={wp} nf=1 m={mp}
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt L={ln} W={wn} nf=1 m={mn}
XPC nc nc vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L={lp} W={wp} nf=1 m={mp}
XNC nc nc 0 0 sky130_fd_pr__nfet_01v8_lvt L={ln} W={wn} nf=1 m={mn}
Itest 0 nc 1u
.control
op
let r_ohm = (v(nc) - v(nb)) / 1e-6
echo "r_ohm = $&r_ohm"
.endc
.end
"""


def replica_ohm() -> float:
    arrays = driver.arrays()
    _, wp, mp, lp = arrays["XPB"]
    _, wn, mn, ln = arrays["XNB"]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "run.sp").write_text(REPLICA.format(models=models("tt", "typical"), wp=wp, mp=mp, lp=lp,
                                                            wn=wn, mn=mn, ln=ln))
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"^r_ohm = (\S+)", out.stdout, re.M)
    if not found:
        sys.exit(f"hand.py: the replica deck printed no r_ohm:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return float(found.group(1))


def main():
    model, w, l = driver.RB
    r_rb = device_resistance(model, w, l)
    r_rep = replica_ohm()
    c_in = unit_capacitance(driver.CIN_SIDE_UM, driver.CIN_SIDE_UM)
    arrays = driver.arrays()
    gate_um2 = sum(arrays[n][1] * arrays[n][2] * arrays[n][3] for n in ("XP1", "XN1"))
    c_gate = COX_F_PER_UM2 * gate_um2 * 1e-12
    tau = (r_rb + r_rep) * (c_in + c_gate)
    print(f"r_rb_ohm = {r_rb:.1f}")
    print(f"r_replica_ohm = {r_rep:.1f}")
    print(f"c_in_pf = {c_in * 1e12:.4f}")
    print(f"c_gate_pf = {c_gate * 1e12:.4f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"tau_periods = {tau * F0:.3f}")


if __name__ == "__main__":
    main()
