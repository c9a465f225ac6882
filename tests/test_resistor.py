"""PolyResistor: refused sizes, a hand count of the drawn cells, the model card value, the schematic."""

import re
from collections import Counter

import pytest

from wicpa import magic, schematic
from wicpa.primitives import PolyResistor, SizeError
from wicpa.primitives.resistor import device_resistance


def _painted(tcl):
    return Counter(re.findall(r"^\s*paint (\S+)$", tcl, re.M))


@pytest.mark.parametrize("kw, says", [
    (dict(w_um=0.34), "w = 0.34 um is none of the kit's sizes 0.35, 0.69, 1.41, 2.85, 5.73 um \\(p\\+ poly.1a\\)"),
    (dict(w_um=0.7), "w = 0.7 um is none of the kit's sizes"),
    (dict(l_um=0.505), "draws bodies of 0.345 um, under the least 0.35 um \\(p\\+ poly.1a\\)"),
    (dict(l_um=4.04, segments=8), "in 8 segment\\(s\\) draws bodies of 0.345 um"),
    (dict(segments=0), "segments = 0: at least 1"),
    (dict(l_um=200.005, segments=8), "l = 200.005 um does not split into 8 segments on the 5 nm grid"),
    (dict(l_um=3.002), "l = 3.002 um is off the 5 nm grid"),
    (dict(model="nokit"), "unknown resistor 'nokit'"),
])
def test_refused(kw, says):
    args = dict(model="res_high_po", w_um=0.35, l_um=3.0) | kw
    with pytest.raises(SizeError, match=says):
        PolyResistor(**args)


@pytest.mark.parametrize("kw", [dict(l_um=0.51), dict(l_um=4.08, segments=8), dict(w_um=5.73),
                                dict(model="res_xhigh_po", w_um=0.69)])
def test_taken_just_inside(kw):
    PolyResistor(**(dict(model="res_high_po", w_um=0.35, l_um=3.0) | kw))


def test_straight_cell_counted(tmp_path):
    # 0.35 x 3 um: body 3.0 - 0.16 = 2.84 um between two xpc heads of 2.16 um, so 7.16 um tall.
    # The p-tap column's li runs from 0.12 to 7.04 um: licons from 0.2 to 6.96 um at 0.34 um,
    # 20 of them; mcons from 0.18 to 6.98 um at 0.36 um, 19, and one in each port pad.
    r = PolyResistor("res_high_po", 0.35, 3.0)
    assert (r.body, r.height) == (2840, 7160)
    cell = r.draw("r")
    assert ("xhrpoly", (0, 2160, 350, 5000)) in cell.boxes
    painted = _painted(cell.script())
    assert painted["xhrpoly"] == 1 and painted["xpc"] == 2
    assert painted["psc"] == 20
    assert painted["mcon"] == 21

    # Magic's GDS: one 0.19 x 2.0 um licon slot in each head besides the 20 tap licons, and the
    # POLYRES marker (66/13) 0.08 um into each head, so 3.0 um long, the l that LVS sees
    klayout = pytest.importorskip("klayout.db")
    cell.save(gds="r.gds")
    magic.run(cell.script(), tmp_path, ["r.gds"], name="r")
    layout = klayout.Layout()
    layout.read(str(tmp_path / "r.gds"))
    top = layout.top_cell()
    cuts = [s.bbox() for s in top.shapes(layout.layer(66, 44)).each()]
    slots = sorted((b.width(), b.height()) for b in cuts if b.width() != b.height())
    assert len(cuts) == 22
    assert slots == [(190, 2000), (190, 2000)]
    marker = [s.bbox() for s in top.shapes(layout.layer(66, 13)).each()]
    assert [(b.left, b.bottom, b.right, b.top) for b in marker] == [(0, 2080, 350, 5080)]


def test_folded_cell_counted():
    # 200 um in 8: 25 um a segment, bodies of 24.84 um, segments 0.83 um apart (0.35 + poly.9)
    r = PolyResistor("res_high_po", 0.35, 200.0, segments=8)
    assert (r.body, r.pitch, r.height) == (24840, 830, 29160)
    painted = _painted(r.draw("r").script())
    assert painted["xhrpoly"] == 8 and painted["xpc"] == 16
    # 7 turns, 2 port pads and the tap column
    assert painted["li"] == 10
    # an even count: both ports above the heads
    labels = re.findall(r"box (\S+) (\S+) \S+ \S+\n\s*label (\w) c metal1", r.draw("r").script())
    assert [(name, y) for _, y, name in labels][:2] == [("P", "29.160um"), ("M", "29.160um")]


def test_model_card_worked_out():
    # sky130_fd_pr__res_high_po at tt, 27 C: weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615 um;
    # head 345.8312 / (0.32615 + 0.1558) = 717.56 ohm; body 325 x (3 + 0.247) / 0.32615
    # = 3235.5 ohm, times 1 - 3 x 0.514e-3 for the tc (tnom 30 C) = 3230.6 ohm
    assert device_resistance("res_high_po", 0.35, 3.0) == pytest.approx(717.56 + 3230.58, rel=1e-4)
    # folded: every segment has its heads, 8 x (717.56 + 325 x 25.247 / 0.32615 x 0.99847)
    assert PolyResistor("res_high_po", 0.35, 200.0, segments=8).resistance() == pytest.approx(206695, rel=1e-4)
    # sky130_fd_pr__res_xhigh_po, 0.35 x 175 um: 2000 x 174.94 / 0.27115 = 1.2904 Mohm, and two
    # heads of 188.2 / (0.27115 + 1.41) = 111.9 ohm, as the MIM ladder's 1.29 Mohm
    assert device_resistance("res_xhigh_po", 0.35, 175.0) == pytest.approx(1.29058e6, rel=1e-4)


def test_schematic_of_a_folded_resistor():
    text = schematic.poly_resistor("r", model="res_high_po", w_um=0.35, l_um=3.0, segments=3)
    assert text == (
        "* r: res_high_po, w = 0.35 um, l = 3 um in 3 segment(s)\n"
        "* written by wicpa.schematic from wicpa.cells; do not edit\n"
        ".subckt r P M B\n"
        "XR1 P N1 B sky130_fd_pr__res_high_po w=0.35 l=1\n"
        "XR2 N1 N2 B sky130_fd_pr__res_high_po w=0.35 l=1\n"
        "XR3 N2 M B sky130_fd_pr__res_high_po w=0.35 l=1\n"
        ".ends r\n")


def test_schematic_refuses_nokit():
    with pytest.raises(ValueError, match="unknown resistor 'nokit'"):
        schematic.poly_resistor("r", model="nokit", w_um=0.35, l_um=3.0)
