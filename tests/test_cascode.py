"""CascodePair: limits, a hand count of a small pair, MID and its schematic."""

import re
from pathlib import Path

import pytest

from wicpa import schematic
from wicpa.primitives import CascodePair, SizeError
from wicpa.tcl import Cell

CASES = Path(__file__).parent / "cases"


def _painted(tcl, layer):
    """Boxes painted with LAYER, in nm."""
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint (\S+)\n", tcl)
    return [tuple(round(float(v) * 1000) for v in b[:4]) for b in boxes if b[4] == layer]


def _labels(tcl):
    """(text, layer, box in nm, port number or '') of every label."""
    found = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*label (\S+) c (\S+)\n(?:\s*port make (\d+))?", tcl)
    return [(t, layer, tuple(round(float(v) * 1000) for v in b), n) for *b, t, layer, n in found]


@pytest.mark.parametrize("kw, says", [
    (dict(thin_um=1.66, thick_um=3.32, finger_um=0.415), "nfet_01v8's minimum 0.42 um \\(diff/tap.2"),
    (dict(thin_um=1.68, thick_um=3.32, finger_um=0.42, thick_finger_um=0.415),
     "nfet_g5v0d10v5's minimum 0.42 um \\(diff/tap.2"),
    (dict(thin_um=20, thick_um=40, thin_l_um=0.145), "poly.1a"),
    (dict(thin_um=20, thick_um=40, thick_l_um=0.495), "poly.13"),
    (dict(thin_um=30, thick_um=40, subarrays=2), "3 fingers a sub-array is odd"),
    (dict(thin_um=20, thick_um=40, subarrays=3), "do not divide into 3 sub-arrays"),
    (dict(thin_um=20.005, thick_um=40), "no whole number"),
    (dict(thin_um=20, thick_um=40.005), "no whole number"),
    (dict(thin_um=20, thick_um=40, thin_device="nokit"), "unknown switch device 'nokit'"),
    (dict(thin_um=20, thick_um=40, thick_device="nokit"), "unknown cascode device 'nokit'"),
    (dict(thin_um=20, thick_um=40, strap_layers=("metal2", "metal3")), "the combs are metal1"),
])
def test_refused_just_past_each_limit(kw, says):
    with pytest.raises(SizeError, match=says):
        CascodePair(**kw)


def test_smallest_legal_fingers_build():
    assert CascodePair(1.68, 3.36, finger_um=0.42).fingers == (4, 8)


def test_hand_count_of_a_small_pair():
    # 20 um of switch and 40 um of cascode in 5 um fingers, two sub-arrays:
    # 4 nfet fingers (2 a sub-array) and 8 mvnfet fingers (4 a sub-array)
    pair = CascodePair(20, 40, subarrays=2, gate_lines=False)
    tcl = pair.draw("hand").script()
    assert len(_painted(tcl, "nfet")) == 4
    assert len(_painted(tcl, "mvnfet")) == 8

    # metal2: straps S, MID, D and the G and GC buses
    # via1: one area a strap, one on each gate rail (2 rails x 2 rows x 2 sub-arrays)
    assert len(_painted(tcl, "metal2")) == 3 + 2
    assert len(_painted(tcl, "via1")) == 3 + 8

    # with the cascode's gate lines: a metal2 line over each of its two gate straps in each
    # sub-array (4 more), and on each line a via1 at every gate and on both rails, (4 + 2) x 4
    lined = CascodePair(20, 40, subarrays=2).draw("lined").script()
    assert len(_painted(lined, "metal2")) == 3 + 2 + 4
    assert len(_painted(lined, "via1")) == 3 + 8 + 6 * 4
    # an mcon from the li strap at every cascode gate: 8 gates x 2 straps more
    assert len(_painted(lined, "mcon")) == len(_painted(tcl, "mcon")) + 16

    labels = _labels(tcl)
    assert [(t, n) for t, _, _, n in labels] == [
        ("D", "1"), ("G", "2"), ("GC", "3"), ("S", "4"), ("B", "5"), ("MID", "")]

    # S strap drawn 5380 x 820 nm; its via1 area is 30 nm inside, 5320 x 760 nm.
    # Less the 55 nm border: 5210 x 650 nm of cuts, 150 nm at 170 nm spacing.
    # floor((5210 + 170) / 320) = 16 across, floor((650 + 170) / 320) = 2 up: 32 cuts
    s_box = next(b for t, _, b, _ in labels if t == "S")
    assert (s_box[2] - s_box[0], s_box[3] - s_box[1]) == (5380, 820)
    area = (s_box[0] + 30, s_box[1] + 30, s_box[2] - 30, s_box[3] - 30)
    assert area in _painted(tcl, "via1")
    assert pair.straps()["S"].cuts("metal1") == 32


def test_mid_is_one_metal1_region():
    pair = CascodePair(20, 40, subarrays=2)
    tcl = pair.draw("mid").script()
    mid = next(b for t, _, b, _ in _labels(tcl) if t == "MID")
    band = [b for b in _painted(tcl, "metal1") if (b[1], b[3]) == (mid[1], mid[3])]

    # combs' widths from one array drawn alone
    thin, thick = pair.arrays
    drain = thin.place(Cell("thin"), 0, 0)["drain_comb"]
    source = thick.place(Cell("thick"), 0, 0)["source_comb"]
    drains = [b for b in band if b[2] - b[0] == drain[2] - drain[0]]
    sources = [b for b in band if b[2] - b[0] == source[2] - source[0]]
    assert len(drains) == len(sources) == 2
    for d, s in zip(drains, sources):
        assert s[0] <= d[0] and d[2] <= s[2]
    assert mid in band


def test_schematic_matches_hand_netlist():
    text = schematic.cascode_pair("cas_20_40", thin_um=20, thick_um=40, finger_um=5)
    assert text == (CASES / "cas_20_40.spice").read_text()


def test_schematic_refuses_a_garbled_width():
    with pytest.raises(ValueError, match="no whole number of fingers"):
        schematic.cascode_pair("cas_bad", thin_um=20.005, thick_um=40)


def test_stage_size_pair_takes_the_sizing_record():
    from wicpa.cells import PRIMITIVE_CELLS
    from wicpa.sizing import stage
    devices = stage.size(stage.StageSpec())["devices"]
    p = PRIMITIVE_CELLS["cas_400_760"][1]
    switch, cascode = devices["XM1"], devices["XM2"]
    assert (switch["model"], cascode["model"]) == ("nfet_01v8", "nfet_g5v0d10v5")
    assert p["finger_um"] == switch["W"] == cascode["W"]
    assert p["thin_um"] == switch["W"] * switch["mult"]
    assert p["thick_um"] == cascode["W"] * cascode["mult"]
