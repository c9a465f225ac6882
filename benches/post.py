"""What every post script shares: the run folder from the argument or SIGNOFF_DIR, figures printed as name = number."""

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
