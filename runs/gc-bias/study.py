#!/usr/bin/env python3
"""Stage on the driver cell and a cascode gate generator candidate: tran at chosen corners."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DRIVER_FILE: list[Path] = []
DRAFT: list[bool] = []
# the generator's ports and the stage's nets they join
PIN_NETS = {"CK": "G", "CKB": "N4", "DRAIN": "DRAIN"}
FIGURES = ["pout_dbm", "de_pct", "pae_pct", "vds_sw_max", "vds_cas_max", "pstage_mw", "pdriver_mw",
           "g_min_v", "g_max_v", "g_duty_pct", "gc_avg_v", "gc_max_v", "gc_min_v", "gc_tau_periods", "points"]
REST = ["idrain_ua", "vg_rest_mv", "idriver_ua"]

DEFAULTS = {"ws": 1.0, "ls": 0.5, "lk": 8.0, "wbp": 8.0, "wbn": 4.0, "sfly": 20.0, "wqn": 4.0, "wqp": 8.0,
            "sdec": 50.0, "mdec": 1, "wgp": 8.0, "wgn": 8.0, "wip": 6.0, "win": 3.0, "wtp": 2.0, "wtn": 1.0, "wh": 40.0, "bn": "VDD"}


def statement(text: str, name: str) -> str:
    m = re.search(rf"^{name} .*(\n\+.*)*\n", text, re.M)
    if not m:
        sys.exit(f"study: no {name} in the stage netlist")
    return m.group(0)


def stage_netlist(generator: str, values: dict, extracted: str | None) -> str:
    stage = (ROOT / "build/netlist/classe_stage.spice").read_text()
    parts = ["XM1", "XM2", "XC01", "XC02", "XR01", "XR02"]
    if not extracted:
        parts += ["XCS1", "XCS2", "XRS1", "XRS2"]
    body = "".join(statement(stage, p) for p in parts)
    tail = ""
    if extracted:
        body = body.replace(statement(stage, "XM1"), f"XSTACK DRAIN G GC VSS VSS MID {extracted}\n")
        body = body.replace(statement(stage, "XM2"), "")
        pair = (ROOT / "build/extracted" / f"{extracted}.spice").read_text()
        pair, count = re.subn(rf"^\.subckt {extracted} D G GC S B$", f".subckt {extracted} D G GC S B mid",
                              pair, flags=re.M)
        if count != 1:
            sys.exit(f"study: {extracted}: no port list D G GC S B")
        tail = pair
    driver = (DRIVER_FILE[0] if DRIVER_FILE else ROOT / "build/netlist/classe_driver.spice").read_text()
    ports = re.search(r"^\.subckt classe_gcbias (.*)$", generator, re.M).group(1).split()
    n4 = "CKB" in ports
    if DRAFT:
        # the first-draft driver without its cascode gate pump; GB as its last port, on the stage's N4
        draft = re.search(r"^\.subckt classe_driver_draft .*?^\.ends\n", stage, re.M | re.S).group(0)
        for name in ("XCP1", "XCP2", "XQ1", "XQ2", "XQ3", "XQ4", "XK", "XK2", "XRPU", "XGCD", "XCGC"):
            draft = draft.replace(statement(draft, name), "")
        draft = draft.replace(".subckt classe_driver_draft RFIN EN VDD G GC VSS",
                              ".subckt classe_driver RFIN EN VDD G VSS GB")
        driver = draft
    elif n4:
        # the driver's N4 made a port, for generators clocked by it
        driver, count = re.subn(r"^\.subckt classe_driver RFIN EN VDD G VSS$", ".subckt classe_driver RFIN EN VDD G VSS N4",
                                driver, flags=re.M)
        if count != 1:
            sys.exit("study: the driver's port list is not RFIN EN VDD G VSS")
    gen = generator
    for key, value in values.items():
        gen = gen.replace("{" + key + "}", value if isinstance(value, str) else f"{value:g}")
    left = re.findall(r"\{(\w+)\}", gen)
    if left:
        sys.exit(f"study: generator parameters without a value: {left}")
    top = (".subckt classe_stage RFIN EN VDD DRAIN OUT VSS\n"
           + ("XDRV RFIN EN VDD G VSS N4 classe_driver\n" if n4 or DRAFT else "XDRV RFIN EN VDD G VSS classe_driver\n")
           + "XGCB " + " ".join(PIN_NETS.get(p, p) for p in ports) + " classe_gcbias\n"
           + body + ".ends\n")
    return "\n".join([top, driver, gen, tail])


def bench(periods_settle: int, periods_measure: int) -> str:
    text = (HERE / "tran_study.sp").read_text()
    return text.replace("{nset}", str(periods_settle)).replace("{nmeas}", str(periods_measure))


class StudyError(Exception):
    pass


def figures(log: str, where: str = "", names: list[str] = FIGURES) -> dict:
    """NAMES from one run's log; a figure missing or not a number is an error.  The approach
    time of GC may be absent only where GC has nothing to approach (its mean within 1 mV of its
    value at the operating point, as with an ideal source)."""
    said = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    found = {}
    for name in names + (["gc0_v"] if "gc_tau_periods" in names else []):
        text = said.get(name)
        try:
            found[name] = float(text)
        except (TypeError, ValueError):
            found[name] = None
    idle = (found.get("gc_avg_v") is not None and found.get("gc0_v") is not None
            and abs(found["gc_avg_v"] - found["gc0_v"]) < 1e-3)
    missing = [n for n, v in found.items() if v is None and not (n == "gc_tau_periods" and idle)]
    if missing:
        raise StudyError(f"{where}: no value for {', '.join(missing)}")
    return found


def run(work: Path, corners: list[str], bench_name: str = "tran") -> dict:
    out = subprocess.run(["signoff", "sim", "signoff/classe_stage.toml", bench_name, "--schematic", "--samples", "0",
                          "--corner", ",".join(corners)], cwd=work, capture_output=True, text=True)
    found = {}
    for corner in corners:
        log = work / f"build/signoff/classe_stage.sim.{bench_name}/spec/{bench_name}" / corner / "run.log"
        if not log.is_file():
            raise StudyError(f"no run log at {corner} in {work}:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
        found[corner] = figures(log.read_text(), f"{work} {corner}", REST if bench_name == "rest" else FIGURES)
    return found


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--generator", default=str(HERE / "gen_v1.sp"))
    ap.add_argument("--set", nargs="*", default=[], help="generator parameters, NAME=VALUE")
    ap.add_argument("--corner", nargs="+", default=["ss_lv_hot"])
    ap.add_argument("--extracted", help="extracted pair in place of the stack (build/extracted/CELL.spice)")
    ap.add_argument("--settle", type=int, default=20)
    ap.add_argument("--measure", type=int, default=40)
    ap.add_argument("--bench-set", nargs="*", default=[], help="bench .param lines, NAME=VALUE")
    ap.add_argument("--rest", action="store_true", help="bench rest (EN high, no carrier) in place of tran")
    ap.add_argument("--keep", action="store_true")
    ap.add_argument("--draft", action="store_true", help="the first-draft driver's chain, its GB on the stage's N4")
    ap.add_argument("--driver-netlist", help="subckt classe_driver RFIN EN VDD G VSS from this file")
    args = ap.parse_args()
    if args.driver_netlist:
        DRIVER_FILE.append(Path(args.driver_netlist).resolve())
    if args.draft:
        DRAFT.append(True)
    values = dict(DEFAULTS)
    for item in args.set:
        key, value = item.split("=")
        try:
            values[key] = float(value)
        except ValueError:
            values[key] = value
    work = Path(tempfile.mkdtemp(prefix="gc-bias."))
    for part in ("benches", "signoff"):
        shutil.copytree(ROOT / part, work / part)
    (work / "build/netlist").mkdir(parents=True)
    (work / "build/netlist/classe_stage.spice").write_text(
        stage_netlist(Path(args.generator).read_text(), values, args.extracted))
    deck = bench(args.settle, args.measure)
    for item in args.bench_set:
        key, value = item.split("=")
        deck, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", deck, flags=re.M)
        if count != 1:
            sys.exit(f"study: no .param {key} in the bench")
    (work / "benches/tran.sp").write_text(deck)
    found = run(work, args.corner, "rest" if args.rest else "tran")
    label = " ".join([f"{k}={v}" for k, v in values.items() if DEFAULTS.get(k) != v]
                     + ([Path(args.driver_netlist).stem] if args.driver_netlist else [])) or "defaults"
    for corner, values in found.items():
        row = " ".join(f"{f}={'none' if values[f] is None else f'{values[f]:.6g}'}"
                       for f in (REST if args.rest else FIGURES))
        print(f"{Path(args.generator).stem}{'/draft' if args.draft else ''} [{label}] {args.extracted or 'schematic'} {corner} {row}", flush=True)
    if not args.keep:
        shutil.rmtree(work)
    else:
        print(f"# kept {work}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"study: {error}")
