"""The driver's sizing record and layout: scaling with the switch, a hand count, and the stamp's refusals."""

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
    # worked out from the record: nfet 2 + 40 + 2 = 44, nfetlvt 2 + 2 + 4 + 4 + 12 = 24,
    # pfet 2 + 120 + 6 + 16 + 40 = 184, pfetlvt 2 + 6 = 8
    assert expected == {"nfet": 44, "nfetlvt": 24, "pfet": 184, "pfetlvt": 8}
    for gate, count in expected.items():
        assert _count(tcl, gate) == count, gate


def test_ports_in_the_schematic_order():
    cell = classe_driver.DriverLayout().draw("ports")
    assert cell.ports == ["RFIN", "EN", "VDD", "G", "VSS"]
    for net in ("N1", "NB", "N2", "N3", "N4", "ENB", "VDRV"):
        assert f"label {net} c" in cell.script()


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
