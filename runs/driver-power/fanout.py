"""Five inverters of a uniform fan-out, driven by a 30 ps square: do they still switch at 2.44 GHz?"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import study

CORNERS = ("ss_lv_cold", "ff_lv_hot")
FANOUTS = (2, 3, 4)
KINDS = (("pfet_01v8", 2.5), ("pfet_01v8", 3.5), ("pfet_01v8_lvt", 3.0))   # pfet, its width over the nfet's


def run(job):
    corner, fanout, pfet, ratio = job
    process, vdd, temp, rescap = study.CORNERS[corner]
    lp = 0.35 if pfet.endswith("lvt") else 0.15
    t = ("fan-out\n" + study.models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
         f"Vdd vdd 0 {vdd}\nVin a0 0 pulse(0 {vdd} 0 30p 30p {{0.5 / f0 - 30p}} {{1 / f0}})\n")
    for k in range(5):
        wn = 2.0 * fanout ** k
        t += study.mos(f"P{k}", f"a{k + 1}", f"a{k}", "vdd", "vdd", pfet, ratio * wn, lp)
        t += study.mos(f"N{k}", f"a{k + 1}", f"a{k}", "0", "0", "nfet_01v8_lvt", wn, 0.15)
    t += (".control\ntran 1p 8n\nmeas tran lo min v(a4) from=6n to=8n\nmeas tran hi max v(a4) from=6n to=8n\n"
          'echo "a4_low = $&lo"\necho "a4_high = $&hi"\n.endc\n.end\n')
    folder = study.WORK / "fanout" / f"{corner}_{fanout}_{pfet}_{ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(study.SPICEINIT)
    (folder / "run.sp").write_text(t)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300).stdout
    return {k: float(v) for k, v in re.findall(r"^(a4_\w+) = (\S+)", out, re.M)}


if __name__ == "__main__":
    jobs = [(c, f, p, r) for c in CORNERS for f in FANOUTS for p, r in KINDS]
    with ThreadPoolExecutor(4) as pool:
        for (c, f, p, r), res in zip(jobs, pool.map(run, jobs)):
            print(f"{c:10s} fan-out {f}  {p:14s} x{r}  a4 from {res['a4_low']:.2f} to {res['a4_high']:.2f} V")
