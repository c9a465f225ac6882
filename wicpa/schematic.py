"""SPICE schematics of the primitive cells, written from their parameters alone.

This writer shares no code with the layout path, so that LVS compares two
independent descriptions of each cell.
"""

from pathlib import Path

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5"}


def switch_array(name: str, device: str, w_um: float, l_um: float, nf: int, **_layout_only) -> str:
    """nf parallel fingers of one nfet: drain D, gate G, source S, body B."""
    if device not in MODELS:
        raise ValueError(f"unknown device '{device}'")
    return (f"* {name}: {nf} fingers of {device}, w = {w_um} um, l = {l_um} um each\n"
            f"* written by wicpa.schematic from wicpa.cells; do not edit\n"
            f".subckt {name} D G S B\n"
            f"XM1 D G S B {MODELS[device]} w={w_um:g} l={l_um:g} m={nf}\n"
            f".ends {name}\n")


WRITERS = {"SwitchArray": switch_array}


def write(name: str, kind: str, params: dict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.spice"
    out.write_text(WRITERS[kind](name, **params))
    return out
