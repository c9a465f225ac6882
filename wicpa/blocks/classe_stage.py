"""The class E stage and its driver as xschem schematics, drawn from the sizing record."""

from pathlib import Path

from wicpa.xschem import Instance, Schematic, Symbol, netlist

KIT = "sky130_fd_pr"
NOTE = "Written by wicpa schematic from the sizing record (wicpa.blocks.classe_stage); do not edit"

DRAFT_PORTS = [("RFIN", "in"), ("EN", "in"), ("VDD", "inout"), ("G", "out"), ("GC", "out"), ("VSS", "inout")]
DRIVER_PORTS = [("RFIN", "in"), ("EN", "in"), ("READY", "in"), ("VDD", "inout"), ("G", "out"), ("VSS", "inout")]
STAGE_PORTS = [("RFIN", "in"), ("EN", "in"), ("VDD", "inout"), ("DRAIN", "inout"), ("OUT", "inout"),
               ("VSS", "inout")]


def mos(d, g, s, b):
    return {"D": d, "G": g, "S": s, "B": b}


def cap(top, bottom):
    return {"c0": top, "c1": bottom}


def res(p, m, body):
    return {"P": p, "M": m, "B": body}


# the first-draft driver, which the stage uses until it is laid out with classe_driver: instance, pins
DRAFT = [
    # enable and gated supply VDRV
    ("XE1", mos("ENB", "EN", "VDD", "VDD")),
    ("XE2", mos("ENB", "EN", "VSS", "VSS")),
    ("XH", mos("VDRV", "ENB", "VDD", "VDD")),
    ("XCV", mos("VSS", "VDRV", "VSS", "VSS")),
    # AC-coupled input, self-biased first inverter, offset to VSS so that G rests low, then five
    # inverters tapered by about 1.7 so that G still swings rail to rail at ss, 1.35 V, 125 C
    ("XCIN", cap("RFIN", "N1")),
    ("XRFB", res("N1", "N2", "VSS")),
    ("XROFF", res("N1", "VSS", "VSS")),
    ("XP1", mos("N2", "N1", "VDRV", "VDRV")),
    ("XN1", mos("N2", "N1", "VSS", "VSS")),
    ("XP2", mos("N3", "N2", "VDRV", "VDRV")),
    ("XN2", mos("N3", "N2", "VSS", "VSS")),
    ("XP5", mos("N4", "N3", "VDRV", "VDRV")),
    ("XN5", mos("N4", "N3", "VSS", "VSS")),
    ("XP6", mos("N5", "N4", "VDRV", "VDRV")),
    ("XN6", mos("N5", "N4", "VSS", "VSS")),
    ("XP3", mos("GB", "N5", "VDRV", "VDRV")),
    ("XN3", mos("GB", "N5", "VSS", "VSS")),
    ("XP4", mos("G", "GB", "VDRV", "VDRV")),
    ("XN4", mos("G", "GB", "VSS", "VSS")),
    ("XGD", mos("G", "ENB", "VSS", "VSS")),
    # cascode gate above VDD: doubler, clamp, pull-up, pull-down, decoupling
    ("XCP1", cap("G", "PA")),
    ("XCP2", cap("GB", "PB")),
    ("XQ1", mos("VDRV", "PB", "PA", "VDRV")),
    ("XQ2", mos("VDRV", "PA", "PB", "VDRV")),
    ("XQ3", mos("GC", "PB", "PA", "GC")),
    ("XQ4", mos("GC", "PA", "PB", "GC")),
    ("XK", mos("GC", "GC", "KM", "KM")),
    ("XK2", mos("KM", "KM", "VDRV", "VDRV")),
    ("XRPU", res("VDRV", "GC", "VSS")),
    ("XGCD", mos("GC", "ENB", "VSS", "VSS")),
    ("XCGC", cap("GC", "VSS")),
]

# classe_driver: the front (replica-biased input and three inverters) on VFRONT, switched by EN;
# the last inverter on VDRV, whose header turns on slowly once EN and READY are both high, so that
# G's swing ramps up over several carrier periods; G and VDRV held low until then
DRIVER = [
    ("XE1", mos("ENB", "EN", "VDD", "VDD")),
    ("XE2", mos("ENB", "EN", "VSS", "VSS")),
    ("XHF", mos("VFRONT", "ENB", "VDD", "VDD")),
    ("XCF", mos("VSS", "VFRONT", "VSS", "VSS")),
    ("XA1", mos("OFF", "EN", "VDD", "VDD")),
    ("XA2", mos("OFF", "READY", "VDD", "VDD")),
    ("XA3", mos("NS", "EN", "VSS", "VSS")),
    ("XA4", mos("OFF", "READY", "NS", "VSS")),
    ("XRS", res("OFF", "HG", "VSS")),
    ("XCM", cap("HG", "VDRV")),
    ("XH", mos("VDRV", "HG", "VDD", "VDD")),
    ("XCV", mos("VSS", "VDRV", "VSS", "VSS")),
    ("XVD", mos("VDRV", "HG", "VSS", "VSS")),
    ("XCIN", cap("RFIN", "N1")),
    ("XRB", res("NB", "N1", "VSS")),
    ("XPB", mos("NB", "NB", "VFRONT", "VFRONT")),
    ("XNB", mos("NB", "NB", "VSS", "VSS")),
    ("XP1", mos("N2", "N1", "VFRONT", "VFRONT")),
    ("XN1", mos("N2", "N1", "VSS", "VSS")),
    ("XP2", mos("N3", "N2", "VFRONT", "VFRONT")),
    ("XN2", mos("N3", "N2", "VSS", "VSS")),
    ("XP3", mos("N4", "N3", "VFRONT", "VFRONT")),
    ("XN3", mos("N4", "N3", "VSS", "VSS")),
    ("XP4", mos("G", "N4", "VDRV", "VDRV")),
    ("XN4", mos("G", "N4", "VSS", "VSS")),
    ("XN1H", mos("N1", "OFF", "VSS", "VSS")),
    ("XGD", mos("G", "OFF", "VSS", "VSS")),
]

STAGE = [
    ("XM1", mos("MID", "G", "VSS", "VSS")),
    ("XM2", mos("DRAIN", "GC", "MID", "VSS")),
    ("XCS1", cap("DRAIN", "CSM")),
    ("XCS2", cap("CSM", "VSS")),
    ("XRS1", res("DRAIN", "CSM", "VSS")),
    ("XRS2", res("CSM", "VSS", "VSS")),
    ("XC01", cap("DRAIN", "C0M")),
    ("XC02", cap("C0M", "OUT")),
    ("XR01", res("DRAIN", "C0M", "VSS")),
    ("XR02", res("C0M", "OUT", "VSS")),
]


# drawn only when the sizing record holds them
OPTIONAL = {"XCS1", "XCS2", "XRS1", "XRS2"}


def instances(table, devices: dict) -> list[Instance]:
    built = []
    for name, pins in table:
        if name in OPTIONAL and name not in devices:
            continue
        params = dict(devices[name])
        model = params.pop("model")
        built.append(Instance(name[1:], f"{KIT}/{model}.sym", pins, {"model": model, **params}))
    return built


def schematics(record: dict, root: Path) -> dict[str, str]:
    devices = record["devices"]
    draft = Schematic("classe_driver_draft", DRAFT_PORTS, instances(DRAFT, devices), root=root, note=NOTE)
    driver = Schematic("classe_driver", DRIVER_PORTS, instances(DRIVER, record["driver"]), root=root, note=NOTE)
    stage_instances = [Instance("XDRV", "xschem/classe_driver_draft.sym",
                                {"RFIN": "RFIN", "EN": "EN", "VDD": "VDD", "G": "G", "GC": "GC", "VSS": "VSS"})]
    stage_instances += instances(STAGE, devices)
    stage = Schematic("classe_stage", STAGE_PORTS, stage_instances, root=root, note=NOTE)
    return {
        "xschem/classe_driver_draft.sym": Symbol("classe_driver_draft", DRAFT_PORTS).text(),
        "xschem/classe_driver_draft.sch": draft.text(),
        "xschem/classe_driver.sym": Symbol("classe_driver", DRIVER_PORTS).text(),
        "xschem/classe_driver.sch": driver.text(),
        "xschem/classe_stage.sym": Symbol("classe_stage", STAGE_PORTS).text(),
        "xschem/classe_stage.sch": stage.text(),
    }


def write_schematics(record: dict, root: Path) -> list[Path]:
    root = Path(root)
    (root / "xschem").mkdir(parents=True, exist_ok=True)
    # the stage's schematic reads the driver's symbol, so that is written first
    symbol = root / "xschem/classe_driver_draft.sym"
    symbol.write_text(Symbol("classe_driver_draft", DRAFT_PORTS).text())
    written = []
    for relative, text in schematics(record, root).items():
        path = root / relative
        path.write_text(text)
        written.append(path)
    return written


def write_netlist(root: Path, build: Path, cell: str = "classe_stage") -> Path:
    return netlist(Path(root) / f"xschem/{cell}.sch", Path(build) / f"netlist/{cell}.spice",
                   Path(build) / "xschem" / cell)
