"""The driver's sizing record and its layout."""

import re

import pytest

from wicpa.blocks import classe_driver
from wicpa.sizing import driver
from wicpa.sizing.errors import SizingError
from wicpa.tcl import Cell


def test_taper_scales_with_the_switch_in_even_fingers():
    half = driver.arrays(200.0)
    full = driver.arrays(400.0)
    for name in driver.TAPERED:
        assert full[name][2] == driver.ARRAYS[name][2]
        assert half[name][2] % 2 == 0
        assert half[name][2] == pytest.approx(full[name][2] / 2, abs=1)
    # the front end does not scale
    assert half["XP1"] == full["XP1"]


def test_switch_width_must_be_positive():
    with pytest.raises(SizingError, match="must be positive"):
        driver.arrays(0.0)


def test_devices_share_their_strips():
    # a 5 um finger with half of two 0.29 um strips: ad = 5 x 0.145 = 0.725 um2, pd = 5.29 um
    dev = driver.devices()["XP4"]
    assert (dev["W"], dev["nf"], dev["mult"]) == (5.0, 1, driver.ARRAYS["XP4"][2])
    assert dev["ad"] == pytest.approx(0.725)
    assert dev["pd"] == pytest.approx(5.29)


def _count(tcl: str, layer: str) -> int:
    # gates are painted one box a finger
    return len(re.findall(rf"\n\s*paint {layer}\n", tcl))


def test_hand_count_of_the_gates():
    tcl = classe_driver.DriverLayout().draw("count").script()
    arrays = driver.arrays()
    types = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfetlvt", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfetlvt"}
    expected = {}
    for model, _, nf, _ in arrays.values():
        expected[types[model]] = expected.get(types[model], 0) + nf
    # worked out from the record: nfet 2 + 16 + 2 + 2 + 80 + 4 + 2 + 2 = 110 (XE2, XCF, XA3, XA4,
    # XCV, XVD, XN1H, XGD), nfetlvt 2 + 2 + 6 + 6 + 12 = 28 (XNB, XN1 to XN4), pfet 2 + 80 + 2 + 2
    # + 160 + 8 + 22 + 50 = 326 (XE1, XHF, XA1, XA2, XH, XP2 to XP4), pfetlvt 2 + 6 = 8 (XPB, XP1)
    assert expected == {"nfet": 110, "nfetlvt": 28, "pfet": 326, "pfetlvt": 8}
    for gate, count in expected.items():
        assert _count(tcl, gate) == count, gate


def test_ports_in_the_schematic_order():
    cell = classe_driver.DriverLayout().draw("ports")
    assert cell.ports == ["RFIN", "EN", "READY", "VDD", "G", "VSS"]
    for net in ("N1", "NB", "N2", "N3", "N4", "ENB", "VFRONT", "VDRV", "OFF", "NS", "HG"):
        assert f"label {net} c" in cell.script()


def test_a_long_decoupling_array_folds_into_the_fewest_even_rows():
    # 80 fingers of 5 um by 4 um: 2 x 0.285 + 80 x 4 + 79 x 0.28 = 342.69 um in one row; three
    # rows of 28, 26, 26 start at 0.57 + 112 + 27 x 0.28 = 120.13 um, over the 90 um limit; four
    # rows of 20 are 0.57 + 80 + 19 x 0.28 = 85.89 um
    assert classe_driver.DECAP_ROW == 90000
    assert classe_driver._rows("nfet_01v8", 5.0, 80, 4.0) == [20, 20, 20, 20]
    assert classe_driver._rows("nfet_01v8", 5.0, 16, 4.0) == [16]


def test_the_layout_keeps_every_decoupling_finger():
    layout = classe_driver.DriverLayout()
    for name in classe_driver.DECAPS:
        rows = layout.rows(name)
        assert sum(layout.arrays[n].nf for n in rows) == driver.arrays()[name][2]
        assert all(layout.arrays[n].gate_lines for n in rows)


def test_gate_lines_only_on_the_last_inverter_of_the_chain():
    layout = classe_driver.DriverLayout()
    assert layout.arrays["XP4"].gate_lines and layout.arrays["XN4"].gate_lines
    assert not any(layout.arrays[n].gate_lines for n in ("XP1", "XN1", "XP2", "XN2", "XP3", "XN3"))


def test_free_spans_keep_the_metal2_spacing():
    side = (0, 0, 10000, 1000)
    # a narrow crossing takes 140 nm and a grid step either side; a box inside the side is its own
    # metal; a gate line 140 nm below the side is already spaced
    keep = [(4000, -2000, 4600, 3000), (8000, 200, 8500, 800), (0, -460, 10000, -140)]
    assert classe_driver._free(side, keep) == [(0, 3855), (4745, 10000)]
    # a 4 um wide plate keeps the wide spacing, 280 nm
    assert classe_driver._free(side, [(4000, -5000, 8000, 500)]) == [(0, 3715), (8285, 10000)]


def test_necks_stay_under_the_wide_width():
    # 7.72 um in (7720 + 300) / (2900 + 300) -> 3 necks of (7720 - 2 x 300) / 3 = 2.37 um
    necks = classe_driver._necks(123800, 131520)
    assert necks == [(123800, 126170), (126470, 128840), (129140, 131510)]
    assert all(x1 - x0 < classe_driver.WIDE for x0, x1 in necks)


def test_stamp_refuses_a_line_it_cannot_place():
    source = Cell("src")
    source.paint("metal1", 0, 0, 1000, 1000)
    source.lines.append("erase metal1")
    with pytest.raises(ValueError, match="no rule for the line 'erase metal1'"):
        classe_driver.stamp(source, Cell("dst"), 0, 0)


def test_stamp_moves_shapes_and_labels():
    source = Cell("src")
    source.paint("metal2", 0, 0, 500, 400)
    source.port("P", "metal2", 0, 0, 500, 400)
    target = Cell("dst")
    labels = classe_driver.stamp(source, target, 1000, -2000)
    assert labels == {"P": ("metal2", (1000, -2000, 1500, -1600))}
    assert target.boxes == [("metal2", (1000, -2000, 1500, -1600))]
