"""PtapRing and DnwRing: refused boxes and widths, a hand count of one small ring."""

from collections import Counter

import pytest

from wicpa import tech
from wicpa.primitives import SizeError
from wicpa.primitives.rings import DnwRing, PtapRing
from wicpa.tcl import Cell


@pytest.mark.parametrize("inner, width, says", [
    ((0, 0, 0, 1000), 410, "empty"),
    ((0, 0, 1000, -5), 410, "empty"),
    ((0, 0, 2000, 1000), 405, "under 410 nm"),
    ((0, 0, 2002, 1000), 410, "grid"),
    ((0, 0, 2000, 1000), 412, "grid"),
])
def test_ptap_ring_refused_just_past_each_limit(inner, width, says):
    with pytest.raises(SizeError, match=says):
        PtapRing(inner, width)


def test_ptap_ring_at_its_least_width_builds():
    # licon 170 nm and 120 nm of tap on either side (licon.1, licon.7)
    assert PtapRing((0, 0, 2000, 1000), 410).outer == (-410, -410, 2410, 1410)


def test_deep_nwell_under_its_least_width_is_refused():
    # 3000 nm (dnwell.2): the inner box grows by 130 + 1030 nm each side, so 679 nm is too narrow
    with pytest.raises(SizeError, match="dnwell.2"):
        DnwRing((0, 0, 675, 5000)).dnwell
    assert DnwRing((0, 0, 680, 5000)).dnwell == (-1160, -1160, 1840, 6160)


def test_hand_count_of_a_small_ring():
    # 2000 x 1000 nm inside a 410 nm ring; li frame 170 nm wide, 120 nm in from the tap's edges:
    # outer li box (-290, -290) to (2290, 1290).
    # licons: along the bottom and the top, 2420 nm less 2 x 80 nm holds (2420 + 170) // 340 = 7;
    # up each side, between the corner rows, 950 nm holds (950 + 170) // 340 = 3: 2 x 7 + 2 x 3 = 20.
    # mcons: 2460 nm along holds (2460 + 190) // 360 = 7; 860 nm up holds (860 + 190) // 360 = 2: 18.
    cell = Cell("ring")
    PtapRing((0, 0, 2000, 1000)).draw(cell)
    count = Counter(layer for layer, _ in cell.boxes)
    assert count[tech.PTAPC] == 20
    assert count[tech.MCON_T] == 18
    assert count[tech.PTAP] == count[tech.LI] == count[tech.M1] == 4


def test_deep_nwell_ring_sits_on_the_deep_nwell_edge():
    ring = DnwRing((0, 0, 5000, 5000))
    cell = Cell("dnw")
    ring.draw(cell)
    dnw = ring.dnwell
    outer = ring.outer
    # n-well 400 nm outside the deep n-well's edge and 1030 nm inside (nwell.5a, nwell.7)
    assert outer[0] == dnw[0] - tech.NW_DNW_OUT
    assert ring.nwell_width_nm == tech.NW_DNW_OUT + tech.NW_DNW_IN
    # the p-tap side: n-well's inner edge 130 nm from the inner box (diff/tap.11)
    assert outer[0] + ring.nwell_width_nm == 0 - tech.PTAP_NW_SP
    assert Counter(layer for layer, _ in cell.boxes)[tech.DNWELL] == 1
