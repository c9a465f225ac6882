"""SPICE schematics of the primitive cells, written from their parameters alone."""

# This writer shares no code with the layout path, so that LVS compares two independent
# descriptions of each cell.

from pathlib import Path

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5"}
HEADER = "* written by wicpa.schematic from wicpa.cells; do not edit\n"


def switch_array(name: str, device: str, w_um: float, l_um: float, nf: int, **_layout_only) -> str:
    """nf parallel fingers of one nfet: drain D, gate G, source S, body B."""
    if device not in MODELS:
        raise ValueError(f"unknown device '{device}'")
    return (f"* {name}: {nf} fingers of {device}, w = {w_um} um, l = {l_um} um each\n"
            + HEADER +
            f".subckt {name} D G S B\n"
            f"XM1 D G S B {MODELS[device]} w={w_um:g} l={l_um:g} m={nf}\n"
            f".ends {name}\n")


def cascode_pair(name: str, thin_um: float, thick_um: float, finger_um: float = 5.0,
                 thick_finger_um: float | None = None, thin_l_um: float = 0.15, thick_l_um: float = 0.5,
                 **_layout_only) -> str:
    """nfet_01v8 switch from S to MID under an nfet_g5v0d10v5 cascode from MID to D."""
    wk = finger_um if thick_finger_um is None else thick_finger_um
    nt, nk = round(thin_um / finger_um), round(thick_um / wk)
    if abs(nt * finger_um - thin_um) > 1e-6 or abs(nk * wk - thick_um) > 1e-6:
        raise ValueError(f"{name}: widths {thin_um} and {thick_um} um are no whole number of fingers")
    return (f"* {name}: switch {nt} x {finger_um:g} um nfet_01v8, cascode {nk} x {wk:g} um nfet_g5v0d10v5\n"
            + HEADER +
            f".subckt {name} D G GC S B\n"
            f"XM1 MID G S B {MODELS['nfet_01v8']} w={finger_um:g} l={thin_l_um:g} m={nt}\n"
            f"XM2 D GC MID B {MODELS['nfet_g5v0d10v5']} w={wk:g} l={thick_l_um:g} m={nk}\n"
            f".ends {name}\n")


WRITERS = {"SwitchArray": switch_array, "CascodePair": cascode_pair}


def write(name: str, kind: str, params: dict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.spice"
    out.write_text(WRITERS[kind](name, **params))
    return out
