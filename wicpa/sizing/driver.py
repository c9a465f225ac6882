"""Sizes of the class E driver (runs/driver-cell): the record its schematic and layout read."""

from wicpa import tech
from wicpa.sizing.errors import SizingError

# Arrays: model, finger width um, fingers, gate length um.  The last inverter is for a 400 um
# switch and scales with the switch's gate.
ARRAYS = {
    # enable: ENB switches the front supply VFRONT
    "XE1": ("pfet_01v8", 1.0, 2, 0.15),
    "XE2": ("nfet_01v8", 0.5, 2, 0.15),
    "XHF": ("pfet_01v8", 5.0, 80, 0.25),
    "XCF": ("nfet_01v8", 5.0, 16, 4.0),
    # OFF = NAND(EN, READY); XA4 sits on XA3's drain, so its array has no tap
    "XA1": ("pfet_01v8", 1.0, 2, 0.15),
    "XA2": ("pfet_01v8", 1.0, 2, 0.15),
    "XA3": ("nfet_01v8", 1.0, 2, 0.15),
    "XA4": ("nfet_01v8", 1.0, 2, 0.15),
    # last inverter's supply VDRV: header on HG, which falls slowly from OFF through XRS with XCM
    # feeding VDRV back, so that G's swing ramps up; decoupling, and VDRV held low while HG is high
    "XH": ("pfet_01v8", 5.0, 160, 0.2),
    "XCV": ("nfet_01v8", 5.0, 80, 4.0),
    "XVD": ("nfet_01v8", 1.0, 4, 0.15),
    # replica of the first inverter, relatively stronger n-side: N1 rests under its trip point
    "XPB": ("pfet_01v8_lvt", 8.5, 2, 0.35),
    "XNB": ("nfet_01v8_lvt", 7.5, 2, 0.15),
    # chain: three inverters on VFRONT, the last on VDRV
    "XP1": ("pfet_01v8_lvt", 5.0, 6, 0.35),
    "XN1": ("nfet_01v8_lvt", 7.5, 2, 0.15),
    "XP2": ("pfet_01v8", 5.0, 8, 0.15),
    "XN2": ("nfet_01v8_lvt", 3.75, 6, 0.15),
    "XP3": ("pfet_01v8", 5.0, 22, 0.15),
    "XN3": ("nfet_01v8_lvt", 6.25, 6, 0.15),
    "XP4": ("pfet_01v8", 5.0, 50, 0.15),
    "XN4": ("nfet_01v8_lvt", 5.0, 12, 0.15),
    # while OFF: N1 held low, so that the front stops and N4 holds G low through XN4; G held low
    # by XGD as well, for EN low, when the front has no supply
    "XN1H": ("nfet_01v8", 1.0, 2, 0.15),
    "XGD": ("nfet_01v8", 1.0, 2, 0.15),
}
TAPERED = ("XP4", "XN4")
UNTAPPED = ("XA4",)
SWITCH_UM = 400.0

CIN_SIDE_UM = 10.0                   # cap_mim_m3_1, RFIN to N1, about 0.2 pF
CM_SIDE_UM = 20.0                    # cap_mim_m3_1, HG to VDRV, about 0.8 pF
RB = ("res_high_po", 0.35, 0.7)      # replica to N1: model, w um, l um
RS = ("res_high_po", 0.35, 1.0)      # OFF to HG


def arrays(thin_um: float = SWITCH_UM) -> dict[str, tuple[str, float, int, float]]:
    """Every array of the driver, the last inverter scaled to a THIN_UM switch (even fingers)."""
    if thin_um <= 0:
        raise SizingError(f"switch width {thin_um} um: must be positive")
    out = dict(ARRAYS)
    for name in TAPERED:
        model, finger, nf, l = ARRAYS[name]
        out[name] = (model, finger, max(2, 2 * round(nf * thin_um / SWITCH_UM / 2)), l)
    return out


def devices(thin_um: float = SWITCH_UM) -> dict[str, dict]:
    """xschem parameters of each instance: an array is W = its finger, mult = its fingers, each
    finger with half of the shared source and drain strips on either side."""
    strip = tech.DIFF_STRIP_NM / 1000
    out = {}
    for name, (model, finger, nf, l) in arrays(thin_um).items():
        shared = {"ad": finger * strip / 2, "as": finger * strip / 2, "pd": finger + strip, "ps": finger + strip}
        out[name] = {"model": model, "W": finger, "L": l, "nf": 1, "mult": nf, **shared}
    out["XCIN"] = {"model": "cap_mim_m3_1", "W": CIN_SIDE_UM, "L": CIN_SIDE_UM, "MF": 1}
    out["XCM"] = {"model": "cap_mim_m3_1", "W": CM_SIDE_UM, "L": CM_SIDE_UM, "MF": 1}
    out["XRB"] = {"model": RB[0], "W": RB[1], "L": RB[2], "mult": 1}
    out["XRS"] = {"model": RS[0], "W": RS[1], "L": RS[2], "mult": 1}
    return out
