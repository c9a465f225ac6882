#!/usr/bin/env python3
"""Stage schematic at other stack sizes, with and without the shunt MIM: tran at chosen corners."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ["pout_dbm", "de_pct", "pae_pct", "vds_sw_max", "vds_cas_max", "pstage_mw", "pdriver_mw", "gc_avg_v"]


def copy_project(work: Path) -> None:
    work.mkdir(parents=True)
    for part in ("benches", "signoff", "xschem", "wicpa", "pyproject.toml"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, work / part)


def set_default(work: Path, field: str, value: float) -> None:
    stage = work / "wicpa/sizing/stage.py"
    text, count = re.subn(rf"^(    {field}: float = )\S+", rf"\g<1>{value}", stage.read_text(), flags=re.M)
    if count != 1:
        sys.exit(f"sweep: no default {field} in {stage}")
    stage.write_text(text)


# extracted wiring of cas_400_840: 10.885 ohm against 8.815 ohm bare at tt (bench stack_ron),
# and 0.170 pF at DRAIN at ss_lv_hot (bench pair_charge)
WIRING_OHM_AT_840 = 2.07
WIRING_F_PER_UM = 0.203e-15


def put_extracted(work: Path, cell: str) -> None:
    """The stack's two devices replaced by the extracted pair (build/extracted/CELL.spice)."""
    extracted = ROOT / "build/extracted" / f"{cell}.spice"
    if not extracted.is_file():
        sys.exit(f"sweep: no {extracted}: run `signoff extract signoff/primitives.toml {cell}` first")
    net = work / "build/netlist/classe_stage.spice"
    text = net.read_text()
    # a statement with its continuation lines
    switch = re.search(r"^XM1 MID G VSS VSS sky130_fd_pr__nfet_01v8 .*(\n\+.*)*\n", text, re.M)
    cascode = re.search(r"^XM2 DRAIN GC MID VSS sky130_fd_pr__nfet_g5v0d10v5 .*(\n\+.*)*\n", text, re.M)
    if not (switch and cascode):
        sys.exit("sweep: the stack's XM1 and XM2 are not where expected in the netlist")
    text = text.replace(switch.group(0), f"XSTACK DRAIN G GC VSS VSS MID {cell}\n").replace(cascode.group(0), "")
    # MID's label point made a port, for the bench's probes of MID
    pair, count = re.subn(rf"^\.subckt {cell} D G GC S B$", f".subckt {cell} D G GC S B mid", extracted.read_text(),
                          flags=re.M)
    if count != 1 or not re.search(r"^R\S+ mid ", pair, re.M):
        sys.exit(f"sweep: {extracted} has no port list D G GC S B or no node mid")
    net.write_text(text + "\n" + pair)


def build(work: Path, opened: bool, wiring: bool, extracted: str | None = None) -> None:
    for step in (["size"], ["schematic"], ["netlist", "classe_stage"]):
        subprocess.run([sys.executable, "-m", "wicpa.cli", *step, "--build", "build"], cwd=work, check=True,
                       capture_output=True)
    if extracted:
        put_extracted(work, extracted)
    if opened:
        net = work / "build/netlist/classe_stage.spice"
        text, count = re.subn(r"^XCS1 DRAIN CSM ", "XCS1 OPEN CSM ", net.read_text(), flags=re.M)
        if count != 1:
            sys.exit("sweep: shunt MIM XCS1 not found on DRAIN")
        net.write_text(text)
    if wiring:
        # lumped stand-ins for the extracted pair's wiring: its capacitance at DRAIN, and its
        # series resistance, scaled from cas_400_840 by the cascode's width, at the cascode drain
        cascode = record(work)["spec"]["cascode_um"]
        net = work / "build/netlist/classe_stage.spice"
        text, count = re.subn(r"^XM2 DRAIN ", "XM2 DWIRE ", net.read_text(), flags=re.M)
        if count != 1:
            sys.exit("sweep: cascode XM2 not found on DRAIN")
        text = text.replace("XM2 DWIRE ", f"Rwire DRAIN DWIRE {WIRING_OHM_AT_840 * 840 / cascode:.4g}\n"
                            f"Cwire DRAIN VSS {WIRING_F_PER_UM * cascode:.4g}\nXM2 DWIRE ", 1)
        net.write_text(text)


def simulate(work: Path, corners: list[str]) -> dict:
    args = ["--corner", ",".join(corners)]
    out = subprocess.run(["signoff", "sim", "signoff/classe_stage.toml", "tran", "--schematic", "--samples", "0", *args],
                         cwd=work, capture_output=True, text=True)
    found = {}
    for corner in corners:
        log = work / "build/signoff/classe_stage.sim.tran/spec/tran" / corner / "run.log"
        if log.is_file():
            found[corner] = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    missing = [c for c in corners if c not in found]
    if missing:
        sys.exit(f"sweep: no run log at {', '.join(missing)} in {work}:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return found


def record(work: Path) -> dict:
    import json
    return json.loads((work / "build/sizing/classe_stage.json").read_text())


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--thin", type=float, nargs="+", required=True, help="switch widths, um")
    ap.add_argument("--cascode", type=float, nargs="+", required=True, help="cascode widths, um")
    ap.add_argument("--corner", nargs="+", default=["ss_lv_hot", "ff_lv_hot", "ff_hv_cold", "ff_hv_hot"])
    ap.add_argument("--open-corner", nargs="*", default=["ff_hv_cold"], help="corners of the opened-MIM run")
    ap.add_argument("--set", nargs="*", default=[], help="other StageSpec defaults, FIELD=VALUE")
    ap.add_argument("--wiring", action="store_true", help="lumped stand-ins for the extracted wiring")
    ap.add_argument("--extracted", help="a primitive cell whose extracted netlist replaces the stack")
    args = ap.parse_args()
    scratch = Path(tempfile.mkdtemp(prefix="stack-study."))
    print(f"# wiring stand-ins: {'yes' if args.wiring else 'no'}; extracted stack: {args.extracted or 'no'}; "
          f"set: {' '.join(args.set) or 'none'}")
    print("# thin_um cascode_um mim_share variant corner " + " ".join(FIGURES))
    for thin in args.thin:
        for cascode in args.cascode:
            for opened, corners in ((False, args.corner), (True, args.open_corner)):
                if not corners:
                    continue
                work = scratch / f"t{thin:g}_c{cascode:g}{'_open' if opened else ''}"
                copy_project(work)
                set_default(work, "thin_um", thin)
                set_default(work, "cascode_um", cascode)
                if args.extracted:
                    # the layout's MIM, at most what the wiring leaves, is left out
                    stage = work / "wicpa/sizing/stage.py"
                    text, count = re.subn(r"^(    shunt_units: int = )\d+", r"\g<1>0", stage.read_text(), flags=re.M)
                    if count != 1:
                        sys.exit(f"sweep: no default shunt_units in {stage}")
                    stage.write_text(text)
                for item in args.set:
                    field, value = item.split("=")
                    set_default(work, field, float(value))
                build(work, opened, args.wiring, args.extracted)
                share = record(work)["shunt"]["mim_share"]
                for corner, values in simulate(work, corners).items():
                    row = " ".join(values.get(f, "nan") for f in FIGURES)
                    print(f"{thin:g} {cascode:g} {share:.3f} {'open' if opened else 'drawn'} {corner} {row}", flush=True)
    print(f"# scratch: {scratch}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
