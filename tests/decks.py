"""Runs a bench deck in ngspice with stand-in cells put in after its title line."""

import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).parents[1] / "benches"


def run_deck(tmp_path, bench: str, stubs: str, said: list | None = None, timeout: int = 300) -> dict:
    """Figures the deck prints as `name = number`; ngspice's output goes into SAID when given."""
    deck = (BENCHES / bench).read_text().splitlines()
    deck.insert(1, stubs)
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}, timeout=timeout)
    if said is not None:
        said.append(out.stdout + out.stderr)
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
