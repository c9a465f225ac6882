"""Where the study points' wiring sits: net by net, and in the metal1 combs."""

import argparse
import csv
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

import study
from wicpa import tech

UNIT_NM = 5          # Magic's internal unit in the .res.ext, from the extraction log (cif scale out)
FIELDS = ["cell", "ron_ohm", "shorted_ohm", "wiring_ohm", "S_ohm", "mid_ohm", "D_ohm", "comb_sheet_ohm_sq",
          "ideal_combs_ohm", "stack_combs_ohm"]


def nodes(name: str) -> dict[str, tuple[float, float]]:
    """Every rnode of the resistance extraction, by its name in build/extracted, at (x, y) in nm."""
    res = study.ROOT / "build" / "signoff" / f"study.extract.{name}" / "cells" / name / "rc" / "flat.res.ext"
    ports = {}
    spice = (study.ROOT / "build" / "extracted" / f"{name}.spice").read_text()
    for port, label in set(re.findall(r"\b(\w+)__(label\d+x)", spice)):
        ports[label] = port
    out = {}
    for node, x, y in re.findall(r'^rnode "(\S+)" \S+ \S+ (-?\d+) (-?\d+)', res.read_text(), re.M):
        label, _, rest = node.partition(".")
        if label in ports:
            out[f"{ports[label]}__{label}{rest}" if rest else ports[label]] = (int(x) * UNIT_NM, int(y) * UNIT_NM)
    return out


def classify(name: str, pair) -> tuple[dict[str, str], float]:
    """Each resistor as comb or cell; and the combs' sheet resistance along x, as extracted."""
    placed, _ = pair._layout(None)
    combs = [placed[net] for net in ("S", "MID", "D")]
    where = nodes(name)

    def in_comb(node):
        if node not in where:
            return False
        x, y = where[node]
        return any(x0 - 10 <= x <= x1 + 10 and y0 - 10 <= y <= y1 + 10 for x0, y0, x1, y1 in combs)

    kind, sheets = {}, []
    for line in (study.ROOT / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
        m = re.match(r"(R\S+) (\S+) (\S+) (\S+)$", line)
        if not m:
            continue
        a, b = m.group(2), m.group(3)
        kind[m.group(1)] = "comb" if in_comb(a) and in_comb(b) else "cell"

        # a run along a comb: resistance times the comb's width over the run's length
        if kind[m.group(1)] == "comb" and a in where and b in where:
            (xa, ya), (xb, yb) = where[a], where[b]
            if ya == yb and abs(xb - xa) > 1000:
                sheets.append(float(m.group(4)) * pair.comb_nm / abs(xb - xa))
    return kind, statistics.median(sheets) if sheets else float("nan")


def scaled_deck(name: str, pair, scale) -> str:
    """The on-resistance deck with every resistor multiplied by SCALE(name, net)."""
    text = []
    for line in (study.ROOT / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
        m = re.match(r"(R\S+) (\S+) (\S+) (\S+)$", line)
        if m:
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {float(m.group(4)) * scale(m.group(1), m.group(2).split('__')[0]):g}"
        text.append(line)
    folder = study.STUDY / "parts" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text("\n".join(text) + "\n")
    return study.ron_deck(name, pair).replace(str(study.ROOT / "build" / "extracted" / f"{name}.spice"),
                                               str(folder / f"{name}.spice"))


def split(name: str, pair) -> dict:
    kind, sheet = classify(name, pair)

    # the extraction runs a comb's current along its metal1 alone; the strap's layers in parallel
    # have this sheet resistance (the typical values of the kit's Magic file, as in wicpa.tech)
    stack = 1 / sum(1 / tech.METALS[layer]["ohm_sq"] for layer in pair.strap_layers)
    off = 1e-6
    runs = {
        "ron_ohm": lambda r, net: 1.0,
        "shorted_ohm": lambda r, net: off,
        "S_ohm": lambda r, net: 1.0 if net == "S" else off,
        "mid_ohm": lambda r, net: 1.0 if net == "mid" else off,
        "D_ohm": lambda r, net: 1.0 if net == "D" else off,
        "ideal_combs_ohm": lambda r, net: off if kind[r] == "comb" else 1.0,
        "stack_combs_ohm": lambda r, net: stack / sheet if kind[r] == "comb" else 1.0,
    }
    folder = study.STUDY / "parts" / name
    got = {key: study.ngspice(scaled_deck(name, pair, scale), folder, key)["ron_ohm"] for key, scale in runs.items()}
    row = {"cell": name, "comb_sheet_ohm_sq": f"{sheet:.4f}"}
    for key, value in got.items():
        row[key] = f"{value - got['shorted_ohm'] if key in ('S_ohm', 'mid_ohm', 'D_ohm') else value:.3f}"
    row["wiring_ohm"] = f"{got['ron_ohm'] - got['shorted_ohm']:.3f}"
    return row


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--csv", default=str(study.HERE / "parts.csv"))
    args = ap.parse_args()
    pairs = {}
    for name, finger, subarrays, strap in study.points():
        if args.cells and name not in args.cells:
            continue
        if not (study.ROOT / "build" / "extracted" / f"{name}.spice").is_file():
            continue
        pairs[name] = study.CascodePair(**study.params(finger, subarrays, strap))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda n: split(n, pairs[n]), pairs))
    with open(args.csv, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{row[k]}" for k in FIELDS), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
