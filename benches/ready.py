"""Figures of ready.sp's per-period table: G while READY is low, and the soft start's length."""

import sys
from pathlib import Path

import post

TAIL = 5            # periods averaged for G's settled swing
SETTLED = 0.05      # the tail's swings must lie within this share of their mean
COLUMNS = ["period", "gmin", "gmax", "vcas"]


class ReadyError(Exception):
    pass


def read_table(path: Path) -> tuple[int, list[dict[str, float]]]:
    """ready.txt: 'ready N' (READY rises at the end of period N - 1), the header line, then one
    row a period from 0."""
    if not path.is_file():
        raise ReadyError(f"no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "ready" or lines[1] != COLUMNS:
        raise ReadyError(f"{path.name}: expected a 'ready' line and '{' '.join(COLUMNS)}' first")
    try:
        low = int(float(lines[0][1]))
    except (IndexError, ValueError):
        raise ReadyError(f"{path.name}: the ready line is not a number") from None
    rows = post.period_rows(lines[2:], 3, COLUMNS, path.name, ReadyError)
    if low < 1 or len(rows) < low + 2 * TAIL:
        raise ReadyError(f"{path.name}: {len(rows)} periods with READY low for {low}: too few")
    return low, rows


def crossing(swings: list[float], level: float) -> float:
    """First fractional period at which SWINGS reaches LEVEL, by a straight line from the period
    before; swings[0] is the last period with READY low."""
    for k in range(1, len(swings)):
        if swings[k] >= level:
            before = swings[k - 1]
            return k - 1 + (level - before) / (swings[k] - before) if swings[k] > before else float(k)
    raise ReadyError(f"G's swing never reaches {level:.3g} V")


def ramp(swings: list[float]) -> float:
    """Periods for G's swing to go from 10 to 90 % of its settled value (the mean of the last
    TAIL periods), which must no longer move by more than SETTLED of it."""
    tail = swings[-TAIL:]
    final = sum(tail) / TAIL
    if final <= 0 or max(tail) - min(tail) > SETTLED * final:
        raise ReadyError(f"G's swing has not settled: its last {TAIL} periods run from {min(tail):.3g} to "
                         f"{max(tail):.3g} V")
    return crossing(swings, 0.9 * final) - crossing(swings, 0.1 * final)


def figures(folder: Path) -> list[tuple[str, float]]:
    low, rows = read_table(folder / "ready.txt")
    held = max(row["gmax"] for row in rows[:low])
    swings = [row["gmax"] - row["gmin"] for row in rows[low - 1:]]
    after = rows[low:]
    return [("g_ready_low_mv", 1e3 * held), ("ramp_periods", ramp(swings)),
            ("vcas_start_v", max(row["vcas"] for row in after)),
            ("vcas_settled_v", max(row["vcas"] for row in after[-TAIL:]))]


def main(argv: list[str]) -> int:
    return post.main(argv, "ready.py", figures, ReadyError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
