"""Builds the primitive cells: Magic Tcl, .mag and GDS from the layout path, SPICE from the schematic writer."""

import shutil
from pathlib import Path

from wicpa import magic, schematic
from wicpa.cells import PRIMITIVE_CELLS
from wicpa.primitives import CascodePair, MimArray, PolyResistor, PowerStrap, SwitchArray

PRIMITIVES = {"SwitchArray": SwitchArray, "PowerStrap": PowerStrap, "CascodePair": CascodePair,
              "MimArray": MimArray, "PolyResistor": PolyResistor}


def layout(name: str, build: Path) -> Path:
    kind, params = PRIMITIVE_CELLS[name]
    return write(PRIMITIVES[kind](**params).draw(name), build)


def write(cell, build: Path) -> Path:
    """Runs a drawn cell's Tcl in Magic; keeps its .mag and GDS under BUILD."""
    name = cell.name
    for sub in ("mag", "gds", "tcl"):
        (build / sub).mkdir(parents=True, exist_ok=True)
    cell.save(gds=f"{name}.gds")
    tcl = cell.script()
    (build / "tcl" / f"{name}.tcl").write_text(tcl)
    run = build / "magic" / name
    magic.run(tcl, run, [f"{name}.mag", f"{name}.gds"], name=name)
    shutil.copy(run / f"{name}.mag", build / "mag" / f"{name}.mag")
    shutil.copy(run / f"{name}.gds", build / "gds" / f"{name}.gds")
    return build / "gds" / f"{name}.gds"


def netlist(name: str, build: Path) -> Path:
    kind, params = PRIMITIVE_CELLS[name]
    return schematic.write(name, kind, params, build / "netlist")
