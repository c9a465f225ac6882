#!/usr/bin/env python3
"""The class E stage's tran bench with the driver cell, the first-draft chain or an ideal pulse on G."""

import argparse
import hashlib
import heapq
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PAIR = "cas_400_760_gl"
VGC = 2.4
STATED_DRIVER_MW = 5.4
SETTLE = 20
LOW_PERIODS = 5
AFTER_PERIODS = 20
RAMP_PERIODS = 60
OFF_PERIODS = 20

TRAN = ["pout_dbm", "de_pct", "pae_pct", "pstage_mw", "pdriver_mw", "vds_sw_max", "vds_cas_max",
        "settle_db", "vmim_max", "h2_dbc"]
G_FIGURES = ["min_v", "max_v", "duty_pct", "rise_ps", "fall_ps"]
STARTUP = ["drain_peak_v", "vcas_peak_v", "mid_peak_v", "drain_ramp_v", "vcas_ramp_v", "g_low_max_v"]
RETURN = ["vcas_before_v", "drain_return_v", "vcas_return_v", "mid_return_v", "g_off_max_v"]

# the first-draft driver's cascode gate pump, replaced here by the ideal GC
PUMP = ["XCP1", "XCP2", "XQ1", "XQ2", "XQ3", "XQ4", "XK", "XK2", "XRPU", "XGCD", "XCGC"]


class StudyError(Exception):
    pass


def replace_once(text: str, old: str, new: str, what: str) -> str:
    count = text.count(old)
    if count != 1:
        raise StudyError(f"{what}: expected the text {old.strip()!r} once, found it {count} times")
    return text.replace(old, new)


def statement(text: str, name: str) -> str:
    """One element of a netlist with its continuation lines."""
    found = re.findall(rf"^{re.escape(name)} .*\n(?:\+.*\n)*", text, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"no single element {name} in the netlist ({len(found)} found)")
    return found[0]


def subckt(text: str, name: str) -> str:
    found = re.findall(rf"^\.subckt {name} .*?^\.ends\b.*\n", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise StudyError(f"no single subcircuit {name} ({len(found)} found)")
    return found[0]


def has_node(text: str, node: str) -> bool:
    return re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", text, re.I) is not None


# driver variants

def cell_driver(text: str, soft_start: bool) -> str:
    body = subckt(text, "classe_driver")
    if not re.search(r"^\.subckt classe_driver RFIN EN READY VDD G VSS\s*$", body, re.M):
        raise StudyError("the driver's port list is not RFIN EN READY VDD G VSS")
    if not soft_start:
        # XRS is shorted by a 0 V source so that HG follows OFF with no RC, and XCM goes
        body = replace_once(body, statement(body, "XRS"), "VRS HG OFF 0\n", "soft start")
        body = replace_once(body, statement(body, "XCM"), "", "soft start")
    return body


def draft_driver(stage: str) -> str:
    body = subckt(stage, "classe_driver_draft")
    for name in PUMP:
        body = replace_once(body, statement(body, name), "", "first-draft pump")
    return replace_once(body, ".subckt classe_driver_draft RFIN EN VDD G GC VSS",
                        ".subckt classe_driver_draft RFIN EN VDD G VSS", "first-draft ports")


def pair_with_mid(text: str) -> str:
    return replace_once(text, f".subckt {PAIR} D G GC S B\n", f".subckt {PAIR} D G GC S B mid\n", "pair")


# the switch's far finger

def gate_fingers(pair: str, net: str = "G") -> dict[str, float]:
    """Gate area (um2) hung on each piece of NET, from the pair's transistors."""
    fingers: dict[str, float] = {}
    for line in pair.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
            continue
        gate = fields[2]
        if gate != net and not gate.startswith(net + "__"):
            continue
        size = dict(re.findall(r"\b([wl])=(\S+)", line.lower()))
        if "w" not in size or "l" not in size:
            raise StudyError(f"no w or l on {fields[0]}")
        fingers[gate] = fingers.get(gate, 0.0) + float(size["w"]) * float(size["l"])
    if not fingers:
        raise StudyError(f"no transistor gate on {net}")
    return fingers


def gate_resistors(pair: str, net: str = "G") -> dict[str, dict[str, float]]:
    conductance: dict[str, dict[str, float]] = {}
    for line in pair.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("R"):
            continue
        a, b = fields[1], fields[2]
        if not all(n == net or n.startswith(net + "__") for n in (a, b)) or a == b:
            continue
        g = 1.0 / float(fields[3])
        conductance.setdefault(a, {})[b] = conductance.get(a, {}).get(b, 0.0) + g
        conductance.setdefault(b, {})[a] = conductance.get(b, {}).get(a, 0.0) + g
    return conductance


def elmore(conductance: dict[str, dict[str, float]], charge: dict[str, float], port: str) -> dict[str, float]:
    """Voltage of every node with PORT grounded and CHARGE injected as currents, in ohm times the
    charge's unit: each node's Elmore delay over the gate capacitance per unit of charge."""
    if port not in conductance:
        raise StudyError(f"the port {port} has no resistor")
    graph = {node: dict(edges) for node, edges in conductance.items()}
    load = {node: charge.get(node, 0.0) for node in graph}
    missing = set(charge) - set(graph)
    if missing:
        raise StudyError(f"fingers with no resistor: {sorted(missing)[:3]}")

    # eliminate by least degree; the mesh is nearly a tree, so fill stays small
    order = []
    heap = [(len(edges), node) for node, edges in graph.items() if node != port]
    heapq.heapify(heap)
    done = set()
    while heap:
        degree, node = heapq.heappop(heap)
        if node in done or degree != len(graph[node]):
            continue
        edges = graph.pop(node)
        total = sum(edges.values())
        if total <= 0:
            raise StudyError(f"{node} is not joined to {port}")
        for a, ga in edges.items():
            del graph[a][node]
            load[a] += ga / total * load[node]
            for b, gb in edges.items():
                if a < b:
                    g = ga * gb / total
                    graph[a][b] = graph[a].get(b, 0.0) + g
                    graph[b][a] = graph[b].get(a, 0.0) + g
        for a in edges:
            if a != port:
                heapq.heappush(heap, (len(graph[a]), a))
        order.append((node, edges, total))
        done.add(node)

    volts = {port: 0.0}
    for node, edges, total in reversed(order):
        volts[node] = (load[node] + sum(g * volts[a] for a, g in edges.items())) / total
    return volts


def far_finger(pair: str, net: str = "G") -> tuple[str, float, float]:
    """The finger piece of NET with the largest Elmore delay from the port, with its delay and the
    nearest finger's, both as ohm (the delay over the net's whole gate capacitance)."""
    fingers = gate_fingers(pair, net)
    volts = elmore(gate_resistors(pair, net), fingers, net)
    unreached = set(fingers) - set(volts)
    if unreached:
        raise StudyError(f"fingers not joined to {net}: {sorted(unreached)[:3]}")
    total = sum(fingers.values())
    far = max(fingers, key=lambda node: volts[node])
    near = min(volts[node] for node in fingers)
    return far, volts[far] / total, near / total


# stage netlist

def stage_netlist(driver: str, driver_text: str, stage: str, pair: str, far: str, ready_port: bool,
                  soft_start: bool = True, pulse_delay: str = "0") -> str:
    ports = "RFIN EN VDD DRAIN OUT VSS" + (" READY" if ready_port else "")
    ready = "READY" if ready_port else "EN"
    if driver == "ideal":
        g_source = f"VG G VSS pulse(0 {{vdd}} {pulse_delay} 20p 20p {{0.5 / f0 - 20p}} {{1 / f0}})\n"
        parts = [g_source]
        tail = ""
    elif driver == "draft":
        parts = ["XDRV RFIN EN VDD G VSS classe_driver_draft\n"]
        tail = draft_driver(stage)
    else:
        parts = [f"XDRV RFIN EN {ready} VDD G VSS classe_driver\n"]
        tail = cell_driver(driver_text, soft_start)
    parts.append(f"VGC GC VSS {VGC}\n")
    parts.append(f"XSTACK DRAIN G GC VSS VSS MID {PAIR}\n")
    parts += [statement(stage, name) for name in ("XC01", "XC02", "XR01", "XR02")]
    top = f".subckt classe_stage {ports}\n" + "".join(parts) + ".ends\n"
    return "\n".join([f"* stage for runs/driver-cell, far finger {far}", top, tail, pair_with_mid(pair)])


# benches

def drop_units(deck: str, units: list[int]) -> str:
    first = re.findall(r"^let vmim = m(\d+)\n", deck, re.M)
    if len(first) != 1:
        raise StudyError("bench: no single line 'let vmim = m...'")
    for k in units:
        line = re.findall(rf"^let u{k} = .*\n", deck, re.M)
        if len(line) != 1:
            raise StudyError(f"bench: no single line 'let u{k} = ...'")
        deck = replace_once(deck, line[0], "", f"unit u{k}")
        deck = replace_once(deck, f"meas tran m{k} max u{k} from=$&t1 to=$&t2\n", "", f"unit u{k}")
        block = f"if m{k} > vmim\n  let vmim = m{k}\nend\n"
        if k != int(first[0]):
            deck = replace_once(deck, block, "", f"unit u{k}")

    # the running maximum starts from the first unit left
    if int(first[0]) in units:
        kept = sorted(int(n) for n in re.findall(r"^meas tran m(\d+) max", deck, re.M))
        if not kept:
            raise StudyError("bench: every MIM unit dropped")
        deck = replace_once(deck, f"let vmim = m{first[0]}\n", f"let vmim = m{kept[0]}\n", "vmim")
    return deck


def g_lines(node: str, tag: str) -> str:
    v = f"v({node})"
    return f"""meas tran {tag}min min {v} from=$&t1 to=$&t2
meas tran {tag}max max {v} from=$&t1 to=$&t2
let {tag}vh = vsupply / 2
let {tag}v20 = {tag}min + 0.2 * ({tag}max - {tag}min)
let {tag}v80 = {tag}min + 0.8 * ({tag}max - {tag}min)
meas tran {tag}up when {v}=$&{tag}vh rise=1 td=$&t1
meas tran {tag}down when {v}=$&{tag}vh fall=1 td=$&{tag}up
meas tran {tag}r20 when {v}=$&{tag}v20 rise=1 td=$&t1
meas tran {tag}r80 when {v}=$&{tag}v80 rise=1 td=$&{tag}r20
meas tran {tag}f80 when {v}=$&{tag}v80 fall=1 td=$&t1
meas tran {tag}f20 when {v}=$&{tag}v20 fall=1 td=$&{tag}f80
let {tag}duty = 100 * ({tag}down - {tag}up) / period
let {tag}rise = 1e12 * ({tag}r80 - {tag}r20)
let {tag}fall = 1e12 * ({tag}f20 - {tag}f80)
echo "{tag}_min_v = $&{tag}min"
echo "{tag}_max_v = $&{tag}max"
echo "{tag}_duty_pct = $&{tag}duty"
echo "{tag}_rise_ps = $&{tag}rise"
echo "{tag}_fall_ps = $&{tag}fall"
"""


def tran_deck(bench: str, far: str, driver_n1: bool) -> str:
    deck = replace_once(bench, "let nset = 125\n", f"let nset = {SETTLE}\n", "bench settling")

    # no shunt MIM beside the extracted pair, no doubler and no XCGC on the ideal GC (u8 would
    # read the source's 2.4 V as a MIM's), and no N1 behind an ideal pulse
    dropped = [1, 2, 6, 7, 8] + ([] if driver_n1 else [5])
    deck = drop_units(deck, dropped)

    probes = "* G at the driver's output and at the switch's far finger\n"
    probes += g_lines("xdut.g", "gport") + g_lines(f"xdut.xstack.{far.lower()}", "gfar")
    return replace_once(deck, "\n.endc\n", "\n" + probes + ".endc\n", "bench end")


def circuit(bench: str) -> str:
    head, mark, _ = bench.partition("\n.control\n")
    if not mark:
        raise StudyError("bench: no .control line")
    return head + "\n"


def startup_deck(bench: str) -> str:
    deck = replace_once(circuit(bench), "Xdut rfin en vddp drain out 0 classe_stage\n",
                        "Xdut rfin en vddp drain out 0 ready classe_stage\n"
                        f"Vready ready 0 pwl(0 0 {{{LOW_PERIODS} / f0}} 0 {{{LOW_PERIODS} / f0 + 20p}} {{vdd}})\n",
                        "bench instance")
    first = LOW_PERIODS + AFTER_PERIODS
    periods = LOW_PERIODS + RAMP_PERIODS
    return deck + f"""
.control
set num_threads=1
let tstep = period / 200
let tmax = period / 100
let tready = {LOW_PERIODS} * period
let t1 = {first} * period
let t2 = {periods} * period
let tend = t2 + period
tran $&tstep $&tend 0 $&tmax

* the first {AFTER_PERIODS} periods after READY, and the whole ramp
let vcas = v(drain) - v(xdut.mid)
meas tran glow max v(xdut.g) from=0 to=$&tready
meas tran drainpk max v(drain) from=$&tready to=$&t1
meas tran vcaspk max vcas from=$&tready to=$&t1
meas tran midpk max v(xdut.mid) from=$&tready to=$&t1
meas tran drainramp max v(drain) from=$&tready to=$&t2
meas tran vcasramp max vcas from=$&tready to=$&t2
{period_table(LOW_PERIODS - 1, periods)}
echo "g_low_max_v = $&glow"
echo "drain_peak_v = $&drainpk"
echo "vcas_peak_v = $&vcaspk"
echo "mid_peak_v = $&midpk"
echo "drain_ramp_v = $&drainramp"
echo "vcas_ramp_v = $&vcasramp"
.endc
.end
"""


def return_deck(bench: str) -> str:
    stop = SETTLE
    back = SETTLE + OFF_PERIODS
    periods = back + AFTER_PERIODS
    # the carrier is gated at whole periods, where the sine passes zero
    deck = replace_once(circuit(bench), "Vrf rfs 0 sin(0 {vs} {f0})\n",
                        "Brf rfs 0 v = {vs} * v(rfon) * sin(6.283185307179586 * {f0} * time)\n"
                        f"Vrfon rfon 0 pwl(0 1 {{{stop} / f0}} 1 {{{stop} / f0 + 20p}} 0"
                        f" {{{back} / f0}} 0 {{{back} / f0 + 20p}} 1)\n",
                        "bench carrier")
    return deck + f"""
.control
set num_threads=1
let tstep = period / 200
let tmax = period / 100
let tstop = {stop} * period
let toff = {stop + 1} * period
let tback = {back} * period
let tlast = {stop - 10} * period
let t2 = {periods} * period
let tend = t2 + period
tran $&tstep $&tend 0 $&tmax

let vcas = v(drain) - v(xdut.mid)
meas tran vcasbefore max vcas from=$&tlast to=$&tstop
meas tran goff max v(xdut.g) from=$&toff to=$&tback
meas tran drainret max v(drain) from=$&tback to=$&t2
meas tran vcasret max vcas from=$&tback to=$&t2
meas tran midret max v(xdut.mid) from=$&tback to=$&t2
{period_table(stop - 2, periods)}
echo "vcas_before_v = $&vcasbefore"
echo "g_off_max_v = $&goff"
echo "drain_return_v = $&drainret"
echo "vcas_return_v = $&vcasret"
echo "mid_return_v = $&midret"
.endc
.end
"""


def period_table(first: int, end: int) -> str:
    """Per-period peaks, printed without '=' so that they are not taken for figures."""
    return f"""let k = {first}
while k < {end}
  let a = k * period
  let b = (k + 1) * period
  meas tran pdrain max v(drain) from=$&a to=$&b
  meas tran pvcas max vcas from=$&a to=$&b
  meas tran pgmax max v(xdut.g) from=$&a to=$&b
  echo "period $&k drain $&pdrain vcas $&pvcas gmax $&pgmax"
  let k = k + 1
end"""


# logs

def figures(log: str, names: list[str], where: str = "") -> dict[str, float]:
    """NAMES from a run's log; a figure missing, printed twice or not a finite number is an error."""
    said: dict[str, list[str]] = {}
    for name, value in re.findall(r"^(\w+) = (.*?)\s*$", log, re.M):
        said.setdefault(name, []).append(value)
    found = {}
    for name in names:
        values = said.get(name, [])
        if len(values) != 1:
            raise StudyError(f"{where}: {name} printed {len(values)} times")
        try:
            number = float(values[0])
        except ValueError:
            raise StudyError(f"{where}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{where}: {name} = {values[0]}")
        found[name] = number
    return found


def period_rows(log: str) -> list[tuple[int, float, float, float]]:
    rows = re.findall(r"^period (\S+) drain (\S+) vcas (\S+) gmax (\S+)\s*$", log, re.M)
    return [(int(float(k)), float(d), float(c), float(g)) for k, d, c, g in rows]


def pin_dbm(bench: str) -> float:
    found = re.findall(r"^\.param pin_dbm = (\S+)\s*$", bench, re.M)
    if len(found) != 1:
        raise StudyError("bench: no single '.param pin_dbm = ...'")
    return float(found[0])


def stated_pae(values: dict[str, float], pin: float) -> float:
    pout = 1e-3 * 10 ** (values["pout_dbm"] / 10)
    return 100 * (pout - 1e-3 * 10 ** (pin / 10)) / (1e-3 * (values["pstage_mw"] + STATED_DRIVER_MW))


def cpu_seconds(text: str) -> float:
    """User plus system seconds from /usr/bin/time -f '%U %S', whose last line they are."""
    lines = text.strip().splitlines()
    try:
        user, system = (float(field) for field in lines[-1].split())
    except (IndexError, ValueError):
        raise StudyError(f"time: {text.strip()!r}") from None
    return user + system


# runs

def simulate(work: Path, corner: str) -> tuple[str, float]:
    out = work / "build/signoff" / corner
    timing = work / f"time.{corner}"
    done = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(timing),
                           "signoff", "sim", "signoff/classe_stage.toml", "tran", "--schematic", "--samples", "0",
                           "--corner", corner, "-j", "1", "--out", str(out)],
                          cwd=work, capture_output=True, text=True)
    logs = sorted(out.glob(f"**/tran/{corner}/run.log"))
    if len(logs) != 1:
        raise StudyError(f"no run log at {corner} in {out}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return logs[0].read_text(), cpu_seconds(timing.read_text())


def driver_config(config: str, parasitics: str) -> str:
    cell = re.findall(r'^\[\[cell\]\]\nname = "classe_driver"\n(?:(?!\[\[).*\n)*', config, re.M)
    if len(cell) != 1:
        raise StudyError("driver configuration: no single [[cell]] classe_driver")
    block = replace_once(cell[0], 'parasitics = "c"\n', f'parasitics = "{parasitics}"\n', "driver configuration")
    return replace_once(config, cell[0], block, "driver configuration")


def extract_driver(folder: Path, parasitics: str = "rc") -> Path:
    """The driver cell extracted into FOLDER through a copy of its configuration, its cell's
    parasitics set to PARASITICS."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "classe_driver.toml"
    copy.write_text(driver_config((ROOT / "signoff/classe_driver.toml").read_text(), parasitics))
    done = subprocess.run(["signoff", "extract", str(copy), "classe_driver", "--to", str(folder),
                           "--out", str(folder / "out")], cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "classe_driver.spice"
    if done.returncode or not netlist.is_file():
        raise StudyError(f"signoff extract classe_driver: {(done.stdout + done.stderr).strip()[-1500:]}")
    return netlist


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--driver", default="cell",
                        help="cell (its schematic), draft, ideal, or a path to the extracted cell's netlist")
    parser.add_argument("--study", choices=["tran", "startup", "return"], default="tran")
    parser.add_argument("--corner", nargs="+", default=["ss_lv_hot"])
    parser.add_argument("--no-soft-start", action="store_true", help="XRS shorted and XCM removed")
    parser.add_argument("--pair", default=str(ROOT / f"build/extracted/{PAIR}.spice"))
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--label", help="the driver's name in the printed rows")
    parser.add_argument("--keep", action="store_true")
    parser.add_argument("--extract-driver", metavar="FOLDER", help="only extract the driver cell into FOLDER")
    parser.add_argument("--parasitics", choices=["rc", "c"], default="rc", help="for --extract-driver")
    args = parser.parse_args()

    if args.extract_driver:
        print(extract_driver(Path(args.extract_driver), args.parasitics))
        return 0

    driver = args.driver
    if driver not in ("cell", "draft", "ideal"):
        driver_text = Path(driver).read_text()
        label = f"extracted:{driver}"
    else:
        driver_text = (ROOT / "build/netlist/classe_driver.spice").read_text() if driver == "cell" else ""
        label = driver
    label = args.label or label
    if args.no_soft_start:
        if driver in ("draft", "ideal"):
            raise StudyError("--no-soft-start needs the driver cell")
        label += ",no-soft-start"
    if args.study != "tran" and driver == "draft":
        raise StudyError("the first-draft chain has no READY")

    stage = (ROOT / "build/netlist/classe_stage.spice").read_text()
    pair = Path(args.pair).read_text()
    bench = (ROOT / "benches/tran.sp").read_text()
    far, far_ohm, near_ohm = far_finger(pair)
    kind = "draft" if driver == "draft" else "ideal" if driver == "ideal" else "cell"
    netlist = stage_netlist(kind, driver_text, stage, pair, far, ready_port=args.study == "startup",
                            soft_start=not args.no_soft_start,
                            pulse_delay=f"{{{LOW_PERIODS} / f0}}" if args.study == "startup" else "0")
    if args.study == "tran":
        n1 = kind == "draft" or (kind == "cell" and has_node(subckt(driver_text, "classe_driver"), "N1"))
        deck, names = tran_deck(bench, far, n1), TRAN + [f"{tag}_{name}" for tag in ("gport", "gfar")
                                                          for name in G_FIGURES]
    elif args.study == "startup":
        deck, names = startup_deck(bench), STARTUP
    else:
        deck, names = return_deck(bench), RETURN

    # the driver, stage and bench are edited by others as we run, so each row names what it read
    inputs = "/".join(hashlib.sha256(text.encode()).hexdigest()[:8] for text in (driver_text, stage, bench))
    if args.study == "tran":
        print(f"# far finger {far}: {far_ohm:.3g} ohm, nearest {near_ohm:.3g} ohm", flush=True)

    work = Path(tempfile.mkdtemp(prefix="driver-cell."))
    for part in ("benches", "signoff"):
        shutil.copytree(ROOT / part, work / part)
    (work / "build/netlist").mkdir(parents=True)
    (work / "build/netlist/classe_stage.spice").write_text(netlist)
    (work / "benches/tran.sp").write_text(deck)

    def attempt(corner: str) -> tuple[str, float] | StudyError:
        try:
            return simulate(work, corner)
        except StudyError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = dict(zip(args.corner, pool.map(attempt, args.corner)))
    failed = []
    for corner, run in runs.items():
        if isinstance(run, StudyError):
            failed.append(str(run))
            continue
        log, cpu = run
        try:
            values = figures(log, names, f"{args.study} {label} {corner}")
        except StudyError as error:
            failed.append(str(error))
            readable = []
            for name in names:
                try:
                    readable.append(f"{name}={figures(log, [name])[name]:.4g}")
                except StudyError:
                    readable.append(f"{name}=none")
            print(f"# failed {args.study} {label} {corner} {' '.join(readable)} cpu_s={cpu:.0f} inputs={inputs}",
                  flush=True)
            continue
        if kind == "ideal" and args.study == "tran":
            values["pae_stated_pct"] = stated_pae(values, pin_dbm(bench))
        row = " ".join(f"{name}={value:.4g}" for name, value in values.items())
        print(f"{args.study} {label} {corner} {row} cpu_s={cpu:.0f} inputs={inputs}", flush=True)
        for k, drain, vcas, gmax in period_rows(log):
            print(f"# {args.study} {label} {corner} period {k} drain {drain:.4g} vcas {vcas:.4g} gmax {gmax:.4g}")
    if args.keep or failed:
        print(f"# kept {work}")
    else:
        shutil.rmtree(work)
    if failed:
        raise StudyError("\n".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"stage: {error}")
