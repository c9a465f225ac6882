"""Wiring study of the extracted CascodePair at the stage's widths."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wicpa import magic, schematic
from wicpa.primitives.cascode import CascodePair
from wicpa.primitives.errors import SizeError

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
STUDY = ROOT / "build" / "study"
CONFIG = STUDY / "study.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

THIN_UM, THICK_UM, PEAK_MA = 400.0, 840.0, 110.0
FINGERS = (1.0, 2.0, 5.0)
SUBARRAYS = (2, 4, 8)
STRAPS = {"m2": ("metal1", "metal2"), "m3": ("metal1", "metal2", "metal3")}

VDD, VDS = 1.5, 0.05

# charge.py reads charge_cas_<switch>_<cascode>.txt and its bare twin; the bench's bare devices
# carry half a 0.29 um strip on either side of a finger
SUFFIX = f"{THIN_UM:g}_{THICK_UM:g}"
HALF_STRIP_UM = 0.145

FIELDS = ["cell", "finger_um", "subarrays", "strap_layers", "ron_ohm", "bare_ron_ohm", "wiring_pct",
          "drain_charge_pf", "bare_charge_pf", "area_um2", "height_um", "width_um", "status"]


def cell_name(finger: float, subarrays: int, strap: str) -> str:
    return f"ws_f{finger:g}_a{subarrays}_{strap}"


def points():
    for finger in FINGERS:
        for subarrays in SUBARRAYS:
            for strap in STRAPS:
                yield cell_name(finger, subarrays, strap), finger, subarrays, strap


def params(finger: float, subarrays: int, strap: str) -> dict:
    return {"thin_um": THIN_UM, "thick_um": THICK_UM, "subarrays": subarrays, "finger_um": finger,
            "peak_ma": PEAK_MA, "strap_layers": list(STRAPS[strap]), "gate_lines": False}


# ---- layout and schematic

def draw(name: str, values: dict) -> CascodePair:
    pair = CascodePair(**values)
    cell = pair.draw(name)
    cell.save(gds=f"{name}.gds")
    run = STUDY / "magic" / name
    magic.run(cell.script(), run, [f"{name}.mag", f"{name}.gds"], name=name)
    (STUDY / "gds").mkdir(parents=True, exist_ok=True)
    shutil.copy(run / f"{name}.gds", STUDY / "gds" / f"{name}.gds")
    schematic.write(name, "CascodePair", values, STUDY / "netlist")
    return pair


def write_config(cells: list[str]) -> None:
    listed = ", ".join(f'"{c}"' for c in cells)
    CONFIG.write_text(
        'include = "signoff/primitives.limits.toml"\n'
        'name = "study"\n\n'
        "[library]\n"
        f"cells = [{listed}]\n"
        'layout = "build/study/gds/{cell}.gds"\n'
        'schematic = "build/study/netlist/{cell}.spice"\n'
        'parasitics = "rc"\n')


def bounding_box(name: str) -> tuple[float, float]:
    script = STUDY / "bbox.py"
    script.write_text("import pya\n"
                      "layout = pya.Layout()\n"
                      "layout.read(path)\n"
                      "box = layout.top_cell().dbbox()\n"
                      "print(f'BOX {box.width()} {box.height()}')\n")
    out = subprocess.run(["klayout", "-b", "-rd", f"path={STUDY / 'gds' / f'{name}.gds'}", "-r", str(script)],
                         capture_output=True, text=True).stdout
    width, height = re.search(r"^BOX (\S+) (\S+)$", out, re.M).groups()
    return float(width), float(height)


def extract(name: str) -> tuple[bool, str, float]:
    """signoff extract on one cell; passed only when it exits 0 and the netlist is new."""
    target = ROOT / "build" / "extracted" / f"{name}.spice"
    target.unlink(missing_ok=True)
    start = time.time()
    proc = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), name], cwd=ROOT,
                          capture_output=True, text=True)
    took = time.time() - start
    log = STUDY / "extract" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(proc.stdout + proc.stderr)
    ok = proc.returncode == 0 and target.is_file()
    last = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or [""]
    return ok, last[0], took


# ---- simulation

def header(title: str) -> str:
    lines = [title, ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in ("continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
                 "continuous/models_global", "continuous/models_fet", "corners/tt"):
        lines.append(f".include {MODELS}/{part}.spice")
    lines.append(".temp 27")
    return "\n".join(lines) + "\n"


def bare(pair: CascodePair, drain: str, gate: str, cascode_gate: str, tag: str, half_um: float = 0.0) -> str:
    """The schematic's two devices; with HALF_UM, each finger has that much diffusion on either side."""
    thin, thick = pair.arrays
    nt, nk = pair.fingers
    out = []
    for device, array, count, d, g, s in (("nfet_01v8", thin, nt, f"m{tag}", gate, "0"),
                                          ("nfet_g5v0d10v5", thick, nk, drain, cascode_gate, f"m{tag}")):
        w, l = array.w_um, array.l_um
        junction = ""
        if half_um:
            area, perimeter = w * half_um, w + 2 * half_um
            junction = f" nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        out.append(f"XM{tag}{len(out) + 1} {d} {g} {s} 0 sky130_fd_pr__{device} w={w:g} l={l:g}{junction} m={count}")
    return "\n".join(out) + "\n"


def ron_deck(name: str, pair: CascodePair) -> str:
    return (header(f"* {name}: on-resistance at tt, 27 C, G and GC at {VDD} V, {VDS * 1000:g} mV from D to S")
            + f".include {ROOT / 'build' / 'extracted' / (name + '.spice')}\n"
            f"Vg g 0 {VDD}\n"
            f"Xa da g g 0 0 {name}\n"
            f"Va da 0 {VDS}\n"
            + bare(pair, "rb", "g", "g", "b")
            + f"Vb rb 0 {VDS}\n"
            ".control\nop\n"
            f"let ron = {VDS} / (-i(Va))\n"
            f"let bare = {VDS} / (-i(Vb))\n"
            'echo "ron_ohm = $&ron"\necho "bare_ron_ohm = $&bare"\n'
            ".endc\n.end\n")


def charge_deck(name: str, pair: CascodePair) -> str:
    """benches/pair_charge.sp with this one pair in place of the library's, at tt."""
    kept, control = [], False
    bench = (ROOT / "benches" / "pair_charge.sp").read_text().splitlines()
    for line in bench[1:]:
        if line.startswith(("Xcas_", "Vcas_", "XM", "Vbare_", "wrdata")):
            continue
        if line.startswith(".control"):
            control = True
        if line.startswith("tran "):
            # 10 ps steps: at ws_f5_a4_m3 the charge is within 0.04 % of 1 ps steps, six times faster
            line = "tran 10p 1n"
        kept.append(line)
        if line.startswith("set wr_vecnames"):
            kept += [f"wrdata {tag}_{SUFFIX}.txt i(V{tag}) v(d_{tag})" for tag in ("charge_cas", "charge_bare")]
        if line.startswith("* pairs"):
            kept += [f"Xpair d_charge_cas 0 gc 0 0 {name}", "Vcharge_cas d_charge_cas 0 pwl(0 0 1n {vtop})"]
        if line.startswith("* bare devices"):
            kept += [bare(pair, "d_charge_bare", "0", "gc", "b", HALF_STRIP_UM).rstrip(),
                     "Vcharge_bare d_charge_bare 0 pwl(0 0 1n {vtop})"]
    if not control or not any(l.startswith("tran ") for l in kept):
        raise RuntimeError("benches/pair_charge.sp has no .control block or tran line")
    return (header(bench[0]) + f".param vdd = {VDD}\n"
            + f".include {ROOT / 'build' / 'extracted' / (name + '.spice')}\n" + "\n".join(kept) + "\n")


def ngspice(deck: str, folder: Path, name: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's models want ngspice's HSPICE compatibility, as signoff sets it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M)}


def simulate(name: str, pair: CascodePair) -> tuple[dict, float]:
    start = time.time()
    folder = STUDY / "sim" / name
    figures = ngspice(ron_deck(name, pair), folder, "ron")
    ngspice(charge_deck(name, pair), folder, "charge")
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "charge.py"), str(folder)],
                         capture_output=True, text=True).stdout
    figures.update({k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)})
    return figures, time.time() - start


# ---- the study

def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", help="study points by name (default every one)")
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    ap.add_argument("--csv", default=str(HERE / "points.csv"))
    args = ap.parse_args()

    chosen = [p for p in points() if not args.cells or p[0] in args.cells]
    rows, drawn = {}, {}
    for name, finger, subarrays, strap in chosen:
        row = {"cell": name, "finger_um": finger, "subarrays": subarrays, "strap_layers": "-".join(STRAPS[strap])}
        rows[name] = row
        try:
            start = time.time()
            drawn[name] = draw(name, params(finger, subarrays, strap))
            width, height = bounding_box(name)
            row.update(width_um=f"{width:.3f}", height_um=f"{height:.3f}", area_um2=f"{width * height:.1f}")
            print(f"{name}: drawn in {time.time() - start:.1f} s, {width:.2f} x {height:.2f} um", flush=True)
        except SizeError as refused:
            row["status"] = f"refused: {refused}"
            print(f"{name}: refused: {refused}", flush=True)

    # extraction one cell at a time, so that each one's time is its own
    write_config(list(drawn))
    for name in list(drawn):
        ok, last, took = extract(name)
        print(f"{name}: extracted in {took:.1f} s, {'passed' if ok else 'FAILED'}: {last}", flush=True)
        if not ok:
            rows[name]["status"] = f"extract failed: {last}"
            del drawn[name]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(drawn, pool.map(lambda n: simulate(n, drawn[n]), drawn)))
    for name, (figures, took) in results.items():
        row = rows[name]
        need = ("ron_ohm", "bare_ron_ohm", f"cdrain_cas_{SUFFIX}_pf", f"cdrain_bare_{SUFFIX}_pf")
        if not all(k in figures for k in need):
            row["status"] = f"simulation failed, see {STUDY / 'sim' / name}"
            print(f"{name}: simulation failed", flush=True)
            continue
        ron, bare_ron = figures["ron_ohm"], figures["bare_ron_ohm"]
        row.update(ron_ohm=f"{ron:.3f}", bare_ron_ohm=f"{bare_ron:.3f}",
                   wiring_pct=f"{100 * (ron / bare_ron - 1):.1f}",
                   drain_charge_pf=f"{figures[need[2]]:.4f}", bare_charge_pf=f"{figures[need[3]]:.4f}",
                   status="ok")
        print(f"{name}: simulated in {took:.1f} s, Ron {ron:.3f} ohm, bare {bare_ron:.3f} ohm, "
              f"charge {figures[need[2]]:.4f} pF", flush=True)

    with open(args.csv, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=FIELDS)
        writer.writeheader()
        for name, *_ in chosen:
            writer.writerow(rows[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
