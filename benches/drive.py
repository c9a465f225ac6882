"""Figures of drive.sp's per-period table: bias time constants and G's levels, in the units printed."""

import math
import sys
from pathlib import Path

import post
from settle import LEAST_PERIODS, time_constant


class DriveError(Exception):
    pass


COLUMNS = ["period", "n1", "vdrv", "gmin", "gmax"]


def read_table(path: Path) -> tuple[float, int, list[dict[str, float]]]:
    """drive.txt: 'vdd V', 'measured FIRST END', the header line, then one row a period from 0.
    Returns vdd, the first measured period and the rows; periods FIRST to END - 1 are measured."""
    if not path.is_file():
        raise DriveError(f"no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "vdd" or lines[1][0] != "measured" or lines[2] != COLUMNS:
        raise DriveError(f"{path.name}: expected 'vdd', 'measured' and '{' '.join(COLUMNS)}' lines first")
    try:
        vdd = float(lines[0][1])
        first, end = int(lines[1][1]), int(lines[1][2])
    except (IndexError, ValueError):
        raise DriveError(f"{path.name}: the vdd or measured line is not numbers") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise DriveError(f"{path.name}: vdd {vdd} is not a supply")
    rows = post.period_rows(lines[3:], 4, COLUMNS, path.name, DriveError)
    if len(rows) != end or not 0 < first < end:
        raise DriveError(f"{path.name}: {len(rows)} periods, the measured line says {first} to {end}")
    if first < LEAST_PERIODS:
        raise DriveError(f"{path.name}: {first} periods before the window, at least {LEAST_PERIODS} needed")
    return vdd, first, rows


def levels(vdd: float, window: list[dict[str, float]]) -> tuple[float, float]:
    """G's worst period in the window: how far its lowest peak stays under vdd, and its highest
    trough above VSS, both in mV."""
    high = min(row["gmax"] for row in window)
    low = max(row["gmin"] for row in window)
    return 1e3 * (vdd - high), 1e3 * low


def figures(folder: Path) -> list[tuple[str, float]]:
    vdd, first, rows = read_table(folder / "drive.txt")
    tau = {name: time_constant([row[name] for row in rows]) for name in ("n1", "vdrv")}
    high_mv, low_mv = levels(vdd, rows[first:])
    return [("tau_n1_periods", tau["n1"]), ("tau_vdrv_periods", tau["vdrv"]),
            ("tau_periods", max(tau.values())), ("ghigh_mv", high_mv), ("glow_mv", low_mv)]


def main(argv: list[str]) -> int:
    return post.main(argv, "drive.py", figures, DriveError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
