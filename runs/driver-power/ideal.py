"""The stage-size pair's gate from an ideal 50 ps square: the power it draws at every corner."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import study

CONTROL = """.control
let t1 = 40 * period
let t2 = 60 * period
let tstep = period / 200
tran $&tstep $&t2 0 $&tstep
* charge drawn from the source, rising edges and the Miller current while high
let iin = (-i(vg) + abs(i(vg))) / 2
meas tran ig avg iin from=$&t1 to=$&t2
let pgate_mw = 1e3 * vsupply * ig
echo "pgate_mw = $&pgate_mw"
meas tran midmax max v(xpair.mid) from=$&t1 to=$&t2
meas tran midmin min v(xpair.mid) from=$&t1 to=$&t2
echo "mid_max = $&midmax"
echo "mid_min = $&midmin"
.endc
.end
"""


def run(corner):
    process, vdd, temp, rescap = study.CORNERS[corner]
    folder = study.WORK / "ideal" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    body = study.DRIVE.split(".control")[0].replace(
        "Xdrv rfin en vddp g 0 classe_driver", "VG g 0 pulse(0 {vdd} 0 50p 50p {0.5 / f0 - 50p} {1 / f0})")
    text = ("ideal gate drive\n" + study.models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
            f".param qind=30\n.include {study.PAIR}\n" + body + CONTROL)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600).stdout
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", out, re.M)}


if __name__ == "__main__":
    with ThreadPoolExecutor(4) as pool:
        for corner, f in zip(study.CORNERS, pool.map(run, study.CORNERS)):
            print(f"{corner:11s} pgate_mw {f['pgate_mw']:.2f}  mid_min {f['mid_min']:.3f}  mid_max {f['mid_max']:.3f}")
