"""What every post script shares: the run folder from the argument or SIGNOFF_DIR, figures printed as name = number."""

import math
import os
import sys
from pathlib import Path


def main(argv: list[str], tool: str, figures, errors) -> int:
    """Prints figures(folder); a failure of type ERRORS prints its reason and exits 1."""
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{tool}: give the run folder as the argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


def period_rows(lines: list[list[str]], start: int, columns: list[str], name: str, error) -> list[dict[str, float]]:
    """A per-period table's rows from LINES (split, the header already read), numbered from
    START in messages: finite numbers in COLUMNS, the first being the period, counted from 0."""
    rows = []
    for number, fields in enumerate(lines, start=start):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{name} line {number}: not numbers: {' '.join(fields)}") from None
        if len(values) != len(columns) or not all(math.isfinite(v) for v in values):
            raise error(f"{name} line {number}: expected {len(columns)} finite numbers")
        if values[0] != len(rows):
            raise error(f"{name} line {number}: period {values[0]:g}, expected {len(rows)}")
        rows.append(dict(zip(columns, values)))
    return rows
