import re
from pathlib import Path

import pytest

from wicpa import xschem
from wicpa.xschem import Instance, Schematic, Symbol, XschemError

CASES = Path(__file__).parent / "cases"
PORTS = [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")]


def write_example(root: Path) -> Path:
    folder = root / "xschem"
    folder.mkdir(parents=True, exist_ok=True)
    inverter = Schematic("inv", PORTS, [
        Instance("M1", "sky130_fd_pr/pfet_01v8.sym", {"D": "Y", "G": "A", "S": "VDD", "B": "VDD"}, {"W": 4, "L": 0.15}),
        Instance("M2", "sky130_fd_pr/nfet_01v8.sym", {"D": "Y", "G": "A", "S": "VSS", "B": "VSS"}, {"W": 2, "L": 0.15}),
    ], root=root)
    (folder / "inv.sch").write_text(inverter.text())
    (folder / "inv.sym").write_text(Symbol("inv", PORTS).text())
    top = Schematic("top", PORTS, [
        Instance("x1", "xschem/inv.sym", {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}),
        Instance("C1", "sky130_fd_pr/cap_mim_m3_1.sym", {"c0": "Y", "c1": "VSS"}, {"W": 10, "L": 12.5}),
    ], root=root)
    (folder / "top.sch").write_text(top.text())
    return folder / "top.sch"


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    root = tmp_path_factory.mktemp("example")
    sch = write_example(root)
    return xschem.netlist(sch, root / "build/top.spice", root / "run").read_text()


def test_top_is_a_subckt_with_ports_in_order(example):
    assert re.search(r"^\.subckt top A Y VDD VSS$", example, re.M)
    assert re.search(r"^x1 A Y VDD VSS inv$", example, re.M)
    assert re.search(r"^\.subckt inv A Y VDD VSS$", example, re.M)
    assert not re.search(r"^\.(include|lib|end)\b", example, re.M | re.I)


def test_sizes_reach_the_netlist(example):
    nfet = xschem.netlist_devices(example, "inv")["XM2"]
    assert (nfet["W"], nfet["L"], nfet["model"]) == ("2", "0.15", "sky130_fd_pr__nfet_01v8")
    assert (nfet["nodes"], nfet["ad"], nfet["ps"], nfet["nrd"]) == ("Y A VSS VSS", "0.58", "4.58", "0.145")
    mim = xschem.netlist_devices(example, "top")["XC1"]
    assert (mim["W"], mim["L"], mim["nodes"]) == ("10", "12.5", "Y VSS")


def test_missing_symbol_fails(tmp_path):
    sch = write_example(tmp_path)
    (tmp_path / "xschem/inv.sym").unlink()
    with pytest.raises(XschemError, match="Symbol not found: xschem/inv.sym"):
        xschem.netlist(sch, tmp_path / "top.spice", tmp_path / "run")
    with pytest.raises(XschemError, match="symbol not found: xschem/inv.sym"):
        Schematic("top", PORTS, [Instance("x1", "xschem/inv.sym", {})], root=tmp_path).text()


def test_garbled_schematic_fails(tmp_path):
    sch = tmp_path / "xschem/top.sch"
    sch.parent.mkdir()
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nnot a schematic\nC {devices/ipin.sym 0 0\n")
    with pytest.raises(XschemError, match="xschem failed"):
        xschem.netlist(sch, tmp_path / "top.spice", tmp_path / "run")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(XschemError, match="xschem is not on PATH"):
        xschem.netlist(tmp_path / "top.sch", tmp_path / "top.spice", tmp_path)


def test_unknown_parameter_is_refused(tmp_path):
    fet = Instance("M1", "sky130_fd_pr/nfet_01v8.sym", {"D": "D", "G": "G", "S": "S", "B": "S"}, {"w": 2})
    with pytest.raises(ValueError, match="takes no w"):
        Schematic("one", [], [fet], root=tmp_path).text()


def test_netlist_devices_reads_a_netlist():
    text = (CASES / "xschem_devices.spice").read_text()
    assert xschem.netlist_devices(text, "stage") == {
        "x1": {"nodes": "IN G VDD VSS", "model": "buffer"},
        "XM1": {"nodes": "OUT G VSS VSS", "model": "sky130_fd_pr__nfet_01v8", "L": "0.15", "W": "5", "nf": "4",
                "ad": "0.725", "as": "0.87", "mult": "1", "m": "1"},
        "XC1": {"nodes": "OUT VSS", "model": "sky130_fd_pr__cap_mim_m3_1", "W": "10", "L": "12.5", "MF": "2",
                "m": "2"},
    }
    assert xschem.netlist_devices(text)["XR1"] == {"nodes": "A Y VSS", "model": "sky130_fd_pr__res_high_po",
                                                   "W": "0.35", "L": "2", "mult": "1", "m": "1"}
