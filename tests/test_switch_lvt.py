"""Low-Vt arrays: the kit's low-Vt gate types, and the lvt pfet's longer least length."""

import pytest

from wicpa import schematic
from wicpa.primitives import SizeError, SwitchArray


@pytest.mark.parametrize("device, l_um, says", [
    ("pfet_01v8_lvt", 0.345, "model bins"),
    ("nfet_01v8_lvt", 0.145, "poly.1a"),
])
def test_refused_just_under_the_least_length(device, l_um, says):
    with pytest.raises(SizeError, match=says):
        SwitchArray(device, 1.0, l_um, 2)


@pytest.mark.parametrize("device, l_um, gate, well", [
    ("pfet_01v8_lvt", 0.35, "pfetlvt", 1),
    ("nfet_01v8_lvt", 0.15, "nfetlvt", 0),
])
def test_gates_are_the_low_vt_type(device, l_um, gate, well):
    tcl = SwitchArray(device, 1.0, l_um, 4).draw("lvt").script()
    assert tcl.count(f"paint {gate}\n") == 4
    assert tcl.count("paint pfet\n") == tcl.count("paint nfet\n") == 0
    assert tcl.count("paint nwell\n") == well


def test_same_geometry_as_the_standard_device_but_the_gate():
    lvt = SwitchArray("pfet_01v8_lvt", 2.0, 0.35, 4).draw("a").script()
    std = SwitchArray("pfet_01v8", 2.0, 0.35, 4).draw("a").script()
    assert lvt.replace("pfetlvt", "pfet") == std


def test_schematic_names_the_lvt_models():
    text = schematic.switch_array("x", "nfet_01v8_lvt", 1.0, 0.15, 2)
    assert "sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2" in text
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        schematic.switch_array("x", "nokit", 1.0, 0.15, 2)
