"""The switch's redraw: gate pads over the strips no finger crosses, and two-column source strips."""

import re

import pytest

from wicpa import tech
from wicpa.primitives import CascodePair, SizeError, SwitchArray

THIN = dict(device="nfet_01v8", w_um=5, l_um=0.15)


def boxes(tcl: str, layer: str) -> list[tuple[float, ...]]:
    found = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint " + layer + r"\n", tcl)
    return [tuple(float(v) for v in box) for box in found]


@pytest.mark.parametrize("kw, says", [
    (dict(nf=2, gate_lines=True, gate_pads="strip"), "at least 4 fingers"),
    (dict(nf=4, gate_lines=True, gate_pads="every"), "gate or strip"),
    (dict(nf=4, gate_lines=True, gate_pads="gate"), "between metal1 fingers"),
])
def test_refused_just_past_each_limit(kw, says):
    with pytest.raises(SizeError, match=says):
        SwitchArray(**THIN, **kw)


def test_four_fingers_take_strip_pads():
    SwitchArray(**THIN, nf=4, gate_lines=True, gate_pads="strip")


def test_the_pair_refuses_a_made_up_switch():
    with pytest.raises(SizeError, match="unknown switch device 'nokit'"):
        CascodePair(400.0, 760.0, subarrays=4, thin_device="nokit", switch_gate_lines=True, wide_source=True)


def test_hand_count_of_pads_and_contact_columns():
    array = SwitchArray(**THIN, nf=8, gate_lines=True, gate_pads="strip", wide_source=True)
    tcl = array.draw("count").script()
    pad = (tech.VIA1 + 2 * tech.M1_ENC_VIA1) / 1000
    vias = [b for b in boxes(tcl, "via1") if abs(b[2] - b[0] - pad) < 1e-6]
    # expected: the top row has pads over sources 2, 4 and 6, the bottom row over
    # drains 1, 3, 5 and 7, so 7; each rail carries one via1 a row, 4 more of the rail's width
    assert len(vias) == 7 + 4
    # contact columns: five sources of two (strips 0, 2, 4, 6, 8) and four drains of one: 14,
    # each with the same rows of contacts
    rows = len(array.contact_rows())
    assert len(boxes(tcl, "ndc")) == 14 * rows


def test_pads_keep_clear_of_the_crossing_fingers():
    array = SwitchArray(**THIN, nf=8, gate_lines=True, gate_pads="strip")
    half = array.pad_w_nm // 2
    for row, crossing in (("top", range(1, 8, 2)), ("bottom", range(0, 9, 2))):
        for centre in array.strip_pads(row):
            for j in crossing:
                x0, x1 = array.finger_x(j)
                assert centre + half + tech.M1_SP <= x0 or x1 + tech.M1_SP <= centre - half, (row, j)


def test_wide_sources_leave_the_drains_as_they_were():
    narrow = SwitchArray(**THIN, nf=4)
    wide = SwitchArray(**THIN, nf=4, wide_source=True)
    assert wide.strip_nm(1) == narrow.strip_nm(1) == narrow.sd_nm
    # a second column 0.36 um on: 0.17 um contact and 0.19 um between mcons (ct.2)
    assert wide.strip_nm(2) == narrow.sd_nm + 360
    assert wide.end_nm == narrow.end_nm + 360
