"""MimArray: refused sizes, capacitance against a hand calculation, a hand count of a small stack, its schematic."""

import re
from collections import Counter

import pytest

from wicpa import schematic, tech
from wicpa.primitives import MimArray, SizeError
from wicpa.primitives.mim import unit_capacitance


def _painted(tcl):
    return Counter(re.findall(r"^\s*paint (\S+)$", tcl, re.M))


@pytest.mark.parametrize("kw, says", [
    (dict(unit_w_um=0.995, unit_h_um=7), "unit width = 0.995 um is under capm's minimum 1.0 um \\(capm.1\\)"),
    (dict(unit_w_um=7, unit_h_um=0.995), "unit height = 0.995 um is under capm's minimum 1.0 um \\(capm.1\\)"),
    (dict(unit_w_um=7, unit_h_um=7, rows=0), "rows = 0: at least 1 unit"),
    (dict(unit_w_um=7, unit_h_um=7, cols=0), "cols = 0: at least 1 unit"),
    (dict(unit_w_um=7, unit_h_um=7, series=0), "series = 0: at least 1 section"),
    (dict(unit_w_um=7.002, unit_h_um=7), "off the 5 nm grid \\(x.1b\\)"),
    (dict(unit_w_um=7, unit_h_um=7, series=2, ladder_w_um=0.69), "0p35 size only"),
])
def test_refused(kw, says):
    args = dict(rows=1, cols=1) | kw
    with pytest.raises(SizeError, match=says):
        MimArray(**args)


def test_least_unit_is_taken():
    assert MimArray(1.0, 1.0, 1, 1).array_w == tech.MIM_MIN_NM


def test_capacitance_by_hand():
    # The kit's ngspice model card at tt: sides shrunk by 0.025 um, 7.35 -> 7.325 um.
    # area 2.00 fF/um2 x 7.325 x 7.325 = 107.311 fF
    # sides 0.19 fF/um x 2 x (7.325 + 7.325) = 5.567 fF, so 112.878 fF a unit
    assert unit_capacitance(7.35, 7.35) == pytest.approx(112.878e-15, rel=1e-5)
    # 2 x 2 in parallel: 451.5 fF; two 21.435 um units in series: (2 x 21.41^2 + 0.19 x 4 x
    # 21.41) / 2 = (916.77 + 16.27) / 2 = 466.5 fF
    assert MimArray(7.35, 7.35, 2, 2).capacitance() == pytest.approx(451.51e-15, rel=1e-4)
    assert MimArray(21.435, 21.435, 1, 1, series=2).capacitance() == pytest.approx(466.52e-15, rel=1e-4)
    # the combined card that signoff simulates, 2 fF/um2 x (7.35 + 0.15)^2 = 112.5 fF, is within 0.4 %
    combined = tech.MIM_F_PER_UM2 * (7.35 + tech.MIM_DW_UM) ** 2
    assert combined == pytest.approx(unit_capacitance(7.35, 7.35), rel=0.004)


def test_small_stack_by_hand():
    # 2 sections of 1 x 2 units of 2 x 2 um.
    # array 2 x 2000 + 840 = 4840 nm wide; section pitch 4840 + 140 (capm.3) + 1200 (capm.2b)
    # + 30 + 320 (via3 column) + 355 = 6885 nm, so at most (6885 - 480) // 830 = 7 -> 6 segments.
    # The array is 2 um tall, so no count keeps the ladder under it: 6 segments of
    # 175 / 6 - 0.16 = 29.007 -> 29.005 um.
    stack = MimArray(2, 2, 1, 2, series=2)
    assert stack.section_pitch == 6885
    assert stack.segments() == (6, 29005)
    painted = _painted(stack.draw("s").script())
    assert painted["mimcap"] == painted["mimcc"] == 4
    # 2 ladder resistors of 6 segments, a contact at each end
    assert painted["uhrpoly"] == 12
    assert painted["xpc"] == 24
    # 11 li turns, 3 tap pads (BOT, M1, TOP) and the p-tap's li
    assert painted["li"] == 15
    # one via3 column at the joint, one in TOP's pad
    assert painted["via3"] == 2
    assert painted["via1"] == painted["via2"] == 3
    # p-tap from x = 0 to 11385 nm: contacts from 80 to 11135 nm at 340 nm, 33 of them;
    # mcon from 60 to 11155 nm at 360 nm, 31, and one in each tap pad
    assert painted["psc"] == 33
    assert painted["mcon"] == 34
    # Magic extracts each segment 0.16 um longer than drawn: 12 x 29.165 = 349.98 um in all
    n, body = stack.segments()
    assert 2 * n * (body + 160) == pytest.approx(2 * 175000, rel=0.01)


def test_labels_of_a_stack():
    tcl = MimArray(2, 2, 1, 1, series=3).draw("s").script()
    labels = re.findall(r"label (\S+) c (\S+)\n\s*port make (\d+)", tcl)
    assert labels == [("TOP", "metal4", "1"), ("BOT", "metal3", "2"), ("M1", "metal3", "3"),
                      ("M2", "metal3", "4"), ("B", "metal1", "5")]


def test_single_array_has_no_ladder():
    painted = _painted(MimArray(7.35, 7.35, 2, 2).draw("a").script())
    assert painted["uhrpoly"] == painted["xpc"] == painted["psubdiff"] == 0
    assert painted["metal3"] == painted["metal4"] == 1


def test_schematic_of_a_small_stack():
    text = schematic.mim_array("s", unit_w_um=2, unit_h_um=2, rows=1, cols=2, series=2)
    assert text == (
        "* s: 2 section(s) of 1 x 2 cap_mim_m3_1, 2 x 2 um\n"
        "* written by wicpa.schematic from wicpa.cells; do not edit\n"
        ".subckt s TOP BOT M1 B\n"
        "XC0_0 M1 BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1\n"
        "XC0_1 M1 BOT sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1\n"
        "XC1_0 TOP M1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1\n"
        "XC1_1 TOP M1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1\n"
        "XR0 M1 BOT B sky130_fd_pr__res_xhigh_po w=0.35 l=175\n"
        "XR1 TOP M1 B sky130_fd_pr__res_xhigh_po w=0.35 l=175\n"
        ".ends s\n")
