"""Extracted tt values of the resistor cells against the kit's model card, within 10 %."""

import os
import re
import sys
from pathlib import Path

from wicpa.cells import PRIMITIVE_CELLS
from wicpa.primitives import PolyResistor
from wicpa.primitives.resistor import HIGH_PO

CARDS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
TOLERANCE = 0.10


def read_card() -> dict:
    """The res_high_po figures that wicpa's hand calculation takes, as the kit's files give them."""
    models = (CARDS / "models_resistors.spice").read_text()
    card = models[models.index(".subckt  sky130_fd_pr__res_high_po "):]
    card = card[:card.index(".ends")]
    nominal = (CARDS / "parameters_res_nom.spice").read_text()
    number = r"([-+0-9.e]+)"
    return {
        "rs": float(re.search(rf"sw_sky130_fd_pr__res_high_po_rs = \{{{number}\+", nominal)[1]),
        "head": float(re.search(rf"rhead_ps = {number}", card)[1]),
        "head_dw": float(re.search(rf"w = \{{weff\+{number}\}}", card)[1]),
        "dl": float(re.search(rf"leff = \{{l\+{number}\}}", card)[1]),
        "dw": float(re.search(rf"rbody_dw = \{{{number}\+", card)[1]),
        "tc1": float(re.search(rf"tc1sky130_fd_pr__res_generic_pobody= *{number}", models)[1]),
        "tc2": float(re.search(rf"tc2sky130_fd_pr__res_generic_pobody= *{number}", models)[1]),
        "tnom": float(re.search(rf"tnom = {number}", card)[1]),
    }


def main(log: str) -> int:
    card = read_card()
    for key, value in card.items():
        print(f"card {key} = {value:g}")
    if card != HIGH_PO:
        print(f"wicpa's card differs from the kit's: {HIGH_PO}")
        return 1
    figures = dict(re.findall(r"^(\w+) = (\S+)$", Path(log).read_text(), re.M))
    failed = 0
    for name, (kind, params) in PRIMITIVE_CELLS.items():
        if kind != "PolyResistor":
            continue
        hand = PolyResistor(**params).resistance(27.0)
        extracted = float(figures[f"r_{name}_ohm"])
        ratio = extracted / hand
        verdict = "ok" if abs(ratio - 1) <= TOLERANCE else "FAIL"
        failed += verdict != "ok"
        print(f"{name}: hand {hand:.1f} ohm, extracted {extracted:.1f} ohm, ratio {ratio:.4f} {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
