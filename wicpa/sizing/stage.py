"""Sizing of the class E stage and its driver: the record that the schematic is drawn from."""

import json
from dataclasses import asdict, dataclass
from math import pi, sqrt
from pathlib import Path

from wicpa import tech
from wicpa.sizing import driver
from wicpa.sizing.errors import SizingError
from wicpa.sizing.finite_feed import finite_feed, inductor_rs

# Stack drain charge from 0 to 3.6 VDD, switch off, cascode gate at VDD + 0.55 V, per um of
# cascode width with the switch at about half that width; the largest corner, ss (1.35 V, 125 C),
# of runs/pair-charge: the bare devices (0.885 fF/um), and the extracted cas_400_760 less them,
# its wiring (0.233 fF/um).
DRAIN_CHARGE_F_PER_UM = 0.885e-15
WIRING_F_PER_UM = 0.233e-15

# Stage DC current at tt, 1.5 V, 27 C: tran on the schematic (signoff run signoff/classe_stage.toml)
DESIGN_IDC_A = 0.0225


@dataclass(frozen=True)
class StageSpec:
    vdd_v: float = 1.5
    f0_hz: float = 2.44e9
    r_load_ohm: float = 50.0
    q: float = 2.0                 # loaded Q of L0 and C0
    qind: float = 30.0             # off-block inductors
    pin_dbm: float = -3.0          # available power of the 50 ohm source
    lfeed_h: float = 3.45e-9       # off-block feed, between the network's finite feed and a choke
    thin_um: float = 400.0         # nfet_01v8 switch, l 0.15
    cascode_um: float = 760.0      # nfet_g5v0d10v5 cascode, l 0.5
    finger_um: float = 5.0
    wiring_f_per_um: float = WIRING_F_PER_UM   # extracted wiring at DRAIN, per um of cascode
    shunt_units: int = 2           # MIM units in series at DRAIN, each at most 5 V; 0: none drawn
    c0_units: int = 2
    x0_ohm: float = -40.0          # series arm's reactance at f0 (L0 less C0)


def mim_side_um(c_f: float) -> float:
    # square cap_mim_m3_1 unit of capacitance c_f, on the 5 nm grid
    side = sqrt(c_f / tech.MIM_F_PER_UM2) - tech.MIM_DW_UM
    if side * 1000 < tech.MIM_MIN_NM:
        raise SizingError(f"MIM unit of {c_f * 1e15:.1f} fF is under the kit's minimum side "
                          f"{tech.MIM_MIN_NM / 1000} um (capm.1)")
    return round(side * 200) / 200


def mim_f(side_um: float) -> float:
    return tech.MIM_F_PER_UM2 * (side_um + tech.MIM_DW_UM) ** 2


def fingers(width_um: float, finger_um: float, what: str) -> int:
    count = width_um / finger_um
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise SizingError(f"{what}: {width_um} um is not a whole number of {finger_um} um fingers")
    return int(round(count))


def mos(model: str, w: float, l: float, nf: int = 1, mult: int = 1) -> dict:
    return {"model": model, "W": w, "L": l, "nf": nf, "mult": mult}


def mim(side_um: float) -> dict:
    return {"model": "cap_mim_m3_1", "W": side_um, "L": side_um, "MF": 1}


def poly(model: str, l: float) -> dict:
    return {"model": model, "W": 0.35, "L": l, "mult": 1}


# Last four stages of the driver for a 400 um switch: pfet fingers of 5 um, nfets half as wide
TAPER_P_FINGERS = {"5": 10, "6": 16, "3": 30, "4": 50}
TAPER_LOAD_UM = 400.0


def taper(thin_um: float) -> dict:
    """The driver's taper, scaled to the switch's gate; at least two pfet fingers a stage."""
    stages = {}
    for stage, fingers in TAPER_P_FINGERS.items():
        p = max(2, 2 * round(fingers * thin_um / TAPER_LOAD_UM / 2))
        stages[f"XP{stage}"] = mos("pfet_01v8", 5 * p, 0.15, p)
        stages[f"XN{stage}"] = mos("nfet_01v8", 5 * p // 2, 0.15, p // 2)
    return stages


def size(spec: StageSpec = StageSpec()) -> dict:
    network = finite_feed(spec.vdd_v, spec.r_load_ohm, spec.f0_hz, spec.q, spec.qind)

    # Shunt C: network total less the stack's drain charge and its wiring. Until the stage is laid
    # out, the schematic's MIM also stands in for the wiring, which only the layout draws.
    device_f = DRAIN_CHARGE_F_PER_UM * spec.cascode_um
    wiring_f = spec.wiring_f_per_um * spec.cascode_um
    layout_f = network.c_shunt_f - device_f - wiring_f
    if layout_f < 0:
        raise SizingError(f"the stack's drain charge {device_f * 1e12:.3f} pF plus its wiring "
                          f"{wiring_f * 1e12:.3f} pF is {(device_f + wiring_f) * 1e12:.3f} pF, over the "
                          f"network's shunt C {network.c_shunt_f * 1e12:.3f} pF")
    shunt_f = layout_f + wiring_f
    # The feed may move from the network's value towards a choke, not below it
    if spec.lfeed_h < network.lfeed_h * (1 - 1e-3):
        raise SizingError(f"feed {spec.lfeed_h * 1e9:.3f} nH is under the network's "
                          f"{network.lfeed_h * 1e9:.3f} nH")
    rs_feed_ohm = inductor_rs(spec.lfeed_h, spec.f0_hz, spec.qind)

    shunt_mim = {}
    if spec.shunt_units:
        shunt_side = mim_side_um(shunt_f * spec.shunt_units)
        shunt_mim = {"XCS1": mim(shunt_side), "XCS2": mim(shunt_side),
                     "XRS1": poly("res_xhigh_po", tech.LADDER_L_UM), "XRS2": poly("res_xhigh_po", tech.LADDER_L_UM)}
    # C0 is drawn below resonance with L0, so the series arm is capacitive at f0 (x0 < 0). With
    # the stack's on-resistance this raised output and efficiency at 1.35 V (docs/design.md).
    omega = 2 * pi * spec.f0_hz
    c0_f = 1 / (omega * (omega * network.l0_h - spec.x0_ohm))
    c0_side = mim_side_um(c0_f * spec.c0_units)

    # Source voltage for the available power into 50 ohm
    pin_w = 1e-3 * 10 ** (spec.pin_dbm / 10)
    source_v = sqrt(8 * 50 * pin_w)

    thin = fingers(spec.thin_um, spec.finger_um, "thin switch")
    cascode = fingers(spec.cascode_um, spec.finger_um, "cascode")
    finger = spec.finger_um
    strip = tech.DIFF_STRIP_NM / 1000
    shared = {"ad": finger * strip / 2, "as": finger * strip / 2, "pd": finger + strip, "ps": finger + strip}

    devices = {
        # stage
        "XM1": {**mos("nfet_01v8", finger, 0.15, 1, thin), **shared},
        "XM2": {**mos("nfet_g5v0d10v5", finger, 0.5, 1, cascode), **shared},
        **shunt_mim,
        "XC01": mim(c0_side),
        "XC02": mim(c0_side),
        **{name: poly("res_xhigh_po", tech.LADDER_L_UM) for name in ("XR01", "XR02")},
        # driver: enable, supply header and its decoupling
        "XE1": mos("pfet_01v8", 2, 0.15),
        "XE2": mos("nfet_01v8", 1, 0.15),
        "XH": mos("pfet_01v8", 3000, 0.15, 600),
        "XCV": mos("nfet_01v8", 5, 4, 1, 200),
        # driver: input, self-biased first stage with its offset, chain
        "XCIN": mim(22),
        "XRFB": poly("res_high_po", 3),
        "XROFF": poly("res_high_po", 200),
        "XP1": mos("pfet_01v8_lvt", 20, 0.35, 4),
        "XN1": mos("nfet_01v8_lvt", 10, 0.15, 2),
        "XP2": mos("pfet_01v8_lvt", 30, 0.35, 6),
        "XN2": mos("nfet_01v8_lvt", 15, 0.15, 3),
        **taper(spec.thin_um),
        "XGD": mos("nfet_01v8", 5, 0.15),
        # cascode gate: doubler clocked by G and GB, clamp to the driver supply, pull-up,
        # pull-down in power-down, decoupling
        "XCP1": mim(20),
        "XCP2": mim(20),
        "XQ1": mos("nfet_01v8_lvt", 10, 0.15, 2),
        "XQ2": mos("nfet_01v8_lvt", 10, 0.15, 2),
        "XQ3": mos("pfet_01v8_lvt", 20, 0.35, 4),
        "XQ4": mos("pfet_01v8_lvt", 20, 0.35, 4),
        "XK": mos("nfet_01v8", 200, 0.15, 40),
        "XK2": mos("nfet_01v8_lvt", 200, 0.15, 40),
        "XRPU": poly("res_xhigh_po", 175),
        "XGCD": mos("nfet_g5v0d10v5", 2, 0.5),
        "XCGC": mim(50),
    }

    return {
        "cell": "classe_stage",
        "written_by": "wicpa size (wicpa.sizing.stage)",
        "spec": asdict(spec),
        "network": asdict(network),
        "shunt": {
            "total_f": network.c_shunt_f,
            "device_f": device_f,
            "wiring_f": wiring_f,
            "mim_f": shunt_f if spec.shunt_units else 0.0,
            "mim_share": shunt_f / network.c_shunt_f if spec.shunt_units else 0.0,
            "layout_mim_f": layout_f,
            "drawn_f": mim_f(shunt_side) / spec.shunt_units if spec.shunt_units else 0.0,
        },
        "c0": {"network_f": network.c0_f, "target_f": c0_f, "drawn_f": mim_f(c0_side) / spec.c0_units},
        "offblock": {
            "lfeed_h": spec.lfeed_h, "rs_feed_ohm": rs_feed_ohm,
            "l0_h": network.l0_h, "rs_l0_ohm": network.rs_l0_ohm,
        },
        "feed_drop_v": DESIGN_IDC_A * rs_feed_ohm,
        "design_idc_a": DESIGN_IDC_A,
        "pin": {"dbm": spec.pin_dbm, "source_v": source_v},
        "devices": devices,
        "driver": driver.devices(spec.thin_um),
    }


def write(record: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def read(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing record at {path}: run `wicpa size` first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise SizingError(f"sizing record {path} is not JSON: {err}") from None
    for key in ("cell", "devices", "offblock", "pin"):
        if key not in record:
            raise SizingError(f"sizing record {path} has no '{key}'")
    return record
