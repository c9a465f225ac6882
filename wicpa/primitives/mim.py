"""MimArray: cap_mim_m3_1 units in sections stacked in series, with a res_xhigh_po ladder."""

from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.errors import SizeError
from wicpa.tcl import Cell

V3 = tech.VIAS["metal3"]
PAD = max(tech.VIA3 + 2 * V3["border"] + 2 * V3["inset"],
          tech.VIA2 + 2 * tech.VIAS["metal2"]["border"] + 2 * tech.VIAS["metal2"]["inset"],
          tech.VIA1 + 2 * tech.VIAS["metal1"]["border"] + 2 * tech.VIAS["metal1"]["inset"])

# The kit's Magic deck gives a res_xhigh_po the l of its body plus 0.16 um (the POLYRES marker
# runs 0.08 um into each contact), so each segment's body is drawn that much short.
XPO_L_MARKER = 160


def _nm(um: float, what: str) -> int:
    nm = um * 1000.0
    if not tech.on_grid(nm):
        raise SizeError(f"{what} = {um} um is off the {tech.GRID} nm grid (x.1b)")
    return int(round(nm))


def unit_capacitance(w_um: float, h_um: float) -> float:
    """One unit by the kit's ngspice model card (libs.tech/ngspice, typical), in F."""
    w, h = w_um + tech.MIM_DW_MODEL_UM, h_um + tech.MIM_DW_MODEL_UM
    return tech.MIM_CA_F_UM2 * w * h + tech.MIM_CP_F_UM * 2 * (w + h)


@dataclass(frozen=True)
class MimArray:
    unit_w_um: float
    unit_h_um: float
    rows: int
    cols: int
    series: int = 1
    ladder_l_um: float = tech.LADDER_L_UM   # each ladder resistor, drawn in segments
    ladder_w_um: float = tech.XPO_W / 1000

    def __post_init__(self):
        for what in ("rows", "cols"):
            n = getattr(self, what)
            if not isinstance(n, int) or n < 1:
                raise SizeError(f"{what} = {n}: at least 1 unit")
        if not isinstance(self.series, int) or self.series < 1:
            raise SizeError(f"series = {self.series}: at least 1 section")
        w, h = _nm(self.unit_w_um, "unit width"), _nm(self.unit_h_um, "unit height")
        for what, v in (("unit width", w), ("unit height", h)):
            if v < tech.MIM_MIN_NM:
                raise SizeError(f"{what} = {v / 1000} um is under capm's minimum {tech.MIM_MIN_NM / 1000} um (capm.1)")
        if round(self.ladder_w_um * 1000) != tech.XPO_W:
            raise SizeError(f"ladder width = {self.ladder_w_um} um: the ladder is drawn at the 0p35 size only "
                            f"({tech.XPO_W / 1000} um, p+ poly.1a)")
        object.__setattr__(self, "_w", w)
        object.__setattr__(self, "_h", h)
        object.__setattr__(self, "_ladder_l", _nm(self.ladder_l_um, "ladder length"))
        if self.series > 1:
            n, body = self.segments()
            if body < tech.XPO_W:
                raise SizeError(f"ladder segments of {body / 1000} um are under the resistor's width")

    # ---- sizes, nm
    @property
    def array_w(self) -> int:
        return self.cols * self._w + (self.cols - 1) * tech.CAPM_SP

    @property
    def array_h(self) -> int:
        return self.rows * self._h + (self.rows - 1) * tech.CAPM_SP

    @property
    def mimcc_inset(self) -> int:
        """capm edge to the mimcc area, whose via3 cuts Magic sets one border further in (capm.4)."""
        return tech.CAPM_ENC_VIA3 - V3["border"]

    @property
    def m4_inset(self) -> int:
        return self.mimcc_inset - tech.M4_ENC_MIMCC

    @property
    def joint_gap(self) -> int:
        """A section's capm edge to the via3 column that lands the section below on its plate."""
        return max(tech.CAPM_VIA3_SP - V3["border"], tech.M4_WIDE_SP + V3["inset"] - self.m4_inset)

    @property
    def joint_w(self) -> int:
        return tech.VIA3 + 2 * V3["border"]

    @property
    def section_pitch(self) -> int:
        """From one section's capm edge to the next: bottom plates apart by capm.2b and capm.11."""
        plate_sp = max(tech.CAPM_BOT_SP, tech.CAPM_M3_SP - tech.M3_ENC_CAPM)
        return (self.array_w + tech.M3_ENC_CAPM + plate_sp + V3["inset"] + self.joint_w
                + self.joint_gap)

    @property
    def seg_pitch(self) -> int:
        return tech.XPO_W + tech.XPO_SP

    def segments(self) -> tuple[int, int]:
        """Segments a ladder resistor (even, so both ends face the array) and the body of each, nm.
        As few as keep the ladder no taller than the array, within the section pitch."""
        most = max(2, (self.section_pitch - tech.XPO_SP) // self.seg_pitch // 2 * 2)
        n = 2
        while n < most and self._ladder_l / n + 2 * tech.XPC_L > self.array_h:
            n += 2
        return n, round((self._ladder_l / n - XPO_L_MARKER) / tech.GRID) * tech.GRID

    def units(self) -> int:
        return self.rows * self.cols * self.series

    def capacitance(self) -> float:
        """TOP to BOT by the model card, in F: sections in series."""
        return unit_capacitance(self.unit_w_um, self.unit_h_um) * self.rows * self.cols / self.series

    # ---- drawing
    def draw(self, name: str) -> Cell:
        c = Cell(name)
        ci, mi = self.mimcc_inset, self.m4_inset
        aw, ah = self.array_w, self.array_h
        enc = tech.M3_ENC_CAPM
        xs = [k * self.section_pitch for k in range(self.series)]
        plates, tops = [], []
        for k, x in enumerate(xs):
            for i in range(self.rows):
                for j in range(self.cols):
                    ux = x + j * (self._w + tech.CAPM_SP)
                    uy = i * (self._h + tech.CAPM_SP)
                    c.paint("mimcap", ux, uy, ux + self._w, uy + self._h)
                    c.paint("mimcc", ux + ci, uy + ci, ux + self._w - ci, uy + self._h - ci)
            x0 = x - enc
            if k:
                # joint: via3 column on this plate, under the metal4 strap from the section below
                vx1 = x - self.joint_gap
                vx0 = vx1 - self.joint_w
                c.paint("via3", vx0, mi + V3["inset"], vx1, ah - mi - V3["inset"])
                c.paint("metal4", xs[k - 1] + aw - mi, mi, vx1 + V3["inset"], ah - mi)
                x0 = vx0 - V3["inset"]
            plates.append((x0, -enc, x + aw + enc, ah + enc))
            c.paint("metal3", *plates[-1])
            tops.append((x + mi, mi, x + aw - mi, ah - mi))
            c.paint("metal4", *tops[-1])

        if self.series > 1:
            self._ladder(c, xs, tops[-1])
        c.port("TOP", "metal4", *tops[-1])
        c.port("BOT", "metal3", *plates[0])
        for k in range(1, self.series):
            c.port(f"M{k}", "metal3", *plates[k])
        if self.series > 1:
            c.port("B", tech.M1, *self._tap_m1)
        return c

    def _stack(self, c: Cell, cx: int, y0: int, top: str):
        """li up to TOP (metal3 or metal4) on a PAD square, centred at cx, from y0."""
        x0, x1, y1 = cx - PAD // 2, cx + PAD // 2, y0 + PAD
        c.paint(tech.LI, x0, y0, x1, y1)
        m = (PAD - tech.MCON) // 2
        c.paint(tech.MCON_T, x0 + m, y0 + m, x0 + m + tech.MCON, y0 + m + tech.MCON)
        stack = ["metal1", "metal2", "metal3", "metal4"]
        layers = stack[:stack.index(top) + 1]
        for layer in layers:
            c.paint(layer, x0, y0, x1, y1)
        for layer in layers[:-1]:
            via = tech.VIAS[layer]
            a = via["cut"] + 2 * via["border"]
            m = (PAD - a) // 2
            c.paint(via["type"], x0 + m, y0 + m, x0 + m + a, y0 + m + a)

    def _ladder(self, c: Cell, xs: list[int], top_m4: tuple[int, int, int, int]):
        """One resistor a section in vertical segments below the plates, taps on the top heads."""
        n, body = self.segments()
        pitch, w = self.seg_pitch, tech.XPO_W
        # tap pads as far under the plates as capm.2b and capm.11 keep an unrelated metal3 pad
        pad_y0 = -max(tech.M3_ENC_CAPM + tech.CAPM_BOT_SP, tech.CAPM_M3_SP) - PAD
        head_top = pad_y0
        body_y1 = head_top - tech.XPC_L
        body_y0 = body_y1 - body
        head_bot = body_y0 - tech.XPC_L
        x_of = [x + i * pitch for x in xs for i in range(n)]
        for x in x_of:
            c.paint("xpc", x, body_y1, x + w, head_top)
            c.paint("uhrpoly", x, body_y0, x + w, body_y1)
            c.paint("xpc", x, head_bot, x + w, body_y0)
        for s in range(len(x_of) - 1):
            x0, x1 = x_of[s], x_of[s + 1] + w
            if s % 2 == 0:
                c.paint(tech.LI, x0, head_bot, x1, head_bot + w)
            else:
                c.paint(tech.LI, x0, head_top - w, x1, head_top)

        # taps: each section's bottom plate at its first segment, TOP at the last
        for k, x in enumerate(xs):
            cx = x_of[k * n] + w // 2
            self._stack(c, cx, pad_y0, "metal3")
            c.paint("metal3", cx - PAD // 2, pad_y0, cx + PAD // 2, -tech.M3_ENC_CAPM)
        cx = x_of[-1] + w // 2
        self._stack(c, cx, pad_y0, "metal4")
        # TOP's metal3 pad stands alone: run it down over the head, for m3.6's least area
        c.paint("metal3", cx - PAD // 2, body_y1, cx + PAD // 2, pad_y0)
        x0 = min(cx - PAD // 2, top_m4[0])
        x1 = max(cx + PAD // 2, top_m4[2])
        c.paint("metal4", cx - PAD // 2, pad_y0, cx + PAD // 2, top_m4[1] + PAD)
        c.paint("metal4", x0, top_m4[1], x1, top_m4[1] + PAD)

        # body: a p-tap strip under the bottom heads
        ty = head_bot - tech.XPO_SP - tech.TAP_ENC_LICON_1D - tech.LICON
        tx0, tx1 = x_of[0] - tech.TAP_ENC_LICON_1D, x_of[-1] + w + tech.TAP_ENC_LICON_1D
        c.paint(tech.PTAP, tx0, ty - tech.TAP_ENC_LICON_1D, tx1, ty + tech.LICON + tech.TAP_ENC_LICON_1D)
        lx0, lx1 = tx0 + tech.TAP_ENC_LICON_1D, tx1 - tech.TAP_ENC_LICON_1D
        c.paint(tech.LI, lx0, ty, lx1, ty + tech.LICON)
        step = tech.LICON + tech.LICON_SP
        for cx in range(lx0 + tech.LI_ENC_LICON_1D, lx1 - tech.LI_ENC_LICON_1D - tech.LICON + 1, step):
            c.paint(tech.PTAPC, cx, ty, cx + tech.LICON, ty + tech.LICON)
        step = tech.MCON + tech.MCON_SP
        for cx in range(lx0 + tech.M1_ENC_MCON_1D, lx1 - tech.M1_ENC_MCON_1D - tech.MCON + 1, step):
            c.paint(tech.MCON_T, cx, ty, cx + tech.MCON, ty + tech.MCON)
        tap_m1 = (lx0, ty - tech.M1_ENC_MCON, lx1, ty + tech.MCON + tech.M1_ENC_MCON)
        c.paint(tech.M1, *tap_m1)
        object.__setattr__(self, "_tap_m1", tap_m1)
