"""PowerStrap: a metal strap sized from its current."""

import math
from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.errors import SizeError


def _cuts(span: int, via: dict) -> int:
    """Cuts Magic puts in one direction of a contact area SPAN nm long (centred, border inside)."""
    return max(0, (span - 2 * via["border"] + via["sp"]) // (via["cut"] + via["sp"]))


@dataclass(frozen=True)
class PowerStrap:
    current_ma: float
    layers: tuple[str, ...] = ("metal1", "metal2")
    length_um: float = 10.0
    width_um: float | None = None   # drawn width; default the least the current allows
    temp_c: float = tech.DENSITY_TJ_C
    limit: str = "average"          # or "rms", for a peak or RMS current

    def __post_init__(self):
        layers = tuple(self.layers)
        object.__setattr__(self, "layers", layers)
        if not self.current_ma > 0:
            raise SizeError(f"current = {self.current_ma} mA: a strap carries a current above 0 mA")
        if not layers:
            raise SizeError("a strap needs at least one layer")
        stack = list(tech.METALS)
        for layer in layers:
            if layer not in tech.METALS:
                raise SizeError(f"layer '{layer}' does not exist: straps are drawn on {', '.join(stack)}")
        index = [stack.index(layer) for layer in layers]
        if index != list(range(index[0], index[0] + len(index))):
            raise SizeError(f"layers {', '.join(layers)}: a strap's layers must be adjacent, bottom up")
        if self.limit not in ("average", "rms"):
            raise SizeError(f"limit '{self.limit}': average or rms")
        if self.temp_c > tech.DENSITY_TJ_C:
            raise SizeError(f"no current density stated at {self.temp_c} C: the kit's figures hold up to "
                            f"Tj = {tech.DENSITY_TJ_C:g} C")
        for layer in layers:
            if self.limit not in tech.CURRENT_DENSITY_MA_UM.get(layer, {}):
                raise SizeError(f"no {self.limit} current density for {layer} in wicpa.tech")
        for layer in layers[:-1]:
            if tech.VIAS[layer]["type"] not in tech.VIA_CURRENT_MA:
                raise SizeError(f"no current limit for {tech.VIAS[layer]['type']} in wicpa.tech")
        length = round(self.length_um * 1000)
        if not tech.on_grid(self.length_um * 1000):
            raise SizeError(f"length = {self.length_um} um is off the {tech.GRID} nm grid (x.1b)")
        object.__setattr__(self, "_length", length)
        need = self.least_width_nm
        if self.width_um is None:
            width = need
        else:
            width = round(self.width_um * 1000)
            if not tech.on_grid(self.width_um * 1000):
                raise SizeError(f"width = {self.width_um} um is off the {tech.GRID} nm grid (x.1b)")
            if width < need:
                raise SizeError(f"width = {self.width_um} um is under the {need / 1000} um that "
                                f"{self.current_ma} mA needs on {', '.join(layers)} ({self._why_least()})")
        if length < width:
            raise SizeError(f"length = {self.length_um} um is under the strap's width {width / 1000} um")
        object.__setattr__(self, "_width", width)

    # ---- sizing
    @property
    def shares(self) -> dict[str, float]:
        """Each layer's part of the current, in proportion to its sheet conductance."""
        g = {layer: 1.0 / tech.METALS[layer]["ohm_sq"] for layer in self.layers}
        return {layer: g[layer] / sum(g.values()) for layer in self.layers}

    @property
    def density_width_nm(self) -> int:
        """Width at which no layer passes its current density, on the grid."""
        w_um = max(self.current_ma * share / tech.CURRENT_DENSITY_MA_UM[layer][self.limit]
                   for layer, share in self.shares.items())
        return math.ceil(w_um * 1000 / tech.GRID) * tech.GRID

    @property
    def rule_width_nm(self) -> int:
        """Least width by the layers' width rules and by one row of cuts in each via."""
        w = max(tech.METALS[layer]["w"] for layer in self.layers)
        for layer in self.layers[:-1]:
            via = tech.VIAS[layer]
            w = max(w, via["cut"] + 2 * via["border"] + 2 * via["inset"])
        return w

    def via_current_ma(self, layer: str) -> float:
        """Current through the via above LAYER: the share of every layer above it."""
        above = self.layers[self.layers.index(layer) + 1:]
        return self.current_ma * sum(self.shares[k] for k in above)

    def via_width_nm(self) -> int:
        """Least width at which every via level has cuts enough for its current, over the length."""
        w = self.rule_width_nm
        for layer in self.layers[:-1]:
            via = tech.VIAS[layer]
            per_cut = tech.VIA_CURRENT_MA[via["type"]]
            along = _cuts(self._length - 2 * via["inset"], via)
            need = math.ceil(self.via_current_ma(layer) / per_cut)
            if along == 0:
                raise SizeError(f"{via['type']}: no cut fits along {self._length / 1000} um")
            rows = math.ceil(need / along)
            w = max(w, rows * (via["cut"] + via["sp"]) - via["sp"] + 2 * via["border"] + 2 * via["inset"])
        return w

    @property
    def least_width_nm(self) -> int:
        return max(self.density_width_nm, self.via_width_nm())

    def _why_least(self) -> str:
        if self.density_width_nm >= self.via_width_nm():
            return f"{self.limit} current density at Tj {tech.DENSITY_TJ_C:g} C"
        if self.via_width_nm() > self.rule_width_nm:
            return f"average current a via cut at Tj {tech.DENSITY_TJ_C:g} C"
        rules = ", ".join(tech.METALS[layer]["rule"] for layer in self.layers)
        vias = ", ".join(tech.VIAS[layer]["type"] for layer in self.layers[:-1])
        return f"width rules {rules}" + (f" and one row of {vias} cuts" if vias else "")

    @property
    def width_nm(self) -> int:
        return self._width

    @property
    def length_nm(self) -> int:
        return self._length

    def via_area(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> tuple[int, int, int, int]:
        inset = tech.VIAS[layer]["inset"]
        return x0 + inset, y0 + inset, x1 - inset, y1 - inset

    def cuts(self, layer: str, width: int | None = None) -> int:
        """Cuts of the via above LAYER over the strap (or over one WIDTH nm wide)."""
        via = tech.VIAS[layer]
        w = self._width if width is None else width
        l = self._length
        return _cuts(w - 2 * via["inset"], via) * _cuts(l - 2 * via["inset"], via)

    # ---- drawing
    def paint(self, cell, x0: int, y0: int, x1: int, y1: int):
        """Every layer over the box, and the vias between them; the box's short side is the width."""
        for layer in self.layers:
            cell.paint(layer, x0, y0, x1, y1)
        for layer in self.layers[:-1]:
            cell.paint(tech.VIAS[layer]["type"], *self.via_area(layer, x0, y0, x1, y1))

    def draw(self, name: str):
        from wicpa.tcl import Cell
        c = Cell(name)
        box = (0, 0, self._length, self._width)
        self.paint(c, *box)
        c.port("P", self.layers[-1], *box)
        return c
