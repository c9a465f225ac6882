"""SwitchArray with pfet_01v8: limits, a hand count of its n-well, and the nfet cells left as they were."""

import re

import pytest

from wicpa import schematic, tech
from wicpa.cells import PRIMITIVE_CELLS
from wicpa.primitives import SizeError, SwitchArray
from wicpa.tcl import Cell


@pytest.mark.parametrize("kw, says", [
    (dict(w_um=0.415, l_um=0.15, nf=2), "diff/tap.2"),
    (dict(w_um=1, l_um=0.145, nf=2), "poly.1a"),
    (dict(w_um=1, l_um=0.15, nf=3), "even nf"),
])
def test_refused_just_past_each_limit(kw, says):
    with pytest.raises(SizeError, match=says):
        SwitchArray("pfet_01v8", **kw)


@pytest.mark.parametrize("kw", [dict(w_um=0.42, l_um=0.15, nf=2), dict(w_um=1, l_um=0.15, nf=4)])
def test_at_each_limit_builds(kw):
    tcl = SwitchArray("pfet_01v8", **kw).draw("edge").script()
    assert tcl.count("paint pfet\n") == kw["nf"]
    assert tcl.count("paint nwell\n") == 1


def test_well_of_an_untapped_narrow_pfet_is_widened():
    # 420 nm of diffusion and diff/tap.8 on both sides make 780 nm, under nwell.1
    well = SwitchArray("pfet_01v8", 0.42, 0.15, 2, tap="none").place(Cell("narrow"), 0, 0)["well"]
    assert 420 + 2 * tech.NW_ENC_PDIFF < tech.NW_W
    assert (well[1], well[3]) == (-210, 630)


def test_unknown_device_refused():
    with pytest.raises(SizeError, match="unknown device 'nokit'"):
        SwitchArray("nokit", 1, 0.15, 2)
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        schematic.switch_array("bad", "nokit", 1, 0.15, 2)


def _painted(tcl, layer):
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint (\S+)\n", tcl)
    return [tuple(round(float(v) * 1000) for v in b[:4]) for b in boxes if b[4] == layer]


def _boxes(cell, layers):
    return [r for layer, r in cell.boxes if layer in layers]


def _gap(a, b):
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3], 0)


def test_hand_count_of_a_small_pfet():
    # 4 fingers of 1 um: 5 strips of 3 pdc each, as for the nfet (880 nm between the licon.5c
    # enclosures holds 3 contacts of 170 nm at 170 nm)
    array = SwitchArray("pfet_01v8", 1.0, 0.15, 4)
    cell = array.draw("hand")
    tcl = cell.script()
    assert len(_painted(tcl, "pdc")) == 5 * 3
    assert _painted(tcl, "ndc") == [] and _painted(tcl, "psubdiff") == []
    assert len(_painted(tcl, "pc")) == 2 * 4
    assert min(_gap(pc, (0, 0, 2010, 1000)) for pc in _painted(tcl, "pc")) == tech.PCON_PDIFF_SP

    # diffusion: end strips of 285 nm (licon.11 + licon.1 + licon.5c), 4 gates, 3 inner strips
    end = tech.LICON_GATE_SP + tech.LICON + tech.DIFF_ENC_LICON_1D
    inner = 2 * tech.LICON_GATE_SP + tech.LICON
    diff_len = 2 * end + 4 * 150 + 3 * inner
    assert diff_len == 2010
    assert _painted(tcl, "pdiff") == [(0, 0, diff_len, 1000)]

    # n-tap strip: from the outer edge of one gate rail to the other's; each rail sits past the
    # end contact column by the metal1 enclosure, spacing and rail width (30 + 140 + 260 nm)
    rail_w = tech.VIA1 + 2 * tech.M1_ENC_VIA1
    rail_out = tech.M1_ENC_MCON + tech.M1_SP + rail_w - (end - tech.LICON_GATE_SP - tech.LICON)
    assert rail_out == 370
    pieces = array.place(Cell("scratch"), 0, 0)
    tap_row = pieces["source_comb"][1] - tech.M1_SP - tech.M1_ENC_MCON - tech.MCON
    tap = (-rail_out, tap_row - tech.TAP_ENC_LICON_1D, diff_len + rail_out, tap_row + tech.LICON + tech.TAP_ENC_LICON_1D)
    assert _painted(tcl, "nsubdiff") == [tap]
    assert len(_painted(tcl, "nsc")) == (tap[2] - tap[0] - 2 * 120 - 2 * 80 + 170) // 340

    # n-well: the tap grown by diff/tap.10 at the sides and bottom, the diffusion by diff/tap.8 on top
    well = (tap[0] - tech.NW_ENC_NTAP, tap[1] - tech.NW_ENC_NTAP, tap[2] + tech.NW_ENC_NTAP, 1000 + tech.NW_ENC_PDIFF)
    assert well[2] - well[0] == 2010 + 2 * 370 + 2 * 180 == 3110
    assert _painted(tcl, "nwell") == [well] == [pieces["well"]]
    assert min(well[2] - well[0], well[3] - well[1]) >= tech.NW_W

    # outline: the well and 635 nm (half of nwell.2a, more than diff/tap.9) on three sides, the
    # drain comb on top
    clear = tech.NW_SP // 2
    assert clear >= tech.NDIFF_NW_SP
    assert pieces["outline"] == (well[0] - clear, well[1] - clear, well[2] + clear, pieces["drain_comb"][3])
    assert cell.bbox()[3] == pieces["outline"][3]


@pytest.mark.parametrize("neighbour", ["nfet_01v8", "pfet_01v8"])
def test_neighbour_at_the_outline_keeps_the_well_rules(neighbour):
    pfet = SwitchArray("pfet_01v8", 1.0, 0.15, 4)
    other = SwitchArray(neighbour, 1.0, 0.15, 4, tap="above")
    for side in ("right", "above"):
        own = pfet.place(Cell("own"), 0, 0)
        alone = other.place(Cell("alone"), 0, 0)
        if side == "right":
            at = (own["outline"][2] + tech.M1_SP - alone["outline"][0], 0)
        else:
            at = (0, own["outline"][3] + tech.M1_SP - alone["outline"][1])
        painted = Cell("other")
        placed = other.place(painted, *at)
        if neighbour == "nfet_01v8":
            assert min(_gap(own["well"], b) for b in _boxes(painted, {"ndiff", "nfet"})) >= tech.NDIFF_NW_SP
            assert min(_gap(own["well"], b) for b in _boxes(painted, {"psubdiff"})) >= tech.PTAP_NW_SP
        else:
            assert _gap(own["well"], placed["well"]) >= tech.NW_SP


def test_pfet_spice():
    _, params = PRIMITIVE_CELLS["sw_pfet_nf4"]
    assert "XM1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4\n" in schematic.switch_array("sw_pfet_nf4", **params)


# Pieces of the nfet cells as drawn before pfets were added, nm
NFET_PIECES = {
    "sw_thin_nf4": {"drain_comb": (460, 5560, 1550, 6560), "source_comb": (30, -1560, 1980, -560),
                    "rail_l": (-370, -420, -110, 5420), "rail_r": (2120, -420, 2380, 5420),
                    "tap_m1": (-250, -1930, 2260, -1700), "well": None, "outline": (-370, -1930, 2380, 6560)},
    "sw_thick_nf4": {"drain_comb": (810, 5560, 2600, 6560), "source_comb": (30, -1560, 3380, -560),
                     "rail_l": (-370, -420, -110, 5420), "rail_r": (3520, -420, 3780, 5420),
                     "tap_m1": (-250, -1930, 3660, -1700), "well": None, "outline": (-370, -1930, 3780, 6560)},
    "sw_thin_nf40_m3": {"drain_comb": (460, 5560, 17030, 7095), "source_comb": (30, -2095, 17460, -560),
                        "rail_l": (-370, -420, -110, 5420), "rail_r": (17600, -420, 17860, 5420),
                        "tap_m1": (-250, -2465, 17740, -2235), "well": None,
                        "outline": (-370, -2465, 17860, 7095)},
}


@pytest.mark.parametrize("name", sorted(NFET_PIECES))
def test_nfet_cells_unchanged(name):
    _, params = PRIMITIVE_CELLS[name]
    cell = Cell(name)
    assert SwitchArray(**params).place(cell, 0, 0) == NFET_PIECES[name]
    assert _boxes(cell, {"nwell"}) == []
