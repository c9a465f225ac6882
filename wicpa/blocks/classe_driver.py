"""The class E driver's layout: SwitchArray columns, a PolyResistor and a MimArray, drawn flat."""

import re
from pathlib import Path

from wicpa import tech
from wicpa.build import write
from wicpa.primitives import MimArray, PolyResistor, SwitchArray
from wicpa.primitives.resistor import PAD_H
from wicpa.sizing import driver as sizing
from wicpa.tcl import Cell

# nm
COL_SP = 1200           # outline to outline, between columns
GAP = 3200              # n-row outlines to p-row outlines: the routing channel
STRIP_W = 600           # metal2 strip joining an inverter's drain combs
ROW_H = 600             # metal2 and metal3 lines across the channel
BAR_H = 800             # supply bars
BOTTOM_SP = 1500        # VSS bar to the input parts below it
MIM_EXT = 2500          # metal3 tab from the input MIM's plate, for its via2

# columns left to right: name, pfet array, nfet array
COLUMNS = [("E", "XE1", "XE2"), ("H", "XH", None), ("RP", "XPB", "XNB"), ("I1", "XP1", "XN1"),
           ("I2", "XP2", "XN2"), ("I3", "XP3", "XN3"), ("I4", "XP4", "XN4"), ("GD", None, "XGD"),
           ("CV", None, "XCV")]
OUTPUTS = {"E": "ENB", "RP": "NB", "I1": "N2", "I2": "N3", "I3": "N4", "I4": "G"}
CHAIN = [("E", "H"), ("I1", "I2"), ("I2", "I3"), ("I3", "I4")]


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


class DriverLayout:
    def __init__(self, thin_um: float = sizing.SWITCH_UM):
        self.arrays = {name: SwitchArray(model, finger, l, nf, tap="below")
                       for name, (model, finger, nf, l) in sizing.arrays(thin_um).items()}
        self.mim = MimArray(sizing.CIN_SIDE_UM, sizing.CIN_SIDE_UM, 1, 1)
        model, w, l = sizing.RB
        self.rb = PolyResistor(model, w, l)

    def draw(self, name: str = "classe_driver") -> Cell:
        c = Cell(name)
        local = {n: a.place(_Nowhere(), 0, 0) for n, a in self.arrays.items()}

        # n-row: taps' lower edges on y = 0; its top sets the channel
        n_top = max(local[n]["outline"][3] - local[n]["tap_m1"][1] for _, _, n in COLUMNS if n)
        p_height = max(local[p]["outline"][3] - local[p]["tap_m1"][1] for _, p, _ in COLUMNS if p)
        p_top = n_top + GAP + p_height

        # columns: left rails of the pair on one x
        cols, x = {}, 0
        for col, p, n in COLUMNS:
            left = max(-(local[a]["outline"][0] - local[a]["rail_l"][0]) for a in (p, n) if a)
            rail_x = x + left
            placed = {}
            if n:
                dx, dy = rail_x - local[n]["rail_l"][0], -local[n]["tap_m1"][1]
                self.arrays[n].place(c, dx, dy)
                placed["n"] = {k: _shift(v, dx, dy) for k, v in local[n].items()}
            if p:
                dx = rail_x - local[p]["rail_l"][0]
                mirror = p_top + local[p]["tap_m1"][1]
                self.arrays[p].place(_Flipped(c, mirror), dx, 0)
                placed["p"] = {k: _flip(_shift(v, dx, 0), mirror) for k, v in local[p].items()}
            cols[col] = placed
            right = max(pieces["outline"][2] for pieces in placed.values())
            x = right + COL_SP
        self.cols = cols

        y_sig = n_top + 700
        y_enb = n_top + 1900
        ports, labels = {}, {}

        # body strips joined to the source combs
        for placed in cols.values():
            for side, pieces in placed.items():
                s, t = pieces["source_comb"], pieces["tap_m1"]
                if side == "n":
                    c.paint(tech.M1, s[0], t[3], s[2], s[1])
                else:
                    c.paint(tech.M1, s[0], s[3], s[2], t[1])

        # supply bars: VSS under the n-row, VDD over E and H, VDRV over the chain
        vss = _span(*[cols[k]["n"]["tap_m1"] for k in cols if "n" in cols[k]])
        vss = (vss[0], vss[1], vss[2], max(vss[3], vss[1] + BAR_H))
        c.paint(tech.M1, *vss)
        vdd = _span(*[cols[k]["p"]["tap_m1"] for k in ("E", "H")])
        vdd = (vdd[0], min(vdd[1], vdd[3] - BAR_H), vdd[2], vdd[3])
        c.paint(tech.M1, *vdd)
        vdrv_bar = _span(*[cols[k]["p"]["tap_m1"] for k in ("RP", "I1", "I2", "I3", "I4")])
        vdrv_bar = (vdrv_bar[0], min(vdrv_bar[1], vdrv_bar[3] - BAR_H), vdrv_bar[2], vdrv_bar[3])
        c.paint(tech.M1, *vdrv_bar)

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
                pad = (sx0, comb[1], sx0 + STRIP_W, comb[3])
                c.paint(tech.M1, *pad)
                _via(c, tech.M1, pad)
            strips[col] = strip
            labels[out] = (tech.M2, strip)

        # the chain: each output on to the next column's gate rail
        for here, there in CHAIN:
            rail = cols[there]["n"]["rail_l"] if "n" in cols[there] else cols[there]["p"]["rail_l"]
            line = (strips[here][0], y_sig, rail[2] + 60, y_sig + ROW_H)
            c.paint(tech.M2, *line)
            if "n" not in cols[there]:
                # the header's gate rail comes down to the line
                pr = cols[there]["p"]["rail_l"]
                c.paint(tech.M1, pr[0], y_sig, pr[2], pr[1])
            _via(c, tech.M1, (rail[0], y_sig + 170, rail[2], y_sig + 430), inset=False)

        # replica: gate on its own drain
        rr = cols["RP"]["n"]["rail_l"]
        c.paint(tech.M2, rr[0] - 200, y_sig, strips["RP"][2], y_sig + ROW_H)
        _via(c, tech.M1, (rr[0], y_sig + 170, rr[2], y_sig + 430), inset=False)

        # ENB on metal3 across the channel to the pull-down's right rail
        gd = cols["GD"]["n"]
        gr = gd["rail_r"]
        enb = (strips["E"][0], y_enb, gr[2] + 200, y_enb + ROW_H)
        c.paint("metal3", *enb)
        _via(c, tech.M2, (strips["E"][0], y_enb, strips["E"][2], y_enb + ROW_H))
        drop = (gr[0] - 170, gr[1], gr[2] + 200, y_enb + ROW_H)
        c.paint(tech.M2, *drop)
        _via(c, tech.M2, (drop[0], y_enb, drop[2], y_enb + ROW_H))
        mid = (gr[1] + gr[3]) // 2
        _via(c, tech.M1, (gr[0], mid - 130, gr[2], mid + 130), inset=False)

        # G to the pull-down's drain
        gdd = gd["drain_comb"]
        c.paint(tech.M2, strips["I4"][0], y_sig, gdd[2] + 100, y_sig + ROW_H)
        gd_strip = (gdd[0] - 100, gdd[1], gdd[2] + 100, y_sig + ROW_H)
        c.paint(tech.M2, *gd_strip)
        pad = (gd_strip[0], gdd[1], gd_strip[2], gdd[3])
        c.paint(tech.M1, *pad)
        _via(c, tech.M1, pad)

        # VDRV: the header's drain comb up over the header to a metal2 line over the bars, down
        # onto the chain's bar; the decoupling's gate rail up to it
        top = max(vdd[3], vdrv_bar[3]) + 500
        line = (cols["H"]["p"]["drain_comb"][0], top, cols["CV"]["n"]["outline"][2], top + 2 * ROW_H)
        c.paint(tech.M2, *line)
        hd = cols["H"]["p"]["drain_comb"]
        for k in range(4):
            x0 = hd[0] + 300 + k * (hd[2] - hd[0] - 1200) // 3
            c.paint(tech.M2, x0, hd[1], x0 + 600, top)
            c.paint(tech.M1, x0, hd[1], x0 + 600, hd[3])
            _via(c, tech.M1, (x0, hd[1], x0 + 600, hd[3]))
        c.paint(tech.M2, vdrv_bar[0], vdrv_bar[1], vdrv_bar[2], top)
        _via(c, tech.M1, vdrv_bar)
        cv = cols["CV"]["n"]
        cr = cv["rail_l"]
        c.paint(tech.M2, cr[0] - 200, (cr[1] + cr[3]) // 2 - 150, cr[2] + 200, top)
        mid = (cr[1] + cr[3]) // 2
        _via(c, tech.M1, (cr[0], mid - 130, cr[2], mid + 130), inset=False)

        # decoupling: drain comb down to its source comb (both VSS)
        dcv, scv = cv["drain_comb"], cv["source_comb"]
        for x0 in (dcv[0] + 200, (dcv[0] + dcv[2]) // 2, dcv[2] - 800):
            c.paint(tech.M2, x0, scv[1], x0 + 600, dcv[3])
            _via(c, tech.M1, (x0, dcv[1], x0 + 600, dcv[3]))
            _via(c, tech.M1, (x0, scv[1], x0 + 600, scv[3]))

        # input: RB under the replica column, the MIM to its left; N1 on metal2 below them
        rb_cell = self.rb.draw("rb")
        rp_n = cols["RP"]["n"]
        rb_x = strips["RP"][0]
        rb_y = vss[1] - BOTTOM_SP - PAD_H - self.rb.height
        rb = stamp(rb_cell, c, rb_x, rb_y)
        p_pad, m_pad, b_bar = rb["P"][1], rb["M"][1], rb["B"][1]
        c.paint(tech.M1, b_bar[0], b_bar[3], b_bar[2], vss[1] + 10)
        nb_x = strips["RP"][0]
        c.paint(tech.M2, nb_x, p_pad[1], nb_x + STRIP_W, strips["RP"][1] + 10)
        nb_pad = (min(nb_x, p_pad[0]) - 100, p_pad[1], max(nb_x + STRIP_W, p_pad[2] + 100), p_pad[3] + 300)
        c.paint(tech.M2, *nb_pad)
        c.paint(tech.M1, *nb_pad)
        _via(c, tech.M1, nb_pad)

        mim_cell = self.mim.draw("cin")
        aw = self.mim.array_w
        mim_x = min(b_bar[0], rp_n["outline"][0]) - 4000 - aw
        mim_y = m_pad[1] - aw // 2
        mim = stamp(mim_cell, c, mim_x, mim_y)
        plate = mim["BOT"][1]
        tab = (plate[2], m_pad[1] - 200, plate[2] + MIM_EXT, m_pad[3] + 200)
        c.paint("metal3", *tab)
        n1_rail = cols["I1"]["n"]["rail_l"]
        n1 = (tab[0] + 800, tab[1], n1_rail[2] + 200, tab[3])
        c.paint(tech.M2, *n1)
        _via(c, tech.M2, (tab[0] + 800, tab[1], tab[2], tab[3]))
        mpad = (m_pad[0] - 100, tab[1], m_pad[2] + 100, tab[3])
        c.paint(tech.M1, *mpad)
        _via(c, tech.M1, mpad)
        up = (n1_rail[0] - 200, tab[1], n1_rail[2] + 200, (n1_rail[1] + n1_rail[3]) // 2 + 150)
        c.paint(tech.M2, *up)
        mid = (n1_rail[1] + n1_rail[3]) // 2
        _via(c, tech.M1, (n1_rail[0], mid - 130, n1_rail[2], mid + 130), inset=False)
        labels["N1"] = (tech.M2, n1)
        labels["VDRV"] = (tech.M2, line)

        # ports on metal, then the inner nets' labels
        e_rail = cols["E"]["n"]["rail_l"]
        en = (e_rail[0], e_rail[3], e_rail[2], cols["E"]["p"]["rail_l"][1])
        c.port("RFIN", mim["TOP"][0], *mim["TOP"][1])
        c.port("EN", tech.M1, *en)
        c.port("VDD", tech.M1, *vdd)
        c.port("G", tech.M2, *strips["I4"])
        c.port("VSS", tech.M1, *vss)
        for net, (layer, box) in labels.items():
            if net != "G":
                c.label(net, layer, *box)
        return c


def layout(record: dict, build: Path) -> Path:
    return write(DriverLayout(record["spec"]["thin_um"]).draw("classe_driver"), build)
