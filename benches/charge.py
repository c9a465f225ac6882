"""Drain charge and effective capacitance from pair_charge's waveform files."""

import math
import re
import sys
from pathlib import Path

import post

LEAST_POINTS = 3


class WaveformError(Exception):
    pass


def read_waveform(path: Path) -> tuple[list[float], list[float], list[float]]:
    """Time, ramp current and drain voltage from a wrdata file with a header line."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path.name}: empty")

    # columns
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path.name}: no header line starting with 'time'")
    current = [k for k, name in enumerate(header) if name.lower().startswith("i(") or name.lower().endswith("#branch")]
    voltage = [k for k, name in enumerate(header) if name.lower().startswith("v(")]
    if len(current) != 1:
        raise WaveformError(f"{path.name}: expected one current column, header is '{lines[0].strip()}'")
    if len(voltage) != 1:
        raise WaveformError(f"{path.name}: no drain voltage column, so the ramp's top is unknown")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path.name} line {number}: not numbers: '{line.strip()}'") from None
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path.name} line {number}: expected {len(header)} finite numbers: '{line.strip()}'")
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise WaveformError(f"{path.name}: {len(rows)} points, at least {LEAST_POINTS} needed")

    time = [row[0] for row in rows]
    for k in range(1, len(time)):
        if time[k] <= time[k - 1]:
            raise WaveformError(f"{path.name}: time does not increase at point {k + 1} ({time[k - 1]:g} then {time[k]:g})")
    return time, [row[current[0]] for row in rows], [row[voltage[0]] for row in rows]


def capacitance_pf(path: Path) -> float:
    """Charge drawn from the ramp source over the ramp's swing, in pF."""
    time, current, voltage = read_waveform(path)
    swing = voltage[-1] - voltage[0]
    if swing <= 0:
        raise WaveformError(f"{path.name}: drain voltage does not rise ({voltage[0]:g} to {voltage[-1]:g} V), "
                            "so the ramp's top is unknown")

    # ngspice's current is into the source's + node, so charging the drain reads negative
    charge = -sum((time[k] - time[k - 1]) * (current[k] + current[k - 1]) / 2 for k in range(1, len(time)))
    if charge <= 0:
        raise WaveformError(f"{path.name}: charge {charge:g} C is not positive")
    return charge / swing * 1e12


def figures(folder: Path) -> list[tuple[str, float]]:
    if not folder.is_dir():
        raise WaveformError(f"no folder {folder}")
    files = sorted(folder.glob("charge_*.txt"))
    if not files:
        raise WaveformError(f"no charge_*.txt in {folder}")

    # every file first, so no figure is printed from a set with a bad file
    cdrain, errors = {}, []
    for path in files:
        try:
            cdrain[path.stem.removeprefix("charge_")] = capacitance_pf(path)
        except (WaveformError, OSError) as error:
            errors.append(str(error))

    # pairs and their bare devices
    pairs = sorted(name for name in cdrain if name.startswith("cas_"))
    # a pair is cas_<switch um>_<cascode um>, or a redrawn one with a suffix; its bare devices
    # are bare_<switch um>_<cascode um>
    bare_of = {}
    for pair in pairs:
        sizes = re.fullmatch(r"cas_(\d+)_(\d+)(_[a-z]+)?", pair)
        if not sizes:
            errors.append(f"charge_{pair}.txt: no cascode width in the name (cas_<switch um>_<cascode um>)")
            continue
        bare_of[pair] = f"bare_{sizes.group(1)}_{sizes.group(2)}"
        if bare_of[pair] not in cdrain:
            errors.append(f"charge_{pair}.txt has no bare devices (charge_{bare_of[pair]}.txt)")
    for name in cdrain:
        if name.startswith("bare_") and name not in bare_of.values():
            errors.append(f"charge_{name}.txt has no pair (charge_cas_{name.removeprefix('bare_')}.txt)")
    if errors:
        raise WaveformError("\n".join(errors))

    out = [(f"cdrain_{name}_pf", value) for name, value in sorted(cdrain.items())]
    for pair in pairs:
        cascode_um = int(pair.split("_")[2])
        out.append((f"cwiring_{pair}_pf", cdrain[pair] - cdrain[bare_of[pair]]))
        out.append((f"cdrain_{pair}_per_um_ff", cdrain[pair] * 1e3 / cascode_um))
    return out


def main(argv: list[str]) -> int:
    return post.main(argv, "charge.py", figures, (WaveformError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
