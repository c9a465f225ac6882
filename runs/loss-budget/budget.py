#!/usr/bin/env python3
"""Where the class E stage's supply power goes, with the extracted cascode pair in place of XM1 and XM2."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
STAGE = ROOT / "build/netlist/classe_stage.spice"
EXTRACTED = ROOT / "build/loss-budget/extracted/cas_400_760.spice"
WORK = ROOT / "build/loss-budget/budget"
CELL = "cas_400_760"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TOLERANCE = 0.03
RLOAD = 50.0

CORNERS = {"ss_lv_hot": ("ss", 1.35, 125, "high"), "ff_hv_hot": ("ff", 1.65, 125, "low")}
NETS = ("G", "GC", "S", "D", "mid", "B")
SWITCH = "sky130_fd_pr__nfet_01v8"
CASCODE = "sky130_fd_pr__nfet_g5v0d10v5"

# pair ports as the stage names them: D, G and GC behind their 0 V sources, S and B on ground
PORTS = {"D": "xdut.pd", "G": "xdut.pg", "GC": "xdut.pgc", "S": None, "B": None, "mid": "xdut.mid"}
PORT_SOURCES = {"D": "vpd", "G": "vpg", "GC": "vpgc"}

# elements of the first-draft driver that make the cascode gate, and the chain's nodes they touch
BIAS = {"XCP1": ("G", "GP"), "XCP2": ("GB", "GBP"), "XQ1": ("VDRV", "VDRVB"), "XQ2": ("VDRV", "VDRVB"),
        "XK2": ("VDRV", "VDRVB"), "XRPU": ("VDRV", "VDRVB"), "XGCD": ("ENB", "ENBB")}
BIAS_ONLY = ("XQ3", "XQ4", "XK", "XCGC")
BOUNDARY = {"VBG": ("G", "GP"), "VBGB": ("GB", "GBP"), "VBDRV": ("VDRV", "VDRVB"), "VBEN": ("ENB", "ENBB")}

FLOWS = ["p_vpa", "p_vdd", "p_ven", "p_rfin", "p_rf", "p_r0", "p_load", "amp1", "p_ladder_d", "p_ladder_o", "p_shunt",
         "p_pair_d", "p_pair_g", "p_pair_gc", "p_bias_vdrv", "p_bias_g", "p_bias_gb", "p_bias_enb",
         "i_bias_vdrv", "p_switch", "p_cascode", *[f"w_{net}" for net in NETS]]
FIGURES = ["pout_dbm", "de_pct", "pae_pct", "vds_sw_max", "vds_cas_max", "settle_db", "gc_avg_v", "vmid_min"]


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str


sys.path.insert(0, str(ROOT / "runs" / "driver-study"))
from run import models  # noqa: E402  the kit's model files, as signoff sim includes them


def joined(text: str) -> list[str]:
    # statements with their continuation lines folded in
    return text.replace("\n+", " ").splitlines()


def node_count(fields: list[str]) -> int:
    for position, field in enumerate(fields):
        if field.startswith("sky130_fd_pr__"):
            return position - 1
    raise BudgetError(f"no kit model in {' '.join(fields[:3])}")


def reconnect(lines: list[str], name: str, old: str, new: str) -> None:
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == name:
            count = node_count(fields)
            nodes = [new if node == old else node for node in fields[1:count + 1]]
            if old not in fields[1:count + 1]:
                raise BudgetError(f"{name} does not touch {old}")
            lines[number] = " ".join([name, *nodes, *fields[count + 1:]])
            return
    raise BudgetError(f"no {name} in the stage netlist")


def drop(lines: list[str], name: str) -> str:
    for number, line in enumerate(lines):
        if line.split()[:1] == [name]:
            return lines.pop(number)
    raise BudgetError(f"no {name} in the stage netlist")


def subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    start = next((n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise BudgetError(f"no subcircuit {cell} in the stage netlist")
    end = next(n for n in range(start, len(lines)) if lines[n].split()[:1] == [".ends"])
    return start, end


def stage_netlist(text: str, pair_cell: str, shunt: bool = False) -> str:
    """The pair PAIR_CELL in place of XM1 and XM2, the shunt MIM kept or dropped, and 0 V sources at
    the pair's ports, at the MIM ladders' ends and between the driver's chain and its bias."""
    lines = joined(text)
    if shunt:
        reconnect(lines, "XCS1", "DRAIN", "SD")
        reconnect(lines, "XRS1", "DRAIN", "SD")
    else:
        for name in ("XCS1", "XCS2", "XRS1", "XRS2"):
            drop(lines, name)
    drop(lines, "XM1")
    drop(lines, "XM2")
    start, _ = subckt_span(lines, "classe_stage")
    if lines[start].split()[2:] != ["RFIN", "EN", "VDD", "DRAIN", "OUT", "VSS"]:
        raise BudgetError(f"unexpected port list: {lines[start]}")
    for name, old, new in (("XC01", "DRAIN", "LD"), ("XR01", "DRAIN", "LD"), ("XC02", "OUT", "LO"),
                           ("XR02", "OUT", "LO")):
        reconnect(lines, name, old, new)
    lines[start + 1:start + 1] = [f"XSTACK PD PG PGC VSS VSS MID {pair_cell}", "VPD DRAIN PD 0", "VPG G PG 0",
                                  "VPGC GC PGC 0", "VLD DRAIN LD 0", "VLO OUT LO 0", *(["VSD DRAIN SD 0"] * shunt)]

    start, end = subckt_span(lines, "classe_driver_draft")
    driver = lines[start:end]
    for name, (old, new) in BIAS.items():
        reconnect(driver, name, old, new)
    # every bias element now sits behind the boundary, and no chain element touches the bias's own nodes
    inner = {"PA", "PB", "KM", "GC", "GP", "GBP", "VDRVB", "ENBB"}
    for line in driver[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        nodes = set(fields[1:node_count(fields) + 1])
        if fields[0] in BIAS or fields[0] in BIAS_ONLY:
            if nodes & {"VDRV", "G", "GB", "ENB", "VDD", "RFIN", "EN"}:
                raise BudgetError(f"bias element {fields[0]} still on a chain node")
        elif nodes & inner:
            raise BudgetError(f"unknown element {fields[0]} on the cascode gate's nodes")
    driver[1:1] = [f"{name} {a} {b} 0" for name, (a, b) in BOUNDARY.items()]
    lines[start:end] = driver
    return "\n".join(lines) + "\n"


def bare_pair(text: str, cell: str) -> str:
    """XM1 and XM2 of the stage netlist as a pair with the extracted cell's ports, and a 0 V source
    at the switch's drain, because MID joins the two devices directly."""
    lines = joined(text)
    switch, cascode = drop(lines, "XM1").split(), drop(lines, "XM2").split()
    if switch[1:5] != ["MID", "G", "VSS", "VSS"] or cascode[1:5] != ["DRAIN", "GC", "MID", "VSS"]:
        raise BudgetError("the stack's XM1 and XM2 are not where expected in the netlist")
    return "\n".join([f".subckt {cell} D G GC S B", "Vmsw mid msw 0", " ".join(["X0", "msw", "G", "S", "B", *switch[5:]]),
                      " ".join(["X1", "D", "GC", "mid", "B", *cascode[5:]]), f".ends {cell}"]) + "\n"


@dataclass
class Pair:
    text: str
    devices: list[Device]
    conductance: dict      # (node, node): siemens, parallel resistors summed
    caps: list             # (node, node, farad)
    probes: dict           # node: the 0 V source at it and the sign of its current into the node


def read_pair(text: str, cell: str) -> Pair:
    lines, devices, conductance, caps, probes = [], [], {}, [], {}
    for line in joined(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if fields[1:] != [cell, "D", "G", "GC", "S", "B"]:
                raise BudgetError(f"{cell}: port list is not D G GC S B: {line}")
            line += " mid"
        elif fields[0].startswith("X"):
            devices.append(Device(fields[0], fields[5], *fields[1:5]))
        elif fields[0].startswith("R"):
            pair = tuple(sorted(fields[1:3]))
            conductance[pair] = conductance.get(pair, 0.0) + 1.0 / float(fields[3])
        elif fields[0].startswith("C"):
            caps.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("V"):
            # a 0 V source between two device terminals: its current enters one and leaves the other
            probes[fields[2]] = (fields[0], "")
            probes[fields[1]] = (fields[0], "-")
        lines.append(line)
    if not any("mid" in pair for pair in conductance) and not any("mid" in (d.d, d.s) for d in devices):
        raise BudgetError(f"{cell} has no node mid")
    return Pair("\n".join(lines) + "\n", devices, conductance, caps, probes)


def net_of(node: str) -> str:
    return node.split("__")[0]


def voltage(node: str) -> str:
    if node in PORTS:
        return f"v({PORTS[node]})" if PORTS[node] else "0"
    return f"v(xdut.xstack.{node.lower()})"


def terminal_current(pair: Pair, node: str, neighbours: dict) -> list[str]:
    """Lines that leave in vector ic the current into the device terminal at NODE."""
    if node in pair.probes:
        source, sign = pair.probes[node]
        return [f"let ic = {sign}i(v.xdut.xstack.{source.lower()})"]
    terminals = sum((d.d, d.g, d.s, d.b).count(node) for d in pair.devices)
    if node in PORT_SOURCES and node not in neighbours and terminals == 1:
        return [f"let ic = i(v.xdut.{PORT_SOURCES[node]})"]
    if node in PORTS or node not in neighbours:
        raise BudgetError(f"device terminal {node} has no wiring to read its current from")
    if terminals != 1:
        raise BudgetError(f"{terminals} device terminals share node {node}")
    # the wiring's currents into the node less what its lumped capacitors take (a few nodes carry one)
    lines = ["let ic = zero"]
    for other, g in neighbours[node]:
        lines.append(f"let ic = ic + ({voltage(other)} - {voltage(node)}) * {g:.9g}")
    for a, b, c in pair.caps:
        if node in (a, b):
            other = b if node == a else a
            lines.append(f"let ic = ic - {c:.9g} * deriv({voltage(node)} - {voltage(other)})")
    return lines


def pair_control(pair: Pair) -> list[str]:
    """Power into each device group from the wiring's currents, and each net's wiring loss."""
    lines = ["let zero = 0 * time", "let p_switch = zero", "let p_cascode = zero",
             *[f"let w_{net.lower()} = zero" for net in NETS]]
    neighbours = {}
    for (a, b), g in pair.conductance.items():
        if net_of(a) != net_of(b) or net_of(a) not in NETS:
            raise BudgetError(f"resistor between {a} and {b} is on no single net of {NETS}")
        neighbours.setdefault(a, []).append((b, g))
        neighbours.setdefault(b, []).append((a, g))
        lines += [f"let q = {voltage(a)} - {voltage(b)}", f"let w_{net_of(a).lower()} = w_{net_of(a).lower()} + q * q * {g:.9g}"]

    for device in pair.devices:
        group = {SWITCH: "p_switch", CASCODE: "p_cascode"}.get(device.model)
        if group is None:
            raise BudgetError(f"{device.name}: unexpected model {device.model}")
        for node in (device.d, device.g, device.s, device.b):
            if voltage(node) == "0":
                continue
            lines += terminal_current(pair, node, neighbours)
            lines.append(f"let {group} = {group} + {voltage(node)} * ic")

    for key in ("p_switch", "p_cascode", *[f"w_{net}" for net in NETS]):
        # vector names are lower case in ngspice; the log keeps the nets' own names
        lines += [f"meas tran m_{key.lower()} avg {key.lower()} from=$&t1 to=$&t2", f'echo "{key} = $&m_{key.lower()}"']
    return lines


BENCH = """
.param rl = 50
.param q = 2.0
.param lfeed = 3.45n
.param pin_dbm = -3
.param w0 = {2 * 3.14159265358979 * f0}
.param l0 = {q * rl / w0}
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}

Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vpa pa 0 {vdd}
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Lf pa f1 {lfeed}
Rf f1 drain {w0 * lfeed / qind}
L0 out o1 {l0}
R0 o1 load {w0 * l0 / qind}
Rl load 0 {rl}
Xdut rfin en vddp drain out 0 classe_stage

.csparam period = {1 / f0}
.csparam rload = {rl}
.csparam vsupply = {vdd}
.csparam fc = {f0}
.csparam pin_w = {1e-3 * pow(10, pin_dbm / 10)}
.csparam rfeed = {w0 * lfeed / qind}
.csparam rl0 = {w0 * l0 / qind}

.control
set num_threads=1
let nset = 125
let tstep = period / 200
let tmax = period / 100
let t1 = nset * period
let th = (nset + 20) * period
let t2 = (nset + 40) * period
tran $&tstep $&t2 $&t1 $&tmax

* supplies and the carrier's input
meas tran ipa avg i(Vpa) from=$&t1 to=$&t2
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
meas tran ien avg i(Ven) from=$&t1 to=$&t2
let prfin = -v(rfin) * i(Vrf)
meas tran m_rfin avg prfin from=$&t1 to=$&t2
let p_vpa = -vsupply * ipa
let p_vdd = -vsupply * idd
let p_ven = -vsupply * ien
echo "p_vpa = $&p_vpa"
echo "p_vdd = $&p_vdd"
echo "p_ven = $&p_ven"
echo "p_rfin = $&m_rfin"

* feed, L0 and load
let prf = (v(f1) - v(drain)) * (v(f1) - v(drain)) / rfeed
let pr0 = (v(o1) - v(load)) * (v(o1) - v(load)) / rl0
let vsq = v(load) * v(load) / rload
meas tran m_rf avg prf from=$&t1 to=$&t2
meas tran m_r0 avg pr0 from=$&t1 to=$&t2
meas tran m_load avg vsq from=$&t1 to=$&t2
echo "p_rf = $&m_rf"
echo "p_r0 = $&m_r0"
echo "p_load = $&m_load"

* series ladder, the pair's ports and the cascode gate's bias
let pld = v(drain) * i(v.xdut.vld)
let plo = v(out) * i(v.xdut.vlo)
let ppd = v(drain) * i(v.xdut.vpd)
let ppg = v(xdut.g) * i(v.xdut.vpg)
let ppgc = v(xdut.gc) * i(v.xdut.vpgc)
let pbdrv = v(xdut.xdrv.vdrv) * i(v.xdut.xdrv.vbdrv)
let pbg = v(xdut.g) * i(v.xdut.xdrv.vbg)
let pbgb = v(xdut.xdrv.gb) * i(v.xdut.xdrv.vbgb)
let pben = v(xdut.xdrv.enb) * i(v.xdut.xdrv.vben)
meas tran m_ld avg pld from=$&t1 to=$&t2
meas tran m_lo avg plo from=$&t1 to=$&t2
meas tran m_pd avg ppd from=$&t1 to=$&t2
meas tran m_pg avg ppg from=$&t1 to=$&t2
meas tran m_pgc avg ppgc from=$&t1 to=$&t2
meas tran m_bdrv avg pbdrv from=$&t1 to=$&t2
meas tran m_bg avg pbg from=$&t1 to=$&t2
meas tran m_bgb avg pbgb from=$&t1 to=$&t2
meas tran m_ben avg pben from=$&t1 to=$&t2
meas tran m_ibdrv avg i(v.xdut.xdrv.vbdrv) from=$&t1 to=$&t2
echo "p_ladder_d = $&m_ld"
echo "p_ladder_o = $&m_lo"
@SHUNT@
echo "p_pair_d = $&m_pd"
echo "p_pair_g = $&m_pg"
echo "p_pair_gc = $&m_pgc"
echo "p_bias_vdrv = $&m_bdrv"
echo "p_bias_g = $&m_bg"
echo "p_bias_gb = $&m_bgb"
echo "p_bias_enb = $&m_ben"
echo "i_bias_vdrv = $&m_ibdrv"

* inside the pair
@PAIR@

* the bench's own figures (no shunt MIM units in this stage)
let w = 2 * pi * fc
let c1 = v(load) * cos(w * time)
let s1 = v(load) * sin(w * time)
meas tran a1 integ c1 from=$&t1 to=$&t2
meas tran b1 integ s1 from=$&t1 to=$&t2
meas tran a1f integ c1 from=$&t1 to=$&th
meas tran b1f integ s1 from=$&t1 to=$&th
meas tran a1s integ c1 from=$&th to=$&t2
meas tran b1s integ s1 from=$&th to=$&t2
let window = t2 - t1
let amp1 = 2 / window * sqrt(a1^2 + b1^2)
let amp1f = 4 / window * sqrt(a1f^2 + b1f^2)
let amp1s = 4 / window * sqrt(a1s^2 + b1s^2)
let pout = amp1^2 / (2 * rload)
meas tran vmid max v(xdut.mid) from=$&t1 to=$&t2
meas tran vmidmin min v(xdut.mid) from=$&t1 to=$&t2
let vcas = v(drain) - v(xdut.mid)
meas tran vcasmax max vcas from=$&t1 to=$&t2
meas tran gcavg avg v(xdut.gc) from=$&t1 to=$&t2
let pstage = -vsupply * ipa
let pdriver = -vsupply * idd
let pout_dbm = 10 * log10(pout / 1e-3)
let de_pct = 100 * pout / pstage
let pae_pct = 100 * (pout - pin_w) / (pstage + pdriver)
let settle_db = abs(20 * log10(amp1s / amp1f))
echo "amp1 = $&amp1"
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "pae_pct = $&pae_pct"
echo "vds_sw_max = $&vmid"
echo "vmid_min = $&vmidmin"
echo "vds_cas_max = $&vcasmax"
echo "settle_db = $&settle_db"
echo "gc_avg_v = $&gcavg"
.endc
.end
"""


def deck(corner: str, pair: Pair, title: str, shunt: bool = False) -> str:
    process, vdd, temp, rescap = CORNERS[corner]
    body = BENCH.replace("@PAIR@", "\n".join(pair_control(pair)))
    # the shunt ladder's other end is on ground
    body = body.replace("@SHUNT@", "let psd = v(drain) * i(v.xdut.vsd)\nmeas tran m_sd avg psd from=$&t1 to=$&t2\n"
                        'echo "p_shunt = $&m_sd"' if shunt else 'echo "p_shunt = 0"')
    return (f"{title} at {corner}\n" + models(process, rescap)
            + f".option seed=1\n.options klu\n.temp {temp}\n.param vdd={vdd}\n.param qind=30\n.param f0=2.44e9\n"
            + ".include stage.spice\n" + body)


def prepare(corner: str, bare: bool = False) -> Path:
    folder = WORK / (f"bare_{corner}" if bare else corner)
    folder.mkdir(parents=True, exist_ok=True)
    stage_text = STAGE.read_text()
    if bare:
        pair = read_pair(bare_pair(stage_text, CELL), CELL)
        title = f"class E stage with {CELL} as bare devices and the schematic's shunt MIM, power budget"
    else:
        if not EXTRACTED.is_file():
            raise BudgetError(f"no {EXTRACTED}: run signoff extract first (README.md)")
        pair = read_pair(EXTRACTED.read_text(), CELL)
        if not pair.conductance:
            raise BudgetError(f"{EXTRACTED} has no resistors: extracted without rc")
        title = f"class E stage with {CELL} extracted, power budget"
    (folder / "stage.spice").write_text(stage_netlist(stage_text, CELL, shunt=bare) + "\n" + pair.text)
    (folder / "run.sp").write_text(deck(corner, pair, title, shunt=bare))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def simulate(folder: Path) -> None:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)


def read_log(path: Path) -> dict:
    """Every flow and figure of one run; a missing log, solver line or figure is an error, never a zero."""
    if not path.is_file():
        raise BudgetError(f"no log {path}")
    text = path.read_text(errors="replace")
    if "Using KLU" not in text:
        raise BudgetError(f"{path}: ngspice did not say 'Using KLU'")
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    values = {}
    for key in FLOWS + FIGURES:
        try:
            values[key] = float(found[key])
        except (KeyError, ValueError):
            raise BudgetError(f"{path}: {key} is {found.get(key, 'missing')!r}") from None
        if not math.isfinite(values[key]):
            raise BudgetError(f"{path}: {key} is {values[key]}")
    return values


def load_at_f0(amplitude: float) -> float:
    return amplitude ** 2 / (2 * RLOAD)


def parts(flows: dict) -> dict:
    """Absorbed power of each part, W; the carrier's input is entered as a negative part."""
    f = flows
    bias_in = f["p_bias_vdrv"] + f["p_bias_g"] + f["p_bias_gb"] + f["p_bias_enb"]
    load_f0 = load_at_f0(f["amp1"])
    return {
        "switch (nfet_01v8 fingers)": f["p_switch"],
        "cascode (nfet_g5v0d10v5 fingers)": f["p_cascode"],
        **{f"pair wiring {net}": f[f"w_{net}"] for net in NETS},
        "feed series resistance": f["p_rf"],
        "L0 series resistance": f["p_r0"],
        "load at f0": load_f0,
        "load at harmonics": f["p_load"] - load_f0,
        "shunt MIM ladder": f["p_shunt"],
        "series MIM ladder": f["p_ladder_d"] + f["p_ladder_o"],
        "driver chain": f["p_vdd"] + f["p_ven"] + f["p_rfin"] - f["p_pair_g"] - bias_in,
        "cascode gate bias": bias_in - f["p_pair_gc"],
        "carrier input": -f["p_rfin"],
    }


def pair_remainder(flows: dict) -> float:
    """The pair's port power less its devices and wiring: its capacitors' share, near zero when settled."""
    ports = flows["p_pair_d"] + flows["p_pair_g"] + flows["p_pair_gc"]
    return ports - flows["p_switch"] - flows["p_cascode"] - sum(flows[f"w_{net}"] for net in NETS)


def total(flows: dict) -> float:
    return flows["p_vpa"] + flows["p_vdd"] + flows["p_ven"]


def check_sum(shares: dict, supply: float) -> float:
    """Relative gap between the parts and the supplies; over TOLERANCE is an error."""
    if supply <= 0:
        raise BudgetError(f"supply power {supply} W")
    gap = (sum(shares.values()) - supply) / supply
    if abs(gap) > TOLERANCE:
        raise BudgetError(f"parts add up to {1e3 * sum(shares.values()):.3f} mW against "
                          f"{1e3 * supply:.3f} mW of supply ({100 * gap:+.2f} %)")
    return gap


def largest_loss(shares: dict) -> str:
    losses = {name: value for name, value in shares.items() if name not in ("load at f0", "carrier input")}
    return max(losses, key=losses.get)


def table(results: dict) -> str:
    corners = list(results)
    shares = {c: parts(results[c]) for c in corners}
    supply = {c: total(results[c]) for c in corners}

    def row(label: str, values: dict) -> str:
        return f"| {label} | " + " | ".join(f"{1e3 * values[c]:.3f} | {100 * values[c] / supply[c]:.1f} %"
                                           for c in corners) + " |"

    rows = ["| part | " + " | ".join(f"{c} (mW) | share" for c in corners) + " |", "|---|" + "---|---|" * len(corners)]
    rows += [row(name, {c: shares[c][name] for c in corners}) for name in shares[corners[0]]]
    rows.append(row("sum of parts", {c: sum(shares[c].values()) for c in corners}))
    for label, key in (("Vpa (DRAIN supply)", "p_vpa"), ("VDD", "p_vdd"), ("EN", "p_ven")):
        rows.append(row(label, {c: results[c][key] for c in corners}))
    rows.append(row("supplies", supply))

    # the boundary flows the parts are made of
    flows = ["", "| flow (mW; i_bias_vdrv mA, amp1 V) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key in FLOWS:
        scale = 1.0 if key == "amp1" else 1e3
        flows.append(f"| {key} | " + " | ".join(f"{scale * results[c][key]:.4g}" for c in corners) + " |")

    notes = [""]
    for c in corners:
        gap = check_sum(shares[c], supply[c])
        r = results[c]
        notes.append(f"{c}: parts {100 * gap:+.3f} % of the supplies; largest loss {largest_loss(shares[c])}; "
                     f"pair's capacitors (remainder) {1e6 * pair_remainder(r):.2f} uW; "
                     + ", ".join(f"{k} {r[k]:.4g}" for k in FIGURES))
    return "\n".join(rows + flows + notes) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--bare", action="store_true", help="the stage's bare devices and shunt MIM, as drawn")
    parser.add_argument("--collect", action="store_true", help="read the logs of earlier runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folders = [WORK / (f"bare_{c}" if args.bare else c) for c in args.corners]
    try:
        if not args.collect:
            folders = [prepare(c, args.bare) for c in args.corners]
            with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
                list(pool.map(simulate, folders))
        results = {c: read_log(folder / "run.log") for c, folder in zip(args.corners, folders)}
        print(table(results), end="")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
