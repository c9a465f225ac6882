"""The schematic writer: every device size in a written netlist equals the cell's parameters."""

import re

import pytest

from wicpa import schematic
from wicpa.cells import PRIMITIVE_CELLS


@pytest.mark.parametrize("name", sorted(n for n, (kind, _) in PRIMITIVE_CELLS.items() if kind == "SwitchArray"))
def test_netlist_sizes_equal_parameters(name, tmp_path):
    kind, p = PRIMITIVE_CELLS[name]
    text = schematic.write(name, kind, p, tmp_path).read_text()
    assert re.search(rf"^\.subckt {name} D G S B$", text, re.M)
    devices = re.findall(r"^X\S+ D G S B (\S+) w=(\S+) l=(\S+) m=(\d+)$", text, re.M)
    assert devices == [(f"sky130_fd_pr__{p['device']}", f"{p['w_um']:g}", f"{p['l_um']:g}", str(p["nf"]))]


def test_unknown_device_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        schematic.write("x", "SwitchArray", {"device": "nokit", "w_um": 5, "l_um": 0.15, "nf": 2}, tmp_path)


@pytest.mark.parametrize("name", sorted(n for n, (kind, _) in PRIMITIVE_CELLS.items() if kind == "CascodePair"))
def test_pair_netlist_sizes_equal_parameters(name, tmp_path):
    kind, p = PRIMITIVE_CELLS[name]
    text = schematic.write(name, kind, p, tmp_path).read_text()
    ports = "D G GC S B NW" if p.get("rings") else "D G GC S B"
    assert re.search(rf"^\.subckt {name} {ports}$", text, re.M)
    devices = re.findall(r"^X\S+ (\S+ \S+ \S+) B (\S+) w=(\S+) l=(\S+) m=(\d+)$", text, re.M)
    finger = f"{p['finger_um']:g}"
    assert devices == [("MID G S", "sky130_fd_pr__nfet_01v8", finger, "0.15", str(round(p["thin_um"] / p["finger_um"]))),
                       ("D GC MID", "sky130_fd_pr__nfet_g5v0d10v5", finger, "0.5", str(round(p["thick_um"] / p["finger_um"])))]
