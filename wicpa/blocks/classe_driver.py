"""The class E driver's layout: SwitchArray columns, two PolyResistors and two MimArrays, drawn flat."""

import re
from pathlib import Path

from wicpa import tech
from wicpa.build import write
from wicpa.primitives import MimArray, PolyResistor, SwitchArray
from wicpa.primitives.resistor import PAD_H
from wicpa.sizing import driver as sizing
from wicpa.tcl import Cell

M3 = "metal3"
M4 = "metal4"
STACK = [tech.M1, tech.M2, M3, M4]

# nm
COL_SP = 1200           # outline to outline, between columns
GAP = 3200              # n-row outlines to p-row outlines: the routing channel
STRIP_W = 600           # metal2 strip joining an inverter's drain combs
ROW_H = 600             # metal2 and metal3 lines across the channel
BAR_H = 800             # supply bars
BOTTOM_SP = 1500        # VSS bar to the input parts below it
MIM_EXT = 2500          # metal3 tab from the input MIM's plate, for its via2
CM_SP = 2500            # VDRV's right bus to XCM's plate
SPINE_W = 600           # N4's metal2 left of the last inverter's rails
BUS_W = 2900            # VDRV's metal2 buses at the decoupling rows' ends, under WIDE
BUS_SP = 400            # a bus to the metal beside it
DROP_W = 1000           # metal2 from a header's drain strap down to its decoupling array's gate line
DROP_PITCH = 12000
DECAP_ROW = 90000       # longest row of a decoupling array, about the header's length
WIDE = 3000             # metal wider than this keeps the wide spacing (m2.3b)
NECK_L = 500            # G's plate to the drain straps: the holes between its necks pass m2.7

# combs strapped up to a metal: top metal, RMS current (mA), comb height (um).  The last inverter
# and the header carry G's charge, about 0.8 pF in 50 ps edges.  XN4's stop at metal2, under
# VSS's metal3.
STRAPS = {"XP4": (M3, 20.0, 2.0), "XN4": (tech.M2, 20.0, 2.2), "XH": (M3, 20.0, 2.0), "XHF": (M3, 10.0, 1.0)}
# metal2 along the gate straps of the last inverter and the decoupling arrays: pads over the strips
# on the inverter, at every 4 um gate on the decoupling arrays.  The chain before it keeps its li
# straps, because lines on XP3 added enough capacitance to N3 to stop the chain at ss, 1.35 V, 125 C.
GATE_LINES = {"XP4": "strip", "XN4": "strip", "XCF": "gate", "XCV": "gate"}
# source strips with two contact columns: Magic puts an end strip's terminal at its far end, about
# 95 ohm from its contacts with one column and 45 with two, which matters on the chain's few-finger
# arrays (XN2's end strips extract no worse than its inner ones)
WIDE_SOURCE = ("XNB", "XN1", "XP1", "XP2", "XN3", "XP3", "XN4")
SETBACK = 400           # comb straps held back from the gate lines beside them, for less N4 to G
DECAPS = ("XCF", "XCV")

# columns left to right: name, pfet array, nfet arrays (the first under the pfet, the rest beside it)
COLUMNS = [("A2", "XA2", ["XA4"]), ("A1", "XA1", ["XA3"]), ("E", "XE1", ["XE2"]), ("HF", "XHF", ["XCF"]),
           ("N1H", None, ["XN1H"]), ("RP", "XPB", ["XNB"]), ("I1", "XP1", ["XN1"]), ("I2", "XP2", ["XN2"]),
           ("I3", "XP3", ["XN3"]), ("I4", "XP4", ["XN4", "XGD", "XVD"]), ("H", "XH", ["XCV"])]
# gate rails joined across the channel, drains by a strip
OUTPUTS = {"A2": "OFF", "E": "ENB", "RP": "NB", "I1": "N2", "I2": "N3", "I3": "N4"}
CHAIN = [("E", "HF"), ("I1", "I2"), ("I2", "I3")]
# the p-row's bars, each over its columns' taps
BARS = {"VDD": ("A2", "A1", "E", "HF"), "VFRONT": ("RP", "I1", "I2", "I3"), "VDRV": ("I4",), "VDD_H": ("H",)}


class _Nowhere:
    def paint(self, *args):
        pass


class _Flipped:
    """A cell seen upside down about y = mirror: place() draws a pfet array with its tap on top."""

    def __init__(self, cell, mirror: int):
        self.cell, self.mirror = cell, mirror

    def paint(self, layer, x0, y0, x1, y1):
        self.cell.paint(layer, x0, self.mirror - y1, x1, self.mirror - y0)


def _flip(box, mirror):
    return None if box is None else (box[0], mirror - box[3], box[2], mirror - box[1])


def _shift(box, dx, dy):
    return None if box is None else (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def _span(*boxes):
    boxes = [b for b in boxes if b is not None]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _mid(box):
    return (box[1] + box[3]) // 2


def _via(c: Cell, lower: str, box, inset: bool = True):
    """Via area over BOX, which both metals cover; kept inside them by the upper enclosure, or (on
    a gate rail, which runs on past the via) exactly the rail's width."""
    v = tech.VIAS[lower]
    inset = v["inset"] if inset else 0
    x0, y0, x1, y1 = box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset
    least = v["cut"] + 2 * v["border"]
    if x1 - x0 < least or y1 - y0 < least:
        raise ValueError(f"{v['type']} over {box} is under its least area {least} nm")
    c.paint(v["type"], x0, y0, x1, y1)


def _stack(c: Cell, box, lower: str, upper: str):
    """Every metal from LOWER to UPPER over BOX, with the vias between them."""
    layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for layer in layers:
        c.paint(layer, *box)
    for layer in layers[:-1]:
        _via(c, layer, box)


def _pad(c: Cell, x0: int, comb, width: int = STRIP_W):
    """A metal1 pad from x0 across a comb's height, with its via1; returns the pad."""
    pad = (x0, comb[1], x0 + width, comb[3])
    c.paint(tech.M1, *pad)
    _via(c, tech.M1, pad)
    return pad


def _rail_via(c: Cell, rail, y: int):
    """The least via1 on a gate rail, centred on y."""
    half = tech.VIA1 // 2 + tech.M1_ENC_VIA1
    _via(c, tech.M1, (rail[0], y - half, rail[2], y + half), inset=False)


def _gate_lines(array: SwitchArray, pieces) -> list[tuple[int, int, int, int]]:
    """An array's two metal2 gate lines as placed: rail to rail, one pad high at the rails' ends."""
    rl, rr, h = pieces["rail_l"], pieces["rail_r"], array.pad_h_nm
    return [(rl[0], rl[1], rr[2], rl[1] + h), (rl[0], rl[3] - h, rr[2], rl[3])]


def _spaced(x0: int, x1: int, width: int, pitch: int) -> list[int]:
    """Left edges of pieces WIDTH wide from x0 to x1, about PITCH apart, the first and last at the ends."""
    count = max(2, (x1 - x0 - width) // pitch + 1)
    return [x0 + k * (x1 - x0 - width) // (count - 1) for k in range(count)]


def _necks(x0: int, x1: int) -> list[tuple[int, int]]:
    """Spans from x0 to x1 under WIDE, the wide spacing apart."""
    gap = tech.M2_WIDE_SP + 20
    count = -(-(x1 - x0 + gap) // (WIDE - 100 + gap))
    width = tech.snap((x1 - x0 - (count - 1) * gap) / count)
    return [(x0 + k * (width + gap), x0 + k * (width + gap) + width) for k in range(count)]


def _free(box, keep) -> list[tuple[int, int]]:
    """x spans of BOX where metal2 over it keeps its spacing to every box of KEEP not inside it."""
    spans = [(box[0], box[2])]
    for k in keep:
        if k[0] >= box[0] and k[2] <= box[2] and k[1] >= box[1] and k[3] <= box[3]:
            continue
        sp = tech.M2_WIDE_SP if min(k[2] - k[0], k[3] - k[1]) > WIDE else tech.M2_SP
        if k[1] >= box[3] + sp or k[3] <= box[1] - sp:
            continue
        lo, hi = k[0] - sp - tech.GRID, k[2] + sp + tech.GRID
        spans = [s for a, b in spans for s in ((a, min(b, lo)), (max(a, hi), b)) if s[1] > s[0]]
    return spans


def stamp(source: Cell, target: Cell, dx: int, dy: int) -> dict[str, tuple[str, tuple]]:
    """Paints SOURCE's shapes into TARGET moved by (dx, dy); returns its labels as name: (layer, box)."""
    labels, box = {}, None
    for line in source.lines:
        m = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um$", line)
        if m:
            box = tuple(round(float(v) * 1000) for v in m.groups())
            continue
        m = re.match(r"paint (\S+)$", line)
        if m:
            target.paint(m.group(1), *_shift(box, dx, dy))
            continue
        m = re.match(r"label (\S+) c (\S+)$", line)
        if m:
            labels[m.group(1)] = (m.group(2), _shift(box, dx, dy))
            continue
        if line.startswith(("load ", "select ", "port make")):
            continue
        raise ValueError(f"stamp: no rule for the line '{line}' of {source.name}")
    return labels


def _rows(model: str, finger: float, nf: int, l: float) -> list[int]:
    """Fewest rows of even finger counts, none longer than DECAP_ROW."""
    pairs = nf // 2
    for rows in range(1, pairs + 1):
        counts = [2 * (pairs // rows + (k < pairs % rows)) for k in range(rows)]
        if SwitchArray(model, finger, l, counts[0]).diff_x1 <= DECAP_ROW:
            return counts
    return [2] * pairs


def _array(name: str, model: str, finger: float, nf: int, l: float) -> SwitchArray:
    options = {"tap": "none" if name in sizing.UNTAPPED else "below", "wide_source": name in WIDE_SOURCE}
    if name in STRAPS:
        top, current, comb = STRAPS[name]
        options.update(strap_layers=tuple(STACK[:STACK.index(top) + 1]), peak_ma=current, comb_um=comb)
    pads = GATE_LINES.get(name)
    if pads and (pads == "gate" or nf >= 4):
        options.update(gate_lines=True, gate_pads=pads)
    return SwitchArray(model, finger, l, nf, **options)


class DriverLayout:
    def __init__(self, thin_um: float = sizing.SWITCH_UM):
        self.arrays = {}
        for name, (model, finger, nf, l) in sizing.arrays(thin_um).items():
            if name in DECAPS:
                # a long decoupling array is folded into rows stacked under its column
                counts = _rows(model, finger, nf, l)
                for k, count in enumerate(counts):
                    self.arrays[name if k == 0 else f"{name}:{k}"] = _array(name, model, finger, count, l)
            else:
                self.arrays[name] = _array(name, model, finger, nf, l)
        self.cin = MimArray(sizing.CIN_SIDE_UM, sizing.CIN_SIDE_UM, 1, 1)
        self.cm = MimArray(sizing.CM_SIDE_UM, sizing.CM_SIDE_UM, 1, 1)
        self.rb = PolyResistor(*sizing.RB)
        self.rs = PolyResistor(*sizing.RS)

    def rows(self, name: str) -> list[str]:
        return [n for n in self.arrays if n == name or n.startswith(f"{name}:")]

    def _place(self, c: Cell):
        """Columns, each with its first nfet array under its pfet array drawn upside down, left rails
        on one x, further nfet arrays beside it and decoupling rows under it; n-row taps' lower edges
        on y = 0, and an untapped array clear of the VSS bar."""
        local = {n: a.place(_Nowhere(), 0, 0) for n, a in self.arrays.items()}
        row = [n for _, _, ns in COLUMNS for n in ns]
        lift = {}
        for n in row:
            if local[n]["tap_m1"] is None:
                lift[n] = BAR_H + tech.M1_SP - local[n]["source_comb"][1]
            else:
                lift[n] = -local[n]["tap_m1"][1]
        n_top = max(local[n]["outline"][3] + lift[n] for n in row)
        p_height = max(local[p]["outline"][3] - local[p]["tap_m1"][1] for _, p, _ in COLUMNS if p)
        p_top = n_top + GAP + p_height

        at, cols, x = {}, {}, 0
        for col, p, ns in COLUMNS:
            left = max(local[a]["rail_l"][0] - local[a]["outline"][0] for a in ([p] if p else []) + ns[:1])
            rail_x = x + left
            if col == "H":
                # room for VDRV's bus between the last inverter and the header
                rail_x = max(rail_x, at["XP4"]["rail_r"][2] + BUS_SP + BUS_W)
            dx = rail_x - local[ns[0]]["rail_l"][0]
            for k, n in enumerate(ns):
                nx = dx if k == 0 else at[ns[k - 1]]["outline"][2] + COL_SP - local[n]["outline"][0]
                self.arrays[n].place(c, nx, lift[n])
                at[n] = {key: _shift(v, nx, lift[n]) for key, v in local[n].items()}
            rows = self.rows(ns[0])
            for upper, n in zip(rows, rows[1:]):
                dy = at[upper]["outline"][1] - local[n]["outline"][3]
                self.arrays[n].place(c, dx, dy)
                at[n] = {key: _shift(v, dx, dy) for key, v in local[n].items()}
            if p:
                dx = rail_x - local[p]["rail_l"][0]
                mirror = p_top + local[p]["tap_m1"][1]
                self.arrays[p].place(_Flipped(c, mirror), dx, 0)
                at[p] = {k: _flip(_shift(v, dx, 0), mirror) for k, v in local[p].items()}
            cols[col] = {"n": at[ns[0]], **({"p": at[p]} if p else {})}
            x = max(at[a]["outline"][2] for a in ns + rows + ([p] if p else [])) + COL_SP
        return cols, at, n_top, p_top

    def draw(self, name: str = "classe_driver") -> Cell:
        c = Cell(name)
        cols, at, n_top, p_top = self._place(c)
        self.cols, self.at = cols, at
        y_sig = n_top + 700
        y_off = n_top + 1900
        p_arrays = {p for _, p, _ in COLUMNS if p}
        labels = {}

        # comb straps
        for n, array in self.arrays.items():
            if not array.strap_layers:
                continue
            d = at[n]["drain_comb"]
            back = SETBACK if array.gate_lines else 0
            strap = array.strap(d[3] - d[1] - back)
            for comb in ("drain_comb", "source_comb"):
                x0, y0, x1, y1 = at[n][comb]
                # the gate lines lie below a drain comb and above a source comb, the other way round
                # on a pfet array drawn upside down
                if (comb == "drain_comb") != (n in p_arrays):
                    y0 += back
                else:
                    y1 -= back
                strap.paint(c, x0, y0, x1, y1)

        # body strips joined to the source combs
        for n, pieces in at.items():
            s, t = pieces["source_comb"], pieces["tap_m1"]
            if t is None:
                continue
            if n in p_arrays:
                c.paint(tech.M1, s[0], s[3], s[2], t[1])
            else:
                c.paint(tech.M1, s[0], t[3], s[2], s[1])

        # VSS bar under the n-row
        n_row = [n for _, _, ns in COLUMNS for n in ns]
        vss = _span(*[at[n]["tap_m1"] for n in n_row])
        vss = (vss[0], vss[1], vss[2], max(vss[3], vss[1] + BAR_H))
        c.paint(tech.M1, *vss)

        # inverters: gate rails joined across the channel, drain combs by a metal2 strip
        strips = {}
        for col, out in OUTPUTS.items():
            n, p = cols[col]["n"], cols[col]["p"]
            rn, rp = n["rail_l"], p["rail_l"]
            c.paint(tech.M1, rn[0], rn[3], rn[2], rp[1])
            dn, dp = n["drain_comb"], p["drain_comb"]
            sx0 = max(rn[2], rp[2]) + tech.M1_SP + 100
            strip = (sx0, dn[1], sx0 + STRIP_W, dp[3])
            c.paint(tech.M2, *strip)
            for comb in (dn, dp):
                c.paint(tech.M2, *_pad(c, sx0, comb, max(STRIP_W, comb[0] + tech.M1_W - sx0)))
            strips[col] = strip
            labels[out] = (tech.M2, strip)

        # the chain: each output on to the next column's gate rail; a pfet's rail comes down to the line
        for here, there in CHAIN:
            side = "n" if there in OUTPUTS else "p"
            rail = cols[there][side]["rail_l"]
            c.paint(tech.M2, strips[here][0], y_sig, rail[2] + 60, y_sig + ROW_H)
            if side == "p":
                c.paint(tech.M1, rail[0], y_sig, rail[2], rail[1])
            _rail_via(c, rail, y_sig + ROW_H // 2)

        # N4: XP3's and XN3's drain combs across to a metal2 spine beside XN4's and XP4's left rails,
        # from XN4's upper gate line to XP4's lower one
        xn4, xp4, xgd, xvd = at["XN4"], at["XP4"], at["XGD"], at["XVD"]
        rn, rp = xn4["rail_l"], xp4["rail_l"]
        c.paint(tech.M1, rn[0], rn[3], rn[2], rp[1])
        _rail_via(c, rn, rn[3] - 200)
        _rail_via(c, rp, rp[1] + 200)
        near = [_gate_lines(self.arrays["XN4"], xn4)[1], _gate_lines(self.arrays["XP4"], xp4)[0]]
        combs = [cols["I3"][side]["drain_comb"] for side in ("n", "p")]
        reach = _span(*near, *combs)
        spine = (rn[0] - SPINE_W, reach[1], rn[2], reach[3])
        c.paint(tech.M2, *spine)
        for d in combs:
            _via(c, tech.M1, (d[2] - STRIP_W, d[1], d[2], d[3]))
            c.paint(tech.M2, d[2] - STRIP_W, d[1], spine[0] + 100, d[3])

        # G: a metal2 plate between XN4's drain strap and XP4's, joined to each by necks under 3 um
        # so that the straps keep the narrow spacing to the gate lines beside them; down to XGD's drain
        dn, dp, gdd = xn4["drain_comb"], xp4["drain_comb"], xgd["drain_comb"]
        g = (dn[0], dn[3] + NECK_L, gdd[2] + 100, dp[1] - NECK_L)
        c.paint(tech.M2, *g)
        for x0, x1 in _necks(g[0], min(g[2], dn[2])):
            c.paint(tech.M2, x0, dn[3] - 10, x1, g[1] + 10)
        for x0, x1 in _necks(g[0], min(g[2], dp[2])):
            c.paint(tech.M2, x0, g[3] - 10, x1, dp[1] + 10)
        gd_pad = _pad(c, gdd[0] - 100, gdd, gdd[2] - gdd[0] + 200)
        c.paint(tech.M2, gd_pad[0], gd_pad[1], g[2], g[1] + 10)

        # replica: gate on its own drain
        rr = cols["RP"]["n"]["rail_l"]
        c.paint(tech.M2, rr[0] - 200, y_sig, strips["RP"][2], y_sig + ROW_H)
        _rail_via(c, rr, y_sig + ROW_H // 2)

        # NAND: EN on metal1 from the EN inverter's rails to XA1's and XA3's
        a1, a2 = cols["A1"], cols["A2"]
        a1_rail = a1["n"]["rail_l"]
        e_rail = cols["E"]["n"]["rail_l"]
        c.paint(tech.M1, a1_rail[0], a1_rail[3], a1_rail[2], a1["p"]["rail_l"][1])
        c.paint(tech.M1, a1_rail[0], y_sig, e_rail[2], y_sig + ROW_H)

        # XA1's drain across to the OFF strip; XA3's drain (NS) down and across to XA4's source
        ax0 = a1_rail[2] + tech.M1_SP + 100
        xa1 = _pad(c, ax0, a1["p"]["drain_comb"])
        xa3 = _pad(c, ax0, a1["n"]["drain_comb"])
        c.paint(tech.M2, strips["A2"][0], xa1[1], xa1[2], xa1[3])
        s4 = a2["n"]["source_comb"]
        ns = (s4[0], s4[1], xa3[2], s4[3])
        c.paint(tech.M2, *ns)
        c.paint(tech.M2, xa3[0], s4[1], xa3[2], xa3[3])
        _via(c, tech.M1, s4)
        labels["NS"] = (tech.M2, ns)

        # OFF on metal3 across the channel, down to XN1H's and XGD's right rails
        gr = xgd["rail_r"]
        c.paint(M3, strips["A2"][0], y_off, gr[2] + 200, y_off + ROW_H)
        _via(c, tech.M2, (strips["A2"][0], y_off, strips["A2"][2], y_off + ROW_H))
        hr = at["XN1H"]["rail_r"]
        drop = (hr[0] - 170, _mid(hr) - 150, hr[2] + 200, y_off + ROW_H)
        c.paint(tech.M2, *drop)
        _via(c, tech.M2, (drop[0], y_off, drop[2], y_off + ROW_H))
        _rail_via(c, hr, _mid(hr))

        # VFRONT: XHF's drain strap on to a riser at XCF's right rail and up to the bar, which
        # reaches over the columns with no pfet; drops from the strap onto XCF's upper gate line
        hf = cols["HF"]
        xhf = hf["p"]["drain_comb"]
        xcf = hf["n"]
        fr = xcf["rail_r"]
        riser = (fr[0] - 200, _mid(fr) - 150, fr[2] + 200, p_top)
        c.paint(tech.M2, *riser)
        _rail_via(c, fr, _mid(fr))
        vfront = (xhf[0], xhf[1], riser[2], xhf[3])
        c.paint(tech.M2, *vfront)
        labels["VFRONT"] = (tech.M2, vfront)
        line = _gate_lines(self.arrays["XCF"], xcf)[1]
        for x in _spaced(xhf[0] + 2000, min(xhf[2], line[2]) - 2000, DROP_W, DROP_PITCH):
            c.paint(tech.M2, x, line[1], x + DROP_W, xhf[1] + 10)

        # p-row bars, each over its columns' taps
        bars = {}
        for net, names in BARS.items():
            bar = _span(*[cols[k]["p"]["tap_m1"] for k in names])
            bars[net] = (bar[0], min(bar[1], bar[3] - BAR_H), bar[2], bar[3])
        bar = bars["VFRONT"]
        bars["VFRONT"] = (riser[0], bar[1], bar[2], bar[3])
        _via(c, tech.M1, (riser[0], bar[1], riser[2], bar[3]))
        for bar in bars.values():
            c.paint(tech.M1, *bar)

        # supply sides of the p-row: source comb to tap strapped up to metal3; VFRONT's bar too
        supply = {k: (cols[k]["p"]["source_comb"][0], cols[k]["p"]["source_comb"][1],
                      cols[k]["p"]["source_comb"][2], cols[k]["p"]["tap_m1"][3])
                  for k in ("HF", "RP", "I1", "I2", "I3", "I4", "H")}
        for box in supply.values():
            _stack(c, box, tech.M1, M3)
        _stack(c, bars["VFRONT"], tech.M1, M3)

        # VDRV: a bus from XP4's supply side down past XH's drain strap, on as metal2 down the
        # decoupling rows' left ends, where their gate lines meet it; drops from XH's drain strap
        # onto the top row's upper gate line; a bus at the rows' right ends, and XCM's plate, on
        # to the strap's right end
        xh = at["XH"]
        xh_d = xh["drain_comb"]
        rows = [at[n] for n in self.rows("XCV")]
        lines = [line for n in self.rows("XCV") for line in _gate_lines(self.arrays[n], at[n])]
        bx0 = xp4["rail_r"][2] + BUS_SP
        upper = (bx0, xh_d[1], xh["rail_l"][0], supply["I4"][3])
        _stack(c, upper, tech.M2, M3)
        c.paint(tech.M2, bx0, rows[-1]["rail_l"][1], upper[2], upper[1] + 10)
        _stack(c, (supply["I4"][2] - 200, supply["I4"][1], bx0 + 200, supply["I4"][3]), tech.M2, M3)
        _stack(c, (xh["rail_l"][0] - 200, xh_d[1], xh_d[0] + 200, xh_d[3]), tech.M2, M3)
        labels["VDRV"] = (tech.M2, upper)
        top_line = _gate_lines(self.arrays["XCV"], rows[0])[1]
        for x in _spaced(xh_d[0] + 2000, min(xh_d[2], top_line[2]) - 2000, DROP_W, DROP_PITCH):
            c.paint(tech.M2, x, top_line[1], x + DROP_W, xh_d[1] + 10)
        rx0 = max(rows[0]["rail_r"][0], xh["rail_r"][2] + BUS_SP + ROW_H)
        right = (rx0, rows[-1]["rail_r"][1], rx0 + BUS_W, xh_d[3])
        c.paint(tech.M2, *right)
        for line in lines:
            if line[2] < rx0:
                c.paint(tech.M2, line[2] - 100, line[1], rx0 + 100, line[3])
        _stack(c, (xh_d[2] - 200, xh_d[1], right[2], xh_d[3]), tech.M2, M3)

        # XVD's drain on to the left bus
        xvd_d = xvd["drain_comb"]
        _via(c, tech.M1, xvd_d)
        c.paint(tech.M2, xvd_d[0], xvd_d[1], bx0 + 200, xvd_d[3])

        # XCM right of the right bus, its plate on VDRV's strap
        cm_cell = self.cm.draw("cm")
        cm_x = right[2] + CM_SP + tech.M3_ENC_CAPM
        cm_y = y_sig + ROW_H // 2 - self.cm.array_h // 2
        cm = stamp(cm_cell, c, cm_x, cm_y)
        plate, top = cm["BOT"][1], cm["TOP"][1]
        c.paint(M3, right[2] - 200, xh_d[1], plate[0] + 10, xh_d[3])

        # VDD: metal4 over XHF and XH, joined by a band over the p-row's supply sides, down onto
        # their own supply sides; the chain's drains keep clear of it
        hf_p = hf["p"]["outline"]
        band = (hf_p[0], min(supply[k][1] for k in ("HF", "I4", "H")), xh["outline"][2], p_top)
        for box in (band, (hf_p[0], n_top + GAP, hf_p[2], p_top), (xh["outline"][0], n_top + GAP, band[2], p_top)):
            c.paint(M4, *box)
        for k in ("HF", "H"):
            _via(c, M3, supply[k])

        # HG: XVD's left rail and XH's right rail (come down to the line) stacked up to metal4, on
        # to XCM's top plate
        vr, xr = xvd["rail_l"], xh["rail_r"]
        c.paint(tech.M1, xr[0], y_sig, xr[2], xr[1])
        hg_vd = (vr[2] - ROW_H, y_sig, vr[2], y_sig + ROW_H)
        _stack(c, hg_vd, tech.M2, M4)
        _rail_via(c, vr, _mid(vr))
        _stack(c, (xr[2] - ROW_H, y_sig, xr[2], y_sig + ROW_H), tech.M1, M4)
        c.paint(M4, hg_vd[0], y_sig, top[0] + ROW_H, y_sig + ROW_H)

        # XRS under XGD: OFF down from XGD's rail to its upper pad, HG from its lower pad to XVD's rail
        rs = stamp(self.rs.draw("rs"), c, gr[0], vss[1] - BOTTOM_SP - PAD_H - self.rs.height)
        p_pad, m_pad, b_bar = rs["P"][1], rs["M"][1], rs["B"][1]
        c.paint(tech.M1, b_bar[0], b_bar[3], b_bar[2], vss[1] + 10)
        off_pad = (gr[0] - 170, p_pad[1], gr[2] + 200, p_pad[3] + 300)
        c.paint(tech.M1, *off_pad)
        _via(c, tech.M1, off_pad)
        c.paint(tech.M2, off_pad[0], off_pad[1], off_pad[2], y_off + ROW_H)
        _via(c, tech.M2, (off_pad[0], y_off, off_pad[2], y_off + ROW_H))
        _rail_via(c, gr, _mid(gr))
        hg_pad = (m_pad[0] - 100, m_pad[1] - 300, m_pad[2] + 100, m_pad[3])
        c.paint(tech.M1, *hg_pad)
        _via(c, tech.M1, hg_pad)
        hg = (vr[0] - 200, hg_pad[1], vr[2], y_sig + ROW_H)
        c.paint(tech.M2, *hg)
        c.paint(tech.M2, hg_pad[0], hg_pad[1], hg[2], hg_pad[3])
        labels["HG"] = (tech.M2, hg)

        # input: RB under the replica column, the MIM to its left; N1 on metal2 below them
        rp_n = cols["RP"]["n"]
        rb_x = strips["RP"][0]
        rb = stamp(self.rb.draw("rb"), c, rb_x, vss[1] - BOTTOM_SP - PAD_H - self.rb.height)
        p_pad, m_pad, b_bar = rb["P"][1], rb["M"][1], rb["B"][1]
        c.paint(tech.M1, b_bar[0], b_bar[3], b_bar[2], vss[1] + 10)
        c.paint(tech.M2, rb_x, p_pad[1], rb_x + STRIP_W, strips["RP"][1] + 10)
        nb_pad = (min(rb_x, p_pad[0]) - 100, p_pad[1], max(rb_x + STRIP_W, p_pad[2] + 100), p_pad[3] + 300)
        c.paint(tech.M2, *nb_pad)
        c.paint(tech.M1, *nb_pad)
        _via(c, tech.M1, nb_pad)

        aw = self.cin.array_w
        mim_x = min(b_bar[0], rp_n["outline"][0]) - 4000 - aw
        mim = stamp(self.cin.draw("cin"), c, mim_x, m_pad[1] - aw // 2)
        plate = mim["BOT"][1]
        tab = (plate[2], m_pad[1] - 200, plate[2] + MIM_EXT, m_pad[3] + 200)
        c.paint(M3, *tab)
        _via(c, tech.M2, (tab[0] + 800, tab[1], tab[2], tab[3]))
        mpad = (m_pad[0] - 100, tab[1], m_pad[2] + 100, tab[3])
        c.paint(tech.M1, *mpad)
        _via(c, tech.M1, mpad)
        n1_rail = cols["I1"]["n"]["rail_l"]
        up = (n1_rail[0] - 200, tab[1], n1_rail[2] + 200, _mid(n1_rail) + 150)
        c.paint(tech.M2, *up)
        _rail_via(c, n1_rail, _mid(n1_rail))

        # XN1H's drain down onto N1
        hold = at["XN1H"]
        nx0 = hold["rail_l"][2] + tech.M1_SP + 100
        xn1h = _pad(c, nx0, hold["drain_comb"])
        c.paint(tech.M2, nx0, tab[1], nx0 + STRIP_W, xn1h[3])
        n1 = (min(nx0, tab[0] + 800), tab[1], up[2], tab[3])
        c.paint(tech.M2, *n1)
        labels["N1"] = (tech.M2, n1)

        # VSS: metal3 over the VSS bar and every nfet's source side, and planes over the decoupling
        # arrays, stacked down onto the source sides and decoupling drain combs where no other
        # metal2 passes.  The chain's drains and gate wiring keep clear of it.
        right_edge = rows[0]["rail_r"][2]
        c.paint(M3, vss[0], vss[1], right_edge, vss[3])
        c.paint(M3, xcf["rail_l"][0], vss[1], xcf["rail_r"][2], xcf["outline"][3])
        c.paint(M3, rows[0]["rail_l"][0], rows[-1]["outline"][1], right_edge, rows[0]["outline"][3])
        keep = [box for layer, box in c.boxes if layer in (tech.M2, "via1", "via2")]
        sides = []
        for n, pieces in at.items():
            if n in p_arrays or pieces["tap_m1"] is None:
                continue
            s, t = pieces["source_comb"], pieces["tap_m1"]
            sides.append((s[0], t[1], s[2], s[3]))
            c.paint(M3, *sides[-1])
            if n.split(":")[0] in DECAPS:
                sides.append(pieces["drain_comb"])
        least = tech.VIA2 + 2 * (tech.M2_ENC_VIA2 + tech.VIAS[tech.M2]["inset"])
        for side in sides:
            for x0, x1 in _free(side, keep):
                if x1 - x0 >= least:
                    box = (x0, side[1], x1, side[3])
                    c.paint(tech.M2, *box)
                    _via(c, tech.M1, box)
                    _via(c, tech.M2, box)

        # ports on metal, then the inner nets' labels.  VDD's and VSS's labels sit at XH and XN4,
        # where the output stage draws its current, so that the extracted port nodes are there.
        en = (e_rail[0], e_rail[3], e_rail[2], cols["E"]["p"]["rail_l"][1])
        r_rail = a2["n"]["rail_l"]
        ready = (r_rail[0], r_rail[3], r_rail[2], a2["p"]["rail_l"][1])
        xn4_s = xn4["source_comb"]
        c.port("RFIN", mim["TOP"][0], *mim["TOP"][1])
        c.port("EN", tech.M1, *en)
        c.port("READY", tech.M1, *ready)
        c.port("VDD", M4, xh["outline"][0], band[1], xh["outline"][2], band[3])
        c.port("G", tech.M2, *g)
        c.port("VSS", M3, xn4_s[0], vss[1], xn4_s[2], vss[3])
        for net, (layer, box) in labels.items():
            c.label(net, layer, *box)
        return c


def layout(record: dict, build: Path) -> Path:
    return write(DriverLayout(record["spec"]["thin_um"]).draw("classe_driver"), build)
