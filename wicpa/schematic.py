"""SPICE schematics of the primitive cells, written from their parameters alone."""

# This writer shares no code with the layout path, so that LVS compares two independent
# descriptions of each cell.

from pathlib import Path

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
          "pfet_01v8": "sky130_fd_pr__pfet_01v8", "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
          "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
RESISTORS = {"res_high_po": "sky130_fd_pr__res_high_po", "res_xhigh_po": "sky130_fd_pr__res_xhigh_po"}
HEADER = "* written by wicpa.schematic from wicpa.cells; do not edit\n"


def switch_array(name: str, device: str, w_um: float, l_um: float, nf: int, **_layout_only) -> str:
    """nf parallel fingers of one transistor: drain D, gate G, source S, body B."""
    if device not in MODELS:
        raise ValueError(f"unknown device '{device}'")
    return (f"* {name}: {nf} fingers of {device}, w = {w_um} um, l = {l_um} um each\n"
            + HEADER +
            f".subckt {name} D G S B\n"
            f"XM1 D G S B {MODELS[device]} w={w_um:g} l={l_um:g} m={nf}\n"
            f".ends {name}\n")


def cascode_pair(name: str, thin_um: float, thick_um: float, finger_um: float = 5.0,
                 thick_finger_um: float | None = None, thin_l_um: float = 0.15, thick_l_um: float = 0.5,
                 rings: bool = False, **_layout_only) -> str:
    """nfet_01v8 switch from S to MID under an nfet_g5v0d10v5 cascode from MID to D."""
    wk = finger_um if thick_finger_um is None else thick_finger_um
    nt, nk = round(thin_um / finger_um), round(thick_um / wk)
    if abs(nt * finger_um - thin_um) > 1e-6 or abs(nk * wk - thick_um) > 1e-6:
        raise ValueError(f"{name}: widths {thin_um} and {thick_um} um are no whole number of fingers")
    return (f"* {name}: switch {nt} x {finger_um:g} um nfet_01v8, cascode {nk} x {wk:g} um nfet_g5v0d10v5\n"
            + HEADER +
            f".subckt {name} D G GC S B{' NW' if rings else ''}\n"
            f"XM1 MID G S B {MODELS['nfet_01v8']} w={finger_um:g} l={thin_l_um:g} m={nt}\n"
            f"XM2 D GC MID B {MODELS['nfet_g5v0d10v5']} w={wk:g} l={thick_l_um:g} m={nk}\n"
            f".ends {name}\n")


def mim_array(name: str, unit_w_um: float, unit_h_um: float, rows: int, cols: int, series: int = 1,
              ladder_l_um: float = 175.0, ladder_w_um: float = 0.35, **_layout_only) -> str:
    """rows x cols cap_mim_m3_1 units a section, SERIES sections from BOT up to TOP.  With more
    than one, middle nodes M1 ... and a res_xhigh_po across each section, bodies on B."""
    nodes = ["BOT"] + [f"M{k}" for k in range(1, series)] + ["TOP"]
    ports = ["TOP", "BOT"] + nodes[1:-1] + (["B"] if series > 1 else [])
    lines = []
    for k in range(series):
        for u in range(rows * cols):
            # top plate first
            lines.append(f"XC{k}_{u} {nodes[k + 1]} {nodes[k]} sky130_fd_pr__cap_mim_m3_1 "
                         f"W={unit_w_um:g} L={unit_h_um:g} MF=1")
    if series > 1:
        for k in range(series):
            lines.append(f"XR{k} {nodes[k + 1]} {nodes[k]} B sky130_fd_pr__res_xhigh_po "
                         f"w={ladder_w_um:g} l={ladder_l_um:g}")
    return (f"* {name}: {series} section(s) of {rows} x {cols} cap_mim_m3_1, {unit_w_um:g} x {unit_h_um:g} um\n"
            + HEADER +
            f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n")


def poly_resistor(name: str, model: str, w_um: float, l_um: float, segments: int = 1) -> str:
    """SEGMENTS equal resistors in series from P to M, bodies on B: each carries its own heads in
    the kit's model, as each drawn segment does."""
    if model not in RESISTORS:
        raise ValueError(f"unknown resistor '{model}'")
    nodes = ["P"] + [f"N{k}" for k in range(1, segments)] + ["M"]
    each = round(l_um / segments, 6)
    lines = [f"XR{k + 1} {nodes[k]} {nodes[k + 1]} B {RESISTORS[model]} w={w_um:g} l={each:g}"
             for k in range(segments)]
    return (f"* {name}: {model}, w = {w_um:g} um, l = {l_um:g} um in {segments} segment(s)\n"
            + HEADER +
            f".subckt {name} P M B\n" + "\n".join(lines) + f"\n.ends {name}\n")


WRITERS = {"SwitchArray": switch_array, "CascodePair": cascode_pair, "MimArray": mim_array,
           "PolyResistor": poly_resistor}


def write(name: str, kind: str, params: dict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.spice"
    out.write_text(WRITERS[kind](name, **params))
    return out
