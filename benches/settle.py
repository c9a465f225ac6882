"""Time constants of the driver's bias nodes from settle.sp's per-period means, in carrier periods."""

import math
import sys
from pathlib import Path

import post

LEAST_PERIODS = 10
TAIL = 5            # periods averaged for the final value
FLOOR_V = 1e-3      # a step smaller than this moves nothing that the stage sees


class SettleError(Exception):
    pass


def read_means(path: Path) -> dict[str, list[float]]:
    """Columns of settle.txt by name: a header 'period n1 vdrv', then one row a period from 0."""
    if not path.is_file():
        raise SettleError(f"no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "period":
        raise SettleError(f"{path.name}: no header line starting with 'period'")
    names = lines[0][1:]
    if not names:
        raise SettleError(f"{path.name}: no node columns")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"{path.name} line {number}: not numbers: {' '.join(fields)}") from None
        if len(values) != len(names) + 1 or not all(math.isfinite(v) for v in values):
            raise SettleError(f"{path.name} line {number}: expected {len(names) + 1} finite numbers")
        if values[0] != number - 2:
            raise SettleError(f"{path.name} line {number}: period {values[0]:g}, expected {number - 2}")
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if len(lines) - 1 < LEAST_PERIODS:
        raise SettleError(f"{path.name}: {len(lines) - 1} periods, at least {LEAST_PERIODS} needed")
    return columns


def time_constant(means: list[float]) -> float:
    """Periods until the mean is within 1/e of its first step from the final value (the mean of
    the last TAIL periods), between periods by straight lines.  A mean still moving over the last
    TAIL periods by a twentieth of that step has not settled: the figure is then the window.  A
    first step under FLOOR_V has nothing to settle: 0."""
    final = sum(means[-TAIL:]) / TAIL
    start = abs(means[0] - final)
    if start < FLOOR_V:
        return 0.0
    if max(means[-TAIL:]) - min(means[-TAIL:]) > start / 20:
        return float(len(means))
    for k in range(1, len(means)):
        now, before = abs(means[k] - final), abs(means[k - 1] - final)
        if now < start / math.e:
            return k - 1 + (before - start / math.e) / (before - now)
    return float(len(means))


def figures(folder: Path) -> list[tuple[str, float]]:
    columns = read_means(folder / "settle.txt")
    out = [(f"tau_{name}_periods", time_constant(means)) for name, means in columns.items()]
    out.append(("tau_periods", max(value for _, value in out)))
    return out


def main(argv: list[str]) -> int:
    return post.main(argv, "settle.py", figures, SettleError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
