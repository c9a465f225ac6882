"""Sizing of the class E stage and its driver: the record that the schematic is drawn from."""

import json
from dataclasses import asdict, dataclass
from math import pi, sqrt
from pathlib import Path

from wicpa import tech
from wicpa.sizing.errors import SizingError
from wicpa.sizing.finite_feed import finite_feed, inductor_rs

# Stack drain charge from 0 to 3.6 VDD, switch off, cascode gate at VDD + 0.55 V, per um of
# cascode width with the thin switch at half that width; the largest of tt, ss (1.35 V, 125 C)
# and ff (1.65 V, -40 C) in runs/drain-charge (0.847, 0.882 and 0.826 fF/um).
DRAIN_CHARGE_F_PER_UM = 0.882e-15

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
    cascode_um: float = 840.0      # nfet_g5v0d10v5 cascode, l 0.5
    finger_um: float = 5.0
    wiring_f: float = 0.0          # extracted wiring at DRAIN; none on the schematic
    shunt_units: int = 2           # MIM units in series, each at most 5 V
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


def size(spec: StageSpec = StageSpec()) -> dict:
    network = finite_feed(spec.vdd_v, spec.r_load_ohm, spec.f0_hz, spec.q, spec.qind)

    # Shunt C: network total less the stack's drain charge and the wiring
    device_f = DRAIN_CHARGE_F_PER_UM * spec.cascode_um
    shunt_f = network.c_shunt_f - device_f - spec.wiring_f
    if shunt_f <= 0:
        raise SizingError(f"the stack's drain capacitance {device_f * 1e12:.3f} pF plus wiring "
                          f"{spec.wiring_f * 1e12:.3f} pF exceeds the network's shunt C "
                          f"{network.c_shunt_f * 1e12:.3f} pF")
    # The feed may move from the network's value towards a choke, not below it
    if spec.lfeed_h < network.lfeed_h * (1 - 1e-3):
        raise SizingError(f"feed {spec.lfeed_h * 1e9:.3f} nH is under the network's "
                          f"{network.lfeed_h * 1e9:.3f} nH")
    rs_feed_ohm = inductor_rs(spec.lfeed_h, spec.f0_hz, spec.qind)

    shunt_side = mim_side_um(shunt_f * spec.shunt_units)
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
        "XM1": {"model": "nfet_01v8", "W": finger, "L": 0.15, "nf": 1, "mult": thin, **shared},
        "XM2": {"model": "nfet_g5v0d10v5", "W": finger, "L": 0.5, "nf": 1, "mult": cascode, **shared},
        "XCS1": {"model": "cap_mim_m3_1", "W": shunt_side, "L": shunt_side, "MF": 1},
        "XCS2": {"model": "cap_mim_m3_1", "W": shunt_side, "L": shunt_side, "MF": 1},
        "XC01": {"model": "cap_mim_m3_1", "W": c0_side, "L": c0_side, "MF": 1},
        "XC02": {"model": "cap_mim_m3_1", "W": c0_side, "L": c0_side, "MF": 1},
        **{name: {"model": "res_xhigh_po", "W": 0.35, "L": tech.LADDER_L_UM, "mult": 1}
           for name in ("XRS1", "XRS2", "XR01", "XR02")},
        # driver: enable, supply header and its decoupling
        "XE1": {"model": "pfet_01v8", "W": 2, "L": 0.15, "nf": 1, "mult": 1},
        "XE2": {"model": "nfet_01v8", "W": 1, "L": 0.15, "nf": 1, "mult": 1},
        "XH": {"model": "pfet_01v8", "W": 3000, "L": 0.15, "nf": 600, "mult": 1},
        "XCV": {"model": "nfet_01v8", "W": 5, "L": 4, "nf": 1, "mult": 200},
        # driver: input, self-biased first stage with its offset, chain
        "XCIN": {"model": "cap_mim_m3_1", "W": 22, "L": 22, "MF": 1},
        "XRFB": {"model": "res_high_po", "W": 0.35, "L": 3, "mult": 1},
        "XROFF": {"model": "res_high_po", "W": 0.35, "L": 200, "mult": 1},
        "XP1": {"model": "pfet_01v8_lvt", "W": 20, "L": 0.35, "nf": 4, "mult": 1},
        "XN1": {"model": "nfet_01v8_lvt", "W": 10, "L": 0.15, "nf": 2, "mult": 1},
        "XP2": {"model": "pfet_01v8_lvt", "W": 30, "L": 0.35, "nf": 6, "mult": 1},
        "XN2": {"model": "nfet_01v8_lvt", "W": 15, "L": 0.15, "nf": 3, "mult": 1},
        "XP5": {"model": "pfet_01v8", "W": 50, "L": 0.15, "nf": 10, "mult": 1},
        "XN5": {"model": "nfet_01v8", "W": 25, "L": 0.15, "nf": 5, "mult": 1},
        "XP6": {"model": "pfet_01v8", "W": 80, "L": 0.15, "nf": 16, "mult": 1},
        "XN6": {"model": "nfet_01v8", "W": 40, "L": 0.15, "nf": 8, "mult": 1},
        "XP3": {"model": "pfet_01v8", "W": 150, "L": 0.15, "nf": 30, "mult": 1},
        "XN3": {"model": "nfet_01v8", "W": 75, "L": 0.15, "nf": 15, "mult": 1},
        "XP4": {"model": "pfet_01v8", "W": 250, "L": 0.15, "nf": 50, "mult": 1},
        "XN4": {"model": "nfet_01v8", "W": 125, "L": 0.15, "nf": 25, "mult": 1},
        "XGD": {"model": "nfet_01v8", "W": 5, "L": 0.15, "nf": 1, "mult": 1},
        # cascode gate: doubler clocked by G and GB, clamp to the driver supply, pull-up,
        # pull-down in power-down, decoupling
        "XCP1": {"model": "cap_mim_m3_1", "W": 20, "L": 20, "MF": 1},
        "XCP2": {"model": "cap_mim_m3_1", "W": 20, "L": 20, "MF": 1},
        "XQ1": {"model": "nfet_01v8_lvt", "W": 10, "L": 0.15, "nf": 2, "mult": 1},
        "XQ2": {"model": "nfet_01v8_lvt", "W": 10, "L": 0.15, "nf": 2, "mult": 1},
        "XQ3": {"model": "pfet_01v8_lvt", "W": 20, "L": 0.35, "nf": 4, "mult": 1},
        "XQ4": {"model": "pfet_01v8_lvt", "W": 20, "L": 0.35, "nf": 4, "mult": 1},
        "XK": {"model": "nfet_01v8", "W": 200, "L": 0.15, "nf": 40, "mult": 1},
        "XK2": {"model": "nfet_01v8_lvt", "W": 200, "L": 0.15, "nf": 40, "mult": 1},
        "XRPU": {"model": "res_xhigh_po", "W": 0.35, "L": 175, "mult": 1},
        "XGCD": {"model": "nfet_g5v0d10v5", "W": 2, "L": 0.5, "nf": 1, "mult": 1},
        "XCGC": {"model": "cap_mim_m3_1", "W": 50, "L": 50, "MF": 1},
    }

    return {
        "cell": "classe_stage",
        "written_by": "wicpa size (wicpa.sizing.stage)",
        "spec": asdict(spec),
        "network": asdict(network),
        "shunt": {
            "total_f": network.c_shunt_f,
            "device_f": device_f,
            "wiring_f": spec.wiring_f,
            "mim_f": shunt_f,
            "mim_share": shunt_f / network.c_shunt_f,
            "drawn_f": mim_f(shunt_side) / spec.shunt_units,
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
