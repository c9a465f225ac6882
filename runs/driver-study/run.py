"""Runs every driver variant in the stage at the 13 corners; prints one line a corner."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from drivers import VARIANTS, replica_driver

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WORK = ROOT / "build" / "driver-study"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURES = ("pgate_mw", "pout_dbm", "de_pct", "pae_pct", "pdriver_mw", "vds_sw_max", "duty_pct", "trise_ps", "tfall_ps", "glow_mv", "ghigh_mv")


def models(process: str, rescap: str) -> str:
    params = {"typical": "nom"}.get(rescap, rescap)
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{params}.spice",
             f"continuous/parameters_cap_{params}.spice"]
    files += [f"continuous/models_{k}.spice" for k in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return "\n".join(lines + [f".include {PDK / f}" for f in files]) + "\n"


def stage_core() -> str:
    # the committed stage less its driver; GC from a source at the committed design's level
    netlist = (ROOT / "build/netlist/classe_stage.spice").read_text()
    core = re.search(r"^\.subckt classe_stage .*?^\.ends", netlist, re.S | re.M)
    if core is None:
        sys.exit("run.py: no classe_stage in build/netlist/classe_stage.spice (make netlist)")
    core = re.sub(r"^XGCB .*\n", "", core.group(0), flags=re.M)
    # a narrower switch (THIN_FINGERS of 5 um)
    if os.environ.get("THIN_FINGERS"):
        core = re.sub(r"mult=80 m=80", f"mult={os.environ['THIN_FINGERS']} m={os.environ['THIN_FINGERS']}", core)
    # the cascode gate pump's load on G: its clock inverter and coupling (PUMP_LOAD=1)
    if os.environ.get("PUMP_LOAD"):
        core = core.replace(".ends", "XLP CKL G VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=6\n"
                            "XLN CKL G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=4\nCLP G VSS 0.1p\n.ends")
    return re.sub(r"^XDRV RFIN EN VDD G (GC )?VSS classe_driver\w*$", "XDRV RFIN EN VDD G VSS classe_driver\nVGC GC VSS {gcv}",
                  core, flags=re.M) + "\n"


def run(variant: str, corner: list[str]) -> dict:
    name, process, vdd, temp, rescap, gc = corner
    folder = WORK / variant / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = (HERE / "stage.sp").read_text().split("\n", 1)
    core = stage_core()
    if variant == "IDEAL":
        # the switch's gate from an ideal 50 ps square: the charge it draws on rising edges
        core = re.sub(r"^XDRV .*$", "VG G VSS pulse(0 {vdd} 0 50p 50p {0.5 / f0 - 50p} {1 / f0})", core, flags=re.M)
        body = deck[1].replace('echo "pout_dbm', 'let iin = (-i(v.xdut.vg) + abs(i(v.xdut.vg))) / 2\n'
                               'meas tran ig avg iin from=$&t1 to=$&t2\nlet pgate_mw = 1e3 * vsupply * ig\n'
                               'echo "pgate_mw = $&pgate_mw"\necho "pout_dbm', 1)
        driver = ""
    else:
        inv1, rep, tail = VARIANTS[variant]
        body, driver = deck[1], replica_driver(inv1, rep, tail)
    text = (deck[0] + "\n" + models(process, rescap) + f".temp {temp}\n.param vdd={vdd}\n.param f0=2.44e9\n"
            f".param qind=30\n.param gcv={os.environ.get('GCV', gc)}\n" + driver + core + body)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", out.stdout, re.M)}


def main():
    only = os.environ.get("CORNERS")
    corners = [line.split() for line in (HERE / "corners.txt").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    if only:
        corners = [c for c in corners if c[0] in only.split(",")]
    variants = sys.argv[1:] or list(VARIANTS)
    jobs = [(v, c) for v in variants for c in corners]
    with ThreadPoolExecutor(6) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    for (variant, corner), figures in zip(jobs, results):
        row = "  ".join(f"{k} {figures[k]:7.2f}" if k in figures else f"{k}    none" for k in FIGURES
                        if k in figures or k != "pgate_mw")
        print(f"{variant:4s} {corner[0]:11s} {row}")


if __name__ == "__main__":
    main()
