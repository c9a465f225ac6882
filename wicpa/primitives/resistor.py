"""PolyResistor: a res_high_po or res_xhigh_po in equal straight segments, joined by li."""

from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.mim import XPO_L_MARKER
from wicpa.primitives.errors import SizeError
from wicpa.tcl import Cell

PAD_H = tech.MCON + 2 * tech.M1_ENC_MCON_1D        # port pad beyond a head: one mcon row
TAP_W = tech.LICON + 2 * tech.TAP_ENC_LICON_1D     # the body's p-tap column

# The kit's combined models at tt, from libs.tech/combined/continuous/models_resistors.spice
# (subcircuits sky130_fd_pr__res_high_po and __res_xhigh_po) and parameters_res_nom.spice
# (sw_sky130_fd_pr__res_high_po_rs, sw_sky130_fd_pr__res_xhigh_po_rs).  Lengths in um.
HIGH_PO = {"rs": 325.0, "head": 345.8312, "head_dw": 0.1558, "dl": 0.247, "dw": -0.001,
           "tc1": 0.514e-3, "tc2": 0.122e-5, "tnom": 30.0}
XHIGH_PO = {"rs": 2000.0, "head": 188.2, "head_dw": 1.41, "dl": -0.0592, "dw": -0.056,
            "tc1": -4.3e-4, "tc2": -1.3e-5, "tnom": 25.0}
CROWDING = 0.0672   # both cards narrow a body under 0.69 um by 0.0672 (0.69 - w)


def _nm(um: float, what: str) -> int:
    nm = um * 1000.0
    if not tech.on_grid(nm):
        raise SizeError(f"{what} = {um} um is off the {tech.GRID} nm grid (x.1b)")
    return int(round(nm))


def _row(a: int, b: int, size: int, space: int) -> list[int]:
    """Cuts of SIZE at SPACE, as many as fit from a to b, centred."""
    n = max(1, (b - a + space) // (size + space))
    span = n * size + (n - 1) * space
    start = a + tech.snap((b - a - span) / 2)
    return [start + k * (size + space) for k in range(n)]


def device_resistance(model: str, w_um: float, l_um: float, temp_c: float = 27.0) -> float:
    """One device by the kit's model card at tt and small voltage, in ohm."""
    cards = {"res_high_po": HIGH_PO, "res_xhigh_po": XHIGH_PO}
    if model not in cards:
        raise SizeError(f"unknown resistor '{model}': wicpa draws {', '.join(tech.POLY_RESISTORS)}")
    card = cards[model]
    weff = w_um + card["dw"] - CROWDING * max(0.69 - w_um, 0)
    dt = temp_c - card["tnom"]
    drift = 1 + card["tc1"] * dt + card["tc2"] * dt ** 2
    body = card["rs"] * (l_um + card["dl"]) / weff
    head = card["head"] / (weff + card["head_dw"])
    if model == "res_high_po":
        # one head resistor for both ends; the tc is the body's
        return head + body * drift
    # Two heads with their tc.  ngspice runs this body as a behavioural resistor (its value
    # holds v()), which drops the card's body tc, so the body stays at its 25 C value.
    return 2 * head * drift + body


@dataclass(frozen=True)
class PolyResistor:
    model: str          # res_high_po or res_xhigh_po
    w_um: float         # body width, one of the kit's sizes
    l_um: float         # total l, as the model and LVS see it
    segments: int = 1   # equal straight segments, joined by li at alternate heads

    def __post_init__(self):
        if self.model not in tech.POLY_RESISTORS:
            raise SizeError(f"unknown resistor '{self.model}': wicpa draws {', '.join(tech.POLY_RESISTORS)}")
        if not isinstance(self.segments, int) or self.segments < 1:
            raise SizeError(f"segments = {self.segments}: at least 1")
        w = _nm(self.w_um, "w")
        if w not in tech.XPO_SIZES:
            sizes = ", ".join(f"{s / 1000:g}" for s in tech.XPO_SIZES)
            raise SizeError(f"w = {self.w_um} um is none of the kit's sizes {sizes} um (p+ poly.1a)")
        l = _nm(self.l_um, "l")
        if l % (self.segments * tech.GRID):
            raise SizeError(f"l = {self.l_um} um does not split into {self.segments} segments "
                            f"on the {tech.GRID} nm grid (x.1b)")
        seg = l // self.segments
        body = seg - XPO_L_MARKER
        if body < tech.XPO_W:
            raise SizeError(f"l = {self.l_um} um in {self.segments} segment(s) draws bodies of {body / 1000:g} um, "
                            f"under the least {tech.XPO_W / 1000:g} um (p+ poly.1a)")
        object.__setattr__(self, "_w", w)
        object.__setattr__(self, "_seg", seg)

    # ---- sizes, nm
    @property
    def body(self) -> int:
        """A segment's drawn body: Magic reports l as the body plus XPO_L_MARKER."""
        return self._seg - XPO_L_MARKER

    @property
    def pitch(self) -> int:
        return self._w + tech.XPO_SP

    @property
    def height(self) -> int:
        """Bottom of the lower head to the top of the upper head."""
        return 2 * tech.XPC_L + self.body

    def resistance(self, temp_c: float = 27.0) -> float:
        """P to M by the kit's model card at tt, wiring left out, in ohm."""
        return self.segments * device_resistance(self.model, self.w_um, self._seg / 1000, temp_c)

    # ---- drawing
    def draw(self, name: str) -> Cell:
        c = Cell(name)
        types = tech.POLY_RESISTORS[self.model]
        w, end, top = self._w, tech.XPC_L, self.height
        xs = [k * self.pitch for k in range(self.segments)]
        for x in xs:
            c.paint(types["head"], x, 0, x + w, end)
            c.paint(types["body"], x, end, x + w, top - end)
            c.paint(types["head"], x, top - end, x + w, top)

        # turns: bottom heads of segments 0-1, 2-3, ..., top heads of 1-2, 3-4, ...
        for s in range(self.segments - 1):
            y0 = 0 if s % 2 == 0 else top - end
            c.paint(tech.LI, xs[s], y0, xs[s + 1] + w, y0 + end)

        # ports: P above the first segment; M above the last for an even count, else below it
        p = self._pad(c, xs[0], top)
        m = self._pad(c, xs[-1], top if self.segments % 2 == 0 else -PAD_H)

        # body: a p-tap column left of the first segment, the resistor spacing away (poly.9)
        tx1 = -tech.XPO_SP
        tx0 = tx1 - TAP_W
        c.paint(tech.PTAP, tx0, 0, tx1, top)
        enc = tech.TAP_ENC_LICON_1D
        lx0, ly0, ly1 = tx0 + enc, enc, top - enc
        c.paint(tech.LI, lx0, ly0, lx0 + tech.LICON, ly1)
        for y in _row(ly0 + tech.LI_ENC_LICON_1D, ly1 - tech.LI_ENC_LICON_1D, tech.LICON, tech.LICON_SP):
            c.paint(tech.PTAPC, lx0, y, lx0 + tech.LICON, y + tech.LICON)
        for y in _row(ly0 + tech.M1_ENC_MCON_1D, ly1 - tech.M1_ENC_MCON_1D, tech.MCON, tech.MCON_SP):
            c.paint(tech.MCON_T, lx0, y, lx0 + tech.MCON, y + tech.MCON)
        b = (lx0 - tech.M1_ENC_MCON, ly0, lx0 + tech.MCON + tech.M1_ENC_MCON, ly1)
        c.paint(tech.M1, *b)

        c.port("P", tech.M1, *p)
        c.port("M", tech.M1, *m)
        c.port("B", tech.M1, *b)
        return c

    def _pad(self, c: Cell, x: int, y: int) -> tuple[int, int, int, int]:
        """li and metal1 across a head's end, from y up PAD_H, with a row of mcons."""
        box = (x, y, x + self._w, y + PAD_H)
        c.paint(tech.LI, *box)
        cy = y + tech.M1_ENC_MCON_1D
        for cx in _row(x + tech.M1_ENC_MCON, x + self._w - tech.M1_ENC_MCON, tech.MCON, tech.MCON_SP):
            c.paint(tech.MCON_T, cx, cy, cx + tech.MCON, cy + tech.MCON)
        c.paint(tech.M1, *box)
        return box
