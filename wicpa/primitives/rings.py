"""Guard rings: a p-tap ring, and a deep n-well with its n-well and n-tap ring."""

from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.errors import SizeError

Box = tuple[int, int, int, int]


def _checked(inner: Box, what: str) -> Box:
    if len(inner) != 4:
        raise SizeError(f"{what}: inner box needs x0, y0, x1, y1 in nm")
    x0, y0, x1, y1 = inner
    if x1 <= x0 or y1 <= y0:
        raise SizeError(f"{what}: inner box {inner} nm is empty")
    for v in inner:
        if int(v) != v or not tech.on_grid(v):
            raise SizeError(f"{what}: {v} nm is off the {tech.GRID} nm grid (x.1b)")
    return tuple(int(v) for v in inner)


TAP_RING_W = tech.LICON + 2 * tech.TAP_ENC_LICON_1D   # a licon and its tap enclosure either side


def grown(box: Box, by: int) -> Box:
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def _frame(cell, layer: str, outer: Box, width: int):
    """A closed frame of WIDTH inside OUTER, as four overlapping bars."""
    x0, y0, x1, y1 = outer
    cell.paint(layer, x0, y0, x1, y0 + width)
    cell.paint(layer, x0, y1 - width, x1, y1)
    cell.paint(layer, x0, y0, x0 + width, y1)
    cell.paint(layer, x1 - width, y0, x1, y1)


def _row(a: int, b: int, size: int, space: int) -> list[int]:
    n = (b - a + space) // (size + space)
    span = n * size + (n - 1) * space
    start = a + tech.snap((b - a - span) / 2)
    return [start + k * (size + space) for k in range(n)]


def _contacted_frame(cell, diff: str, contact: str, outer: Box, width: int) -> Box:
    """Tap frame with li, a row of licons and of mcons along each side, and metal1 over it.
    Returns the metal1 frame's outer box."""
    _frame(cell, diff, outer, width)
    x0, y0, x1, y1 = outer
    enc = tech.TAP_ENC_LICON_1D
    li = (x0 + enc, y0 + enc, x1 - enc, y1 - enc)
    _frame(cell, tech.LI, li, tech.LICON)
    m1 = (li[0] - tech.M1_ENC_MCON, li[1] - tech.M1_ENC_MCON, li[2] + tech.M1_ENC_MCON, li[3] + tech.M1_ENC_MCON)
    _frame(cell, tech.M1, m1, tech.MCON + 2 * tech.M1_ENC_MCON)

    # cuts: along the bottom and top rows, then up the sides between them
    lo, hi = li[1], li[3] - tech.LICON
    for cut, size, space, margin in ((contact, tech.LICON, tech.LICON_SP, tech.LI_ENC_LICON_1D),
                                     (tech.MCON_T, tech.MCON, tech.MCON_SP, tech.M1_ENC_MCON_1D)):
        for x in _row(li[0] + margin, li[2] - margin, size, space):
            cell.paint(cut, x, lo, x + size, lo + size)
            cell.paint(cut, x, hi, x + size, hi + size)
        for y in _row(lo + size + space, hi - space, size, space):
            cell.paint(cut, li[0], y, li[0] + size, y + size)
            cell.paint(cut, li[2] - size, y, li[2], y + size)
    return m1


@dataclass(frozen=True)
class PtapRing:
    inner: Box                      # nm, the region the ring closes around
    width_nm: int = TAP_RING_W

    def __post_init__(self):
        object.__setattr__(self, "inner", _checked(self.inner, "p-tap ring"))
        least = TAP_RING_W
        if not tech.on_grid(self.width_nm):
            raise SizeError(f"p-tap ring: width {self.width_nm} nm is off the {tech.GRID} nm grid (x.1b)")
        if self.width_nm < least:
            raise SizeError(f"p-tap ring: width {self.width_nm} nm is under {least} nm, a licon and its tap "
                            "enclosure on both sides (licon.1, licon.7)")

    @property
    def outer(self) -> Box:
        return grown(self.inner, self.width_nm)

    def draw(self, cell) -> Box:
        """Paints the ring; returns its metal1 frame's outer box."""
        return _contacted_frame(cell, tech.PTAP, tech.PTAPC, self.outer, self.width_nm)


@dataclass(frozen=True)
class DnwRing:
    inner: Box                      # nm, the region to isolate: the p-tap ring's outer box

    def __post_init__(self):
        object.__setattr__(self, "inner", _checked(self.inner, "deep n-well ring"))

    @property
    def dnwell(self) -> Box:
        """Deep n-well: the inner box, p-tap to n-well spacing, and the n-well's inside overlap."""
        box = grown(self.inner, tech.PTAP_NW_SP + tech.NW_DNW_IN)
        if min(box[2] - box[0], box[3] - box[1]) < tech.DNW_W:
            raise SizeError(f"deep n-well {box[2] - box[0]} x {box[3] - box[1]} nm is under {tech.DNW_W} nm (dnwell.2)")
        return box

    @property
    def nwell_width_nm(self) -> int:
        return max(tech.NW_W, tech.NW_DNW_IN + tech.NW_DNW_OUT,
                   TAP_RING_W + 2 * tech.NW_ENC_NTAP)

    @property
    def outer(self) -> Box:
        return grown(self.dnwell, tech.NW_DNW_OUT)

    def draw(self, cell) -> Box:
        """Paints the deep n-well, the n-well frame on its edge and the n-tap ring in it;
        returns the n-tap's metal1 frame's outer box."""
        cell.paint(tech.DNWELL, *self.dnwell)
        w = self.nwell_width_nm
        _frame(cell, tech.NWELL, self.outer, w)
        inset = (w - TAP_RING_W) // 2
        return _contacted_frame(cell, tech.NTAP, tech.NTAPC, grown(self.outer, -inset), TAP_RING_W)
