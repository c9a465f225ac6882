"""CascodePair: thin-oxide switch sub-arrays under thick-oxide cascode sub-arrays."""

from dataclasses import dataclass

from wicpa import tech
from wicpa.primitives.rings import TAP_RING_W, DnwRing, PtapRing, grown
from wicpa.primitives.strap import PowerStrap
from wicpa.primitives.errors import SizeError
from wicpa.primitives.switch import SwitchArray
from wicpa.tcl import Cell

THIN = "nfet_01v8"
THICK = "nfet_g5v0d10v5"


def _fingers(total_um: float, finger_um: float, subarrays: int, what: str) -> int:
    nf = total_um / finger_um
    if abs(nf - round(nf)) > 1e-9 or round(nf) < 1:
        raise SizeError(f"{what} = {total_um} um is no whole number of {finger_um} um fingers")
    nf = round(nf)
    if nf % subarrays:
        raise SizeError(f"{what}: {nf} fingers do not divide into {subarrays} sub-arrays")
    if (nf // subarrays) % 2:
        raise SizeError(f"{what}: {nf // subarrays} fingers a sub-array is odd; "
                        "each sub-array needs an even count, so that both end strips are sources")
    return nf


@dataclass(frozen=True)
class CascodePair:
    thin_um: float                      # total gate width of the switch
    thick_um: float                     # total gate width of the cascode
    subarrays: int = 1
    finger_um: float = 5.0              # switch finger width
    thick_finger_um: float | None = None  # cascode finger width, default the switch's
    peak_ma: float = 10.0               # peak drain current, for the straps
    strap_layers: tuple[str, ...] = ("metal1", "metal2")
    gate_lines: bool = True             # metal2 along the cascode's gate straps (GC)
    switch_gate_lines: bool = False     # metal2 along the switch's gate straps (G), pads between fingers
    wide_source: bool = False           # the switch's source strips with two contact columns
    rings: bool = False                 # a p-tap ring around the stack, in a deep n-well ring
    thin_l_um: float = 0.15
    thick_l_um: float = 0.5
    thin_device: str = THIN
    thick_device: str = THICK

    def __post_init__(self):
        if self.thin_device != THIN:
            raise SizeError(f"unknown switch device '{self.thin_device}': the pair's switch is {THIN}")
        if self.thick_device != THICK:
            raise SizeError(f"unknown cascode device '{self.thick_device}': the pair's cascode is {THICK}")
        if not isinstance(self.subarrays, int) or self.subarrays < 1:
            raise SizeError(f"subarrays = {self.subarrays}: at least 1")
        if tuple(self.strap_layers)[:1] != ("metal1",) or len(self.strap_layers) < 2:
            raise SizeError(f"strap layers {', '.join(self.strap_layers)}: the combs are metal1, strapped "
                            "on metal2 and above")
        thick_finger = self.finger_um if self.thick_finger_um is None else self.thick_finger_um
        nt = _fingers(self.thin_um, self.finger_um, self.subarrays, "switch")
        nk = _fingers(self.thick_um, thick_finger, self.subarrays, "cascode")
        k = self.subarrays
        # the combs' length does not depend on their height: place once at the least strap
        # width, then size the straps over that length and place again
        least = PowerStrap(self.peak_ma, tuple(self.strap_layers), length_um=1000, limit="rms").rule_width_nm
        for comb in (least, None):
            if comb is None:
                placed, _ = self._layout(None)
                length = min(placed[net][2] - placed[net][0] for net in ("S", "MID", "D"))
                comb = PowerStrap(self.peak_ma, tuple(self.strap_layers), length_um=length / 1000,
                                  limit="rms").least_width_nm
            thin = SwitchArray(self.thin_device, self.finger_um, self.thin_l_um, nt // k, comb_um=comb / 1000, tap="below",
                               gate_lines=self.switch_gate_lines, gate_pads="strip", wide_source=self.wide_source)
            thick = SwitchArray(self.thick_device, thick_finger, self.thick_l_um, nk // k, comb_um=comb / 1000,
                                tap="above", gate_lines=self.gate_lines)
            object.__setattr__(self, "_thin", thin)
            object.__setattr__(self, "_thick", thick)
        object.__setattr__(self, "_nf", (nt, nk))
        object.__setattr__(self, "_comb", comb)

        # thick diffusion to the deep n-well ring's n-well, through the p-tap ring
        if self.rings:
            gap = tech.DIFF_TAP_RING_SP + TAP_RING_W + tech.PTAP_NW_SP
            if gap < tech.MVDIFF_LVNW_SP:
                raise SizeError(f"cascode diffusion to n-well {gap} nm, under {tech.MVDIFF_LVNW_SP} nm (hvi.5)")

        # thin and thick diffusions apart by the kit's rule
        placed, columns = self._layout(None)
        gap = placed["dy"] - thin._w
        if gap < tech.LV_MV_DIFF_SP:
            raise SizeError(f"switch to cascode diffusion {gap} nm, under {tech.LV_MV_DIFF_SP} nm (diff/tap.22 + 23)")

    # ---- sizes
    @property
    def fingers(self) -> tuple[int, int]:
        return self._nf

    @property
    def arrays(self) -> tuple[SwitchArray, SwitchArray]:
        return self._thin, self._thick

    @property
    def comb_nm(self) -> int:
        return self._comb

    def _layout(self, cell: Cell | None):
        """Places every piece; draws into CELL when given.  Returns the placed pieces."""
        thin, thick = self._thin, self._thick
        scratch = cell if cell is not None else _Nowhere()

        # local outlines, from a dry run of each array at the origin
        t0 = thin.place(_Nowhere(), 0, 0)
        k0 = thick.place(_Nowhere(), 0, 0)
        width_t = t0["outline"][2] - t0["outline"][0]
        width_k = k0["outline"][2] - k0["outline"][0]
        pitch = max(width_t, width_k) + thin.comb_sp_nm
        # the cascode's source comb lands on the switch's drain comb: MID
        dy = t0["drain_comb"][1] - k0["source_comb"][1]
        mid_x = tech.snap(pitch / 2)

        columns = []
        for i in range(self.subarrays):
            cx = i * pitch + mid_x
            xt = cx - tech.snap((t0["outline"][0] + t0["outline"][2]) / 2)
            xk = cx - tech.snap((k0["outline"][0] + k0["outline"][2]) / 2)
            columns.append((thin.place(scratch, xt, 0), thick.place(scratch, xk, dy)))

        def span(pieces):
            return (min(p[0] for p in pieces), min(p[1] for p in pieces),
                    max(p[2] for p in pieces), max(p[3] for p in pieces))

        placed = {
            "S": span([t["source_comb"] for t, _ in columns]),
            "MID": span([t["drain_comb"] for t, _ in columns] + [k["source_comb"] for _, k in columns]),
            "D": span([k["drain_comb"] for _, k in columns]),
            "B_thin": span([t["tap_m1"] for t, _ in columns]),
            "B_thick": span([k["tap_m1"] for _, k in columns]),
            "rails_thin": [r for t, _ in columns for r in (t["rail_l"], t["rail_r"])],
            "rails_thick": [r for _, k in columns for r in (k["rail_l"], k["rail_r"])],
            "dy": dy,
        }
        return placed, columns

    def straps(self) -> dict[str, PowerStrap]:
        placed, _ = self._layout(None)
        return {net: PowerStrap(self.peak_ma, tuple(self.strap_layers),
                                length_um=(placed[net][2] - placed[net][0]) / 1000,
                                width_um=self._comb / 1000, limit="rms")
                for net in ("S", "MID", "D")}

    def draw(self, name: str) -> Cell:
        c = Cell(name)
        thin, thick = self._thin, self._thick
        placed, columns = self._layout(c)
        straps = self.straps()

        # combs and body strips bridged across the sub-arrays
        for net in ("S", "MID", "D"):
            straps[net].paint(c, *placed[net])
        for side, array in (("B_thin", thin), ("B_thick", thick)):
            x0, y0, x1, y1 = placed[side]
            d = tech.DEVICES[array.device]
            tap_y0 = y0 + tech.M1_ENC_MCON - tech.TAP_ENC_LICON_1D
            c.paint(d["tap"], x0 - tech.TAP_ENC_LICON_1D, tap_y0, x1 + tech.TAP_ENC_LICON_1D,
                    tap_y0 + tech.LICON + 2 * tech.TAP_ENC_LICON_1D)
            c.paint(tech.LI, x0, y0 + tech.M1_ENC_MCON, x1, y1 - tech.M1_ENC_MCON)
            c.paint(tech.M1, x0, y0, x1, y1)

        # gate buses on metal2 across each row's middle, a via1 on every rail
        buses = {}
        bus_h = tech.VIA1 + 2 * tech.M2_ENC_VIA1_1D
        for net, rails, y_mid in (("G", placed["rails_thin"], thin._w // 2),
                                  ("GC", placed["rails_thick"], placed["dy"] + thick._w // 2)):
            y0 = tech.snap(y_mid - bus_h / 2)
            x0 = min(r[0] for r in rails) - tech.M2_ENC_VIA1_1D
            x1 = max(r[2] for r in rails) + tech.M2_ENC_VIA1_1D
            buses[net] = (x0, y0, x1, y0 + bus_h)
            c.paint(tech.M2, *buses[net])
            via = tech.VIA1 + 2 * tech.M1_ENC_VIA1
            for r in rails:
                c.paint(tech.VIA1_T, r[0], y0 + tech.M2_ENC_VIA1_1D - tech.M1_ENC_VIA1,
                        r[0] + via, y0 + tech.M2_ENC_VIA1_1D - tech.M1_ENC_VIA1 + via)

        # body: a metal1 bar left of the gate rails joins both body strips
        sp = tech.M1_WIDE_SP
        bar_x1 = min(r[0] for r in placed["rails_thin"] + placed["rails_thick"]) - sp
        bar_x1 = min(bar_x1, placed["S"][0] - sp, placed["MID"][0] - sp, placed["D"][0] - sp)
        bar = (bar_x1 - tech.MCON - 2 * tech.M1_ENC_MCON, placed["B_thin"][1], bar_x1, placed["B_thick"][3])
        c.paint(tech.M1, *bar)
        for side in ("B_thin", "B_thick"):
            x0, y0, x1, y1 = placed[side]
            c.paint(tech.M1, bar[0], y0, x0, y1)

        # guard rings: the p-tap ring joins the body bar, the n-well ring is NW
        if self.rings:
            ptap = PtapRing(grown(c.bbox(), tech.DIFF_TAP_RING_SP))
            ring_m1 = ptap.draw(c)
            inner_edge = ring_m1[0] + tech.MCON + 2 * tech.M1_ENC_MCON
            c.paint(tech.M1, ring_m1[0], bar[1], max(bar[0], inner_edge), bar[3])
            ntap_m1 = DnwRing(ptap.outer).draw(c)
            nw_port = (ntap_m1[0], ntap_m1[1], ntap_m1[0] + tech.MCON + 2 * tech.M1_ENC_MCON, ntap_m1[3])

        # ports on the straps' top layer and the buses; MID labelled
        top = self.strap_layers[-1]
        c.port("D", top, *placed["D"])
        c.port("G", tech.M2, *buses["G"])
        c.port("GC", tech.M2, *buses["GC"])
        c.port("S", top, *placed["S"])
        c.port("B", tech.M1, *bar)
        if self.rings:
            c.port("NW", tech.M1, *nw_port)
        c.label("MID", top, *placed["MID"])
        return c

    def counts(self) -> dict[str, int]:
        """Fingers, gate buses' vias, strap layers and cuts of each via level, for a hand check."""
        straps = self.straps()
        out = {"thin_fingers": self._nf[0], "thick_fingers": self._nf[1],
               "gate_vias": 4 * self.subarrays, "strap_layers": 3 * len(self.strap_layers)}
        for layer in self.strap_layers[:-1]:
            out[tech.VIAS[layer]["type"]] = sum(s.cuts(layer) for s in straps.values())
        return out


class _Nowhere:
    """A cell that forgets what is painted: placement without drawing."""

    def paint(self, *args):
        pass
