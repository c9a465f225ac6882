"""SwitchArray: fingers of one transistor on a shared diffusion, a pfet in its own n-well."""

from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.errors import SizeError
from wicpa.primitives.strap import PowerStrap
from wicpa.tcl import Cell


def _grown(box, by: int):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _widened(box, least: int):
    """BOX grown about its middle to at least LEAST in each direction."""
    x0, y0, x1, y1 = box
    dx, dy = max(0, least - (x1 - x0)), max(0, least - (y1 - y0))
    return (x0 - tech.snap(dx / 2), y0 - tech.snap(dy / 2), x1 + dx - tech.snap(dx / 2), y1 + dy - tech.snap(dy / 2))


def _nm(um: float, what: str) -> int:
    nm = um * 1000.0
    if not tech.on_grid(nm):
        raise SizeError(f"{what} = {um} um is off the {tech.GRID} nm grid (x.1b)")
    return int(round(nm))


@dataclass(frozen=True)
class SwitchArray:
    device: str
    w_um: float          # finger width
    l_um: float          # gate length
    nf: int              # fingers, even: both end strips are sources
    comb_um: float = 1.0  # height of the drain and source combs (metal1)
    tap: str = "below"    # body strip below the source comb, "above" the drain comb, or "none"
    strap_layers: tuple[str, ...] = ()  # combs strapped by PowerStrap, metal1 first
    gate_lines: bool = False  # metal2 along both gate straps, tied to the li strap
    peak_ma: float = 0.0  # the straps' current
    gate_pads: str = "gate"   # the lines' pads at every gate, or "strip": over the strips no finger crosses
    wide_source: bool = False  # source strips with two contact columns

    def __post_init__(self):
        if self.device not in tech.DEVICES:
            raise SizeError(f"unknown device '{self.device}': wicpa draws {', '.join(tech.DEVICES)}")
        d = tech.DEVICES[self.device]
        if not isinstance(self.nf, int) or self.nf < 1:
            raise SizeError(f"nf = {self.nf}: at least 1 finger")
        if self.nf % 2:
            raise SizeError(f"nf = {self.nf}: the array needs an even nf, so that both end strips are sources")
        if self.w_um * 1000 < d["w_min"] - 1e-6:
            raise SizeError(f"w = {self.w_um} um is under {self.device}'s minimum {d['w_min'] / 1000} um (diff/tap.2)")
        if self.l_um * 1000 < d["l_min"] - 1e-6:
            rule = {tech.MVGATE_L: "poly.13", tech.PFET_LVT_L: "the kit's model bins"}.get(d["l_min"], "poly.1a")
            raise SizeError(f"l = {self.l_um} um is under {self.device}'s minimum {d['l_min'] / 1000} um ({rule})")
        if self.comb_um * 1000 < tech.M1_W - 1e-6:
            raise SizeError(f"comb = {self.comb_um} um is under metal1's minimum width {tech.M1_W / 1000} um (m1.1)")
        if self.tap not in ("below", "above", "none"):
            raise SizeError(f"tap = '{self.tap}': below, above or none")
        w, l, comb = _nm(self.w_um, "w"), _nm(self.l_um, "l"), _nm(self.comb_um, "comb")
        object.__setattr__(self, "_w", w)
        object.__setattr__(self, "_l", l)
        object.__setattr__(self, "_comb", comb)
        if self.gate_pads not in ("gate", "strip"):
            raise SizeError(f"gate pads = '{self.gate_pads}': gate or strip")
        if self.gate_lines and self.gate_pads == "gate":
            gap = self.pitch_nm - tech.LICON - 2 * tech.M1_ENC_MCON
            if gap < self.pad_w_nm + 2 * tech.M1_SP:
                raise SizeError(f"gate lines need {self.pad_w_nm + 2 * tech.M1_SP} nm between metal1 fingers "
                                f"for a via1 pad (via.4a, m1.2); this array leaves {gap} nm")
        if self.gate_lines and self.gate_pads == "strip":
            if self.nf < 4:
                raise SizeError(f"nf = {self.nf}: pads over the strips need at least 4 fingers")
            gap = self.strip_gap_nm
            if gap < self.pad_w_nm + 2 * tech.M1_SP:
                raise SizeError(f"gate pads over the strips need {self.pad_w_nm + 2 * tech.M1_SP} nm between the "
                                f"crossing fingers (via.4a, m1.2); this array leaves {gap} nm")
        if self.strap_layers:
            if tuple(self.strap_layers)[:1] != ("metal1",) or len(self.strap_layers) < 2:
                raise SizeError(f"strap layers {', '.join(self.strap_layers)}: the combs are metal1, "
                                "strapped on metal2 and above")
            object.__setattr__(self, "_comb", max(comb, self.strap().least_width_nm))

    # ---- derived sizes, nm
    @property
    def sd_nm(self) -> int:
        """Inner source/drain strip: contact plus its spacing to both gates (licon.1, licon.11)."""
        return 2 * tech.LICON_GATE_SP + tech.LICON

    @property
    def column_step_nm(self) -> int:
        """Pitch of a source strip's two contact columns, each with its mcon (licon.2, ct.2)."""
        return tech.LICON + max(tech.LICON_SP, tech.MCON_SP)

    @property
    def sd2_nm(self) -> int:
        """Inner source strip with two contact columns (licon.1, licon.11)."""
        return 2 * tech.LICON_GATE_SP + tech.LICON + self.column_step_nm

    @property
    def columns(self) -> int:
        """Contact columns in a source strip."""
        return 2 if self.wide_source else 1

    @property
    def end_nm(self) -> int:
        """End strip: spacing to gate, contact(s), diffusion enclosure (licon.11, licon.1, licon.2,
        licon.5c); >= poly.7."""
        extra = (self.columns - 1) * self.column_step_nm
        return max(tech.LICON_GATE_SP + tech.LICON + tech.DIFF_ENC_LICON_1D + extra, tech.DIFF_EXT_GATE)

    @property
    def pitch_nm(self) -> int:
        """Gate pitch where every strip has one contact column."""
        return self._l + self.sd_nm

    def strip_nm(self, j: int) -> int:
        """Width of inner strip j (1..nf-1)."""
        return self.sd2_nm if self.wide_source and j % 2 == 0 else self.sd_nm

    def gate_x(self, i: int) -> tuple[int, int]:
        x0 = self.end_nm + i * self._l + sum(self.strip_nm(j) for j in range(1, i + 1))
        return x0, x0 + self._l

    def contact_cols(self, j: int) -> list[int]:
        """Left edges of the contact columns of strip j (0..nf); strip j is a source when j is even."""
        n = self.columns if j % 2 == 0 else 1
        step = self.column_step_nm
        if j == 0:
            x1 = self.gate_x(0)[0] - tech.LICON_GATE_SP - tech.LICON
            return [x1 - k * step for k in reversed(range(n))]
        x0 = self.gate_x(j - 1)[1] + tech.LICON_GATE_SP
        return [x0 + k * step for k in range(n)]

    def contact_x(self, j: int) -> tuple[int, int]:
        """Span of strip j's contact columns."""
        cols = self.contact_cols(j)
        return cols[0], cols[-1] + tech.LICON

    def finger_x(self, j: int) -> tuple[int, int]:
        """Metal1 finger over strip j's contacts (m1.4)."""
        x0, x1 = self.contact_x(j)
        return x0 - tech.M1_ENC_MCON, x1 + tech.M1_ENC_MCON

    def strip_pads(self, row: str) -> list[int]:
        """Centres of the gate pads in the top or bottom strap row: over the strips that no metal1
        finger crosses there (drain fingers cross the top row, source fingers the bottom one),
        the end strips left to the rails."""
        first = 2 if row == "top" else 1
        return [sum(self.contact_x(j)) // 2 for j in range(first, self.nf, 2)]

    @property
    def strip_gap_nm(self) -> int:
        """Least room between the fingers that cross a strap row, around a pad's strip."""
        gaps = []
        for j in range(1, self.nf):
            gaps.append(self.finger_x(j + 1)[0] - self.finger_x(j - 1)[1])
        return min(gaps)

    @property
    def diff_x1(self) -> int:
        return self.gate_x(self.nf - 1)[1] + self.end_nm

    def contact_rows(self) -> list[int]:
        """y of the lower edge of each diffusion contact in a strip."""
        enc = tech.DIFF_ENC_LICON_1D
        return self._row(enc, self._w - enc, tech.LICON, tech.LICON_SP)

    @staticmethod
    def _row(a: int, b: int, size: int, space: int) -> list[int]:
        """Lower edges of as many cuts of SIZE at SPACE as fit in [a, b], centred."""
        step = size + space
        n = (b - a + space) // step
        span = n * size + (n - 1) * space
        start = a + tech.snap((b - a - span) / 2)
        return [start + k * step for k in range(n)]

    def strap(self, width_nm: int | None = None):
        """The comb strap, over the drain comb's length (the shorter comb)."""
        length = self.contact_x(self.nf - 1)[1] - self.contact_x(1)[0] + 2 * tech.M1_ENC_MCON
        return PowerStrap(self.peak_ma, tuple(self.strap_layers), length_um=length / 1000,
                          width_um=None if width_nm is None else width_nm / 1000, limit="rms")

    @property
    def well_clear_nm(self) -> int:
        """Margin of the outline around a pfet's n-well: n-diffusion spacing (diff/tap.9), and half
        the n-well spacing (nwell.2a) so that two pfet arrays may share an outline edge."""
        half = tech.GRID * -(-tech.NW_SP // (2 * tech.GRID))
        return max(tech.NDIFF_NW_SP, half)

    @property
    def pad_w_nm(self) -> int:
        """Metal1 pad between two fingers: a via1 with its enclosure (via.4a)."""
        return tech.VIA1 + 2 * tech.M1_ENC_VIA1

    @property
    def pad_h_nm(self) -> int:
        """The pad's other side: the one-direction enclosure of via1 (via.5a)."""
        return tech.VIA1 + 2 * tech.M1_ENC_VIA1_1D

    @property
    def comb_sp_nm(self) -> int:
        """Spacing around a comb: the wide-metal rule once the comb passes 3 um (m1.3b)."""
        return tech.M1_WIDE_SP if self._comb > tech.M1_WIDE else tech.M1_SP

    @property
    def rail_w_nm(self) -> int:
        """Gate rail: wide enough for an mcon, and for a via1 from a gate bus above."""
        return max(tech.MCON + 2 * tech.M1_ENC_MCON, tech.VIA1 + 2 * tech.M1_ENC_VIA1)

    def draw(self, name: str) -> Cell:
        c = Cell(name)
        at = self.place(c, 0, 0)
        top = tech.M1
        if self.strap_layers:
            strap = self.strap(self._comb)
            for comb in ("drain_comb", "source_comb"):
                strap.paint(c, *at[comb])
            top = self.strap_layers[-1]
        c.port("D", top, *at["drain_comb"])
        c.port("G", tech.M1, *at["rail_l"])
        c.port("S", top, *at["source_comb"])
        # without a tap the body (the substrate, or a pfet's n-well) is left to the level above
        if at["tap_m1"] is not None:
            c.port("B", tech.M1, *at["tap_m1"])
        return c

    def place(self, cell: Cell, ox: int, oy: int) -> dict[str, tuple[int, int, int, int]]:
        """Draws the array with its diffusion's lower left corner at (ox, oy); returns its metal1
        pieces (drain_comb, source_comb, rail_l, rail_r, tap_m1), the n-well (well, None for an
        nfet) and the outline that neighbours keep clear of, moved there."""
        c = _Moved(cell, ox, oy)
        d = tech.DEVICES[self.device]
        w, nf = self._w, self.nf
        xd = self.diff_x1

        # diffusion, gates, contacts
        c.paint(d["diff"], 0, 0, xd, w)
        for i in range(nf):
            x0, x1 = self.gate_x(i)
            c.paint(d["fet"], x0, 0, x1, w)
        rows = self.contact_rows()
        li_y0 = rows[0] - tech.LI_ENC_LICON_1D
        li_y1 = rows[-1] + tech.LICON + tech.LI_ENC_LICON_1D
        mrows = self._row(li_y0, li_y1, tech.MCON, tech.MCON_SP)
        m_lo = mrows[0] - tech.M1_ENC_MCON_1D
        m_hi = mrows[-1] + tech.MCON + tech.M1_ENC_MCON_1D

        # gate straps: poly bar at top and bottom, li over poly contacts, li out to the rails
        gap = max(tech.POLY_EXT_GATE, d["pcon_sp"] - tech.POLY_ENC_LICON)
        strap_h = tech.LICON + 2 * tech.POLY_ENC_LICON
        top_strap = (w + gap, w + gap + strap_h)
        bot_strap = (-gap - strap_h, -gap)
        pc_x = [tech.snap((sum(self.gate_x(i)) - tech.LICON) / 2) for i in range(nf)]
        sx0 = min(pc_x[0], self.gate_x(0)[0]) - tech.POLY_ENC_LICON_1D
        sx1 = max(pc_x[-1] + tech.LICON, self.gate_x(nf - 1)[1]) + tech.POLY_ENC_LICON_1D

        # metal1 rails of the gate, outside the outer source fingers
        cx0 = self.contact_x(0)[0]
        cxn = self.contact_x(nf)[1]
        finger_x0 = cx0 - tech.M1_ENC_MCON
        finger_xn = cxn + tech.M1_ENC_MCON
        rail_w = self.rail_w_nm
        rail_enc = (rail_w - tech.MCON) // 2
        rail_l = (finger_x0 - tech.M1_SP - rail_w, finger_x0 - tech.M1_SP)
        rail_r = (finger_xn + tech.M1_SP, finger_xn + tech.M1_SP + rail_w)
        mcon_rail_l = rail_l[0] + rail_enc
        mcon_rail_r = rail_r[0] + rail_enc
        li_gx0 = min(mcon_rail_l, sx0)
        li_gx1 = max(mcon_rail_r + tech.MCON, sx1)

        for (y0, y1) in (top_strap, bot_strap):
            c.paint(tech.POLY, sx0, y0, sx1, y1)
            ly0 = y0 + tech.POLY_ENC_LICON
            c.paint(tech.LI, li_gx0, ly0, li_gx1, ly0 + tech.LICON)
            for x in pc_x:
                c.paint(tech.PCON, x, ly0, x + tech.LICON, ly0 + tech.LICON)
            for x in (mcon_rail_l, mcon_rail_r):
                c.paint(tech.MCON_T, x, ly0, x + tech.MCON, ly0 + tech.MCON)
        for i in range(nf):
            x0, x1 = self.gate_x(i)
            c.paint(tech.POLY, x0, w, x1, top_strap[0])
            c.paint(tech.POLY, x0, bot_strap[1], x1, 0)
        rail_y0 = bot_strap[0] + tech.POLY_ENC_LICON - tech.M1_ENC_MCON_1D
        rail_y1 = top_strap[0] + tech.POLY_ENC_LICON + tech.MCON + tech.M1_ENC_MCON_1D

        # gate lines: at every gate, mcon, a metal1 pad and via1 from the li strap up to a metal2
        # line along the strap; the line lands on both rails too
        if self.gate_lines:
            for (y0, y1) in (top_strap, bot_strap):
                ly_mid = y0 + tech.POLY_ENC_LICON + tech.LICON // 2
                py0, py1 = ly_mid - self.pad_h_nm // 2, ly_mid + self.pad_h_nm // 2
                vy0 = ly_mid - tech.VIA1 // 2 - tech.M1_ENC_VIA1
                via_h = tech.VIA1 + 2 * tech.M1_ENC_VIA1
                if self.gate_pads == "gate":
                    centres = [sum(self.gate_x(i)) // 2 for i in range(nf)]
                else:
                    centres = self.strip_pads("top" if y0 == top_strap[0] else "bottom")
                for gx in centres:
                    c.paint(tech.MCON_T, gx - tech.MCON // 2, ly_mid - tech.MCON // 2,
                            gx + tech.MCON // 2, ly_mid + tech.MCON // 2)
                    c.paint(tech.M1, gx - self.pad_w_nm // 2, py0, gx + self.pad_w_nm // 2, py1)
                    c.paint(tech.VIA1_T, gx - self.pad_w_nm // 2, vy0, gx + self.pad_w_nm // 2, vy0 + via_h)
                for (x0, x1) in (rail_l, rail_r):
                    c.paint(tech.VIA1_T, x0, vy0, x1, vy0 + via_h)
                c.paint(tech.M2, rail_l[0], py0, rail_r[1], py1)
                rail_y0, rail_y1 = min(rail_y0, py0), max(rail_y1, py1)
        for (x0, x1) in (rail_l, rail_r):
            c.paint(tech.M1, x0, rail_y0, x1, rail_y1)

        # combs: drain above the gate rails, source below them
        sp = self.comb_sp_nm
        drain_y0 = max(m_hi, rail_y1) + sp
        source_y1 = min(m_lo, rail_y0) - sp
        drain_comb = (self.contact_x(1)[0] - tech.M1_ENC_MCON, drain_y0,
                      self.contact_x(nf - 1)[1] + tech.M1_ENC_MCON, drain_y0 + self._comb)
        source_comb = (finger_x0, source_y1 - self._comb, finger_xn, source_y1)
        c.paint(tech.M1, *drain_comb)
        c.paint(tech.M1, *source_comb)

        for j in range(nf + 1):
            x0, x1 = self.contact_x(j)
            for cx in self.contact_cols(j):
                for y in rows:
                    c.paint(d["diffc"], cx, y, cx + tech.LICON, y + tech.LICON)
            c.paint(tech.LI, x0, li_y0, x1, li_y1)
            for cx in self.contact_cols(j):
                for y in mrows:
                    c.paint(tech.MCON_T, cx, y, cx + tech.MCON, y + tech.MCON)
            fx0, fx1 = self.finger_x(j)
            if j % 2:   # drain
                c.paint(tech.M1, fx0, m_lo, fx1, drain_comb[3])
            else:       # source
                c.paint(tech.M1, fx0, source_comb[1], fx1, m_hi)

        # body: a tap strip beyond one comb, li, mcon and metal1
        tap_m1 = tap_diff = None
        if self.tap != "none":
            if self.tap == "below":
                ty = source_comb[1] - sp - tech.M1_ENC_MCON - tech.MCON   # contact row
            else:
                ty = drain_comb[3] + sp + tech.M1_ENC_MCON
            tap_x0, tap_x1 = rail_l[0], rail_r[1]
            tap_diff = (tap_x0, ty - tech.TAP_ENC_LICON_1D, tap_x1, ty + tech.LICON + tech.TAP_ENC_LICON_1D)
            c.paint(d["tap"], *tap_diff)
            tx0, tx1 = tap_x0 + tech.TAP_ENC_LICON_1D, tap_x1 - tech.TAP_ENC_LICON_1D
            c.paint(tech.LI, tx0, ty, tx1, ty + tech.LICON)
            for cx in self._row(tx0 + tech.LI_ENC_LICON_1D, tx1 - tech.LI_ENC_LICON_1D, tech.LICON, tech.LICON_SP):
                c.paint(d["tapc"], cx, ty, cx + tech.LICON, ty + tech.LICON)
            for cx in self._row(tx0 + tech.M1_ENC_MCON_1D, tx1 - tech.M1_ENC_MCON_1D, tech.MCON, tech.MCON_SP):
                c.paint(tech.MCON_T, cx, ty, cx + tech.MCON, ty + tech.MCON)
            tap_m1 = (tx0, ty - tech.M1_ENC_MCON, tx1, ty + tech.MCON + tech.M1_ENC_MCON)
            c.paint(tech.M1, *tap_m1)

        # n-well of a pfet around its diffusion and n-tap
        well = None
        if "well" in d:
            around = [_grown((0, 0, xd, w), d["well_enc"])]
            if tap_diff is not None:
                around.append(_grown(tap_diff, d["well_enc_tap"]))
            well = _widened(_span(around), tech.NW_W)
            c.paint(d["well"], *well)

        top = tap_m1[3] if self.tap == "above" else drain_comb[3]
        bottom = tap_m1[1] if self.tap == "below" else source_comb[1]
        outline = (rail_l[0], bottom, rail_r[1], top)
        if well is not None:
            outline = _span([outline, _grown(well, self.well_clear_nm)])
        pieces = {"drain_comb": drain_comb, "source_comb": source_comb, "rail_l": (rail_l[0], rail_y0, rail_l[1], rail_y1),
                  "rail_r": (rail_r[0], rail_y0, rail_r[1], rail_y1), "tap_m1": tap_m1,
                  "well": well, "outline": outline}
        return {k: (None if v is None else (v[0] + ox, v[1] + oy, v[2] + ox, v[3] + oy)) for k, v in pieces.items()}


class _Moved:
    """A cell seen through an offset: paint() takes coordinates relative to (x, y)."""

    def __init__(self, cell: Cell, x: int, y: int):
        self.cell, self.x, self.y = cell, x, y

    def paint(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        self.cell.paint(layer, x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)
