#!/usr/bin/env python3
"""MID's charge over its off-state swing from the kit's model card, and the power it costs, beside the variant without MID's wiring capacitance."""

import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import budget
import pair_variants as variants

CORNER = ("ss", "high", 125.0)
VGC = 2.1                          # the ideal bench's cascode gate
F0 = 2.44e9
EPS0 = 8.854e-12
MODELS = {"switch": "sky130_fd_pr__nfet_01v8", "cascode": "sky130_fd_pr__nfet_g5v0d10v5"}
LENGTH = {"switch": 0.15e-6, "cascode": 0.5e-6}
CARD = ["tnom", "toxe", "epsrox", "cgso", "cgdo", "permod", "dwj", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws",
        "cjswgs", "mjswgs", "pbswgs", "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg"]
WORK = budget.ROOT / "build/loss-budget/mid_charge"


class ChargeError(Exception):
    pass


def mid_geometry(text: str) -> Counter:
    """Fingers by (device, area m2, perimeter m, width m) of the terminal on MID."""
    found = Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        params = dict(field.split("=") for field in fields[6:])
        side = "d" if variants.net_of(fields[1]) == "mid" else "s" if variants.net_of(fields[3]) == "mid" else None
        if side is None:
            raise ChargeError(f"{fields[0]} has no terminal on mid")
        kind = next(k for k, model in MODELS.items() if model == fields[5])
        found[(kind, float(params["a" + side]) * 1e-12, float(params["p" + side]) * 1e-6,
               float(params["w"]) * 1e-6)] += 1
    return found


def mid_wiring(text: str) -> dict:
    """Extracted capacitance between MID and each other net, F."""
    found = {}
    for a, b, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)$", text, re.M):
        nets = {variants.net_of(a), variants.net_of(b)}
        if "mid" in nets and len(nets) == 2:
            other = (nets - {"mid"}).pop()
            found[other] = found.get(other, 0.0) + float(value)
    return found


def junction_charge(c0: float, pb: float, mj: float, low: float, high: float) -> float:
    """Charge of a reverse-biased junction c0 / (1 + v / pb)^mj taken from LOW to HIGH volts."""
    if mj == 1:
        return c0 * pb * math.log((1 + high / pb) / (1 + low / pb))
    return c0 * pb / (1 - mj) * ((1 + high / pb) ** (1 - mj) - (1 + low / pb) ** (1 - mj))


def junction(card: dict, area: float, perimeter: float, width: float, temp: float) -> list:
    """(c0, pb, mj) of the bottom, isolated sidewall and gate-edge sidewall at TEMP (BSIM4, tempmod 0)."""
    delta = temp + 273.15 - card["tnom"]
    weff = width - 2 * card["dwj"]
    sidewall = perimeter - weff if card["permod"] == 1 and perimeter > weff else perimeter
    return [(card["cjs"] * (1 + card["tcj"] * delta) * area, card["pbs"] - card["tpb"] * delta, card["mjs"]),
            (card["cjsws"] * (1 + card["tcjsw"] * delta) * sidewall, card["pbsws"] - card["tpbsw"] * delta,
             card["mjsws"]),
            (card["cjswgs"] * (1 + card["tcjswg"] * delta) * weff, card["pbswgs"] - card["tpbswg"] * delta,
             card["mjswgs"])]


def junction_c(parts: list, volts: float) -> float:
    return sum(c0 * (1 + volts / pb) ** -mj for c0, pb, mj in parts)


def model_run(geometry: Counter, low: float, high: float, drain: float) -> tuple[dict, dict]:
    """The cards as ngspice reads them, and over MID's swing the model's own capacitance at MID
    (junction plus intrinsic and overlap) for one finger of each geometry."""
    process, rescap, temp = CORNER
    lines = ["model card and MID's capacitance", budget.models(process, rescap).rstrip(), f".temp {temp:g}",
             "Vm mid 0 0", f"Vd d 0 {drain:.4g}", f"Vgc gc 0 {VGC}"]
    saves, names = [], []
    for number, (kind, area, perimeter, width) in enumerate(sorted(geometry)):
        name = f"x{number}"
        model = MODELS[kind]
        nodes = "mid 0 0 0" if kind == "switch" else "d gc mid 0"
        side = "d" if kind == "switch" else "s"
        lines.append(f"X{number} {nodes} {model} L={LENGTH[kind] * 1e6:g} W={width * 1e6:g} nf=1 "
                     f"a{side}={area * 1e12:g} p{side}={perimeter * 1e6:g}")
        device = f"m.{name}.m{model}"
        terms = ("cdd", "capbd") if kind == "switch" else ("css", "capbs")
        saves += [f"@{device}[{term}]" for term in terms]
        names.append((name, device, terms))
    lines += [".control", "save all " + " ".join(saves), "op"]
    lines += [f"showmod {next(device for _, device, _ in names if model in device)}" for model in MODELS.values()]
    lines += [f"dc Vm {low:.4f} {high:.4f} {(high - low) / 40:.5f}"]
    for name, device, (intrinsic, junction_term) in names:
        lines += [f"let c_{name} = @{device}[{intrinsic}] + @{device}[{junction_term}]",
                  f"meas dc q_{name} integ c_{name} from={low:.4f} to={high:.4f}", f'echo "q_{name} = $&q_{name}"',
                  f"meas dc j_{name} integ @{device}[{junction_term}] from={low:.4f} to={high:.4f}",
                  f'echo "j_{name} = $&j_{name}"']
    lines += [".endc", ".end"]
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "card.sp").write_text("\n".join(lines) + "\n")
    (WORK / ".spiceinit").write_text(budget.SPICEINIT)
    out = subprocess.run(["ngspice", "-b", "card.sp"], cwd=WORK, capture_output=True, text=True,
                         env=dict(budget.os.environ, OMP_NUM_THREADS="1"))
    (WORK / "card.log").write_text(out.stdout + out.stderr)
    cards, key = {}, None
    for line in out.stdout.splitlines():
        match = re.match(r"\s+model\s+(\S+)", line)
        if match:
            key = "switch" if "nshort" in match.group(1) else "cascode"
            cards[key] = {}
        match = re.match(r"\s+(\w+)\s+(\S+)$", line)
        if key and match and match.group(1) in CARD:
            cards[key].setdefault(match.group(1), float(match.group(2)))
    for kind in MODELS:
        if set(cards.get(kind, {})) != set(CARD):
            raise ChargeError(f"model card of the {kind}: {sorted(set(CARD) - set(cards.get(kind, {})))} missing")
    charges = {}
    for number, shape in enumerate(sorted(geometry)):
        values = re.findall(rf"^([qj])_x{number} = (\S+)$", out.stdout, re.M)
        if len(values) != 2:
            raise ChargeError(f"no model charge for finger shape {shape} in {WORK / 'card.log'}")
        charges[shape] = {kind: float(value) for kind, value in values}
    return cards, charges


def main() -> int:
    text = variants.EXTRACTED.read_text()
    extracted = {k: float(v) for k, v in variants.figures("extracted").items() if v}
    without = {k: float(v) for k, v in variants.figures("no_mid_caps").items() if v}
    low, high, drain = extracted["vmid_min"], extracted["vmid_max"], extracted["vd_max"]
    swing = high - low
    geometry = mid_geometry(text)
    wiring = mid_wiring(text)
    cards, model = model_run(geometry, low, high, drain)
    temp = CORNER[2]

    rows = []
    for kind in MODELS:
        card = cards[kind]
        shapes = [(shape, count) for shape, count in geometry.items() if shape[0] == kind]
        width = sum(shape[3] * count for shape, count in shapes)
        q_junction = sum(count * sum(junction_charge(*part, low, high)
                                     for part in junction(card, *shape[1:], temp)) for shape, count in shapes)
        q_model_junction = sum(count * model[shape]["j"] for shape, count in shapes)
        q_model = sum(count * model[shape]["q"] for shape, count in shapes)
        if kind == "switch":
            # switch off: its gate sits at 0 V, so its drain sees the gate-drain overlap only
            q_overlap, q_channel = card["cgdo"] * width * swing, 0.0
        else:
            cox = card["epsrox"] * EPS0 / card["toxe"]
            q_overlap = card["cgso"] * width * swing
            q_channel = 2 / 3 * cox * width * LENGTH[kind] * swing
        rows.append((kind, int(sum(c for _, c in shapes)), q_junction, q_model_junction, q_overlap, q_channel,
                     q_model - q_model_junction))

    c_wiring = sum(wiring.values())
    q_wiring = c_wiring * swing
    q_hand = sum(r[2] + r[4] + r[5] for r in rows) + q_wiring
    # ngspice's cdd and css of BSIM4 hold the intrinsic charge only, so the card's overlaps are added to both
    q_model_total = sum(r[3] + r[4] + r[6] for r in rows) + q_wiring
    q_still = q_wiring - wiring.get("D", 0.0) * swing

    print(f"# MID over its off-state swing in the extracted run of pair_variants.py at ss, 125 C: "
          f"{low:.3f} to {high:.3f} V ({swing:.3f} V), cascode gate {VGC} V, DRAIN held at {drain:.3f} V in the card run")
    print("| part | fingers | junction, card (pC) | junction, model (pC) | overlap, card (pC) | channel, 2/3 Cox W L (pC) "
          "| intrinsic, model (pC) |")
    print("|---|---|---|---|---|---|---|")
    for kind, count, qj, qmj, qo, qc, qmi in rows:
        print(f"| {kind} | {count} | {qj * 1e12:.4f} | {qmj * 1e12:.4f} | {qo * 1e12:.4f} | {qc * 1e12:.4f} | {qmi * 1e12:.4f} |")
    print()
    print("| wiring on MID, to | fF | pC over the swing |")
    print("|---|---|---|")
    for net, value in sorted(wiring.items()):
        print(f"| {net} | {value * 1e15:.1f} | {value * swing * 1e12:.4f} |")
    print(f"| all | {c_wiring * 1e15:.1f} | {q_wiring * 1e12:.4f} |")
    print()
    print("| charge on MID | pC | Q V f0 (mW) | half of it (mW) |")
    print("|---|---|---|---|")
    for label, charge in (("card (junctions, overlaps, 2/3 Cox W L, wiring)", q_hand),
                          ("model capacitances (junctions, intrinsic), card overlaps, wiring", q_model_total),
                          ("wiring alone", q_wiring),
                          ("wiring to B, G, GC and S only", q_still)):
        power = charge * swing * F0
        print(f"| {label} | {charge * 1e12:.4f} | {power * 1e3:.3f} | {power * 1e3 / 2:.3f} |")
    print()
    print("| variant (pair_variants.py) | Pout (dBm) | Pdc (mW) | pair loss (mW) | MID peak (V) |")
    print("|---|---|---|---|---|")
    for label, figures in (("extracted", extracted), ("MID's wiring capacitance removed", without)):
        print(f"| {label} | {figures['pout_dbm']:.3f} | {figures['pdc_mw']:.3f} | {figures['pdiss_mw']:.3f} | "
              f"{figures['vmid_max']:.3f} |")
    print(f"| difference | {without['pout_dbm'] - extracted['pout_dbm']:+.3f} | "
          f"{without['pdc_mw'] - extracted['pdc_mw']:+.3f} | {without['pdiss_mw'] - extracted['pdiss_mw']:+.3f} | |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChargeError, variants.VariantError) as error:
        print(f"mid_charge: {error}", file=sys.stderr)
        sys.exit(1)
