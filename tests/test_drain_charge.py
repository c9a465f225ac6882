"""The drain-charge deck's arithmetic on a linear capacitor of known value (a second calculation)."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parents[1] / "runs/drain-charge/drain_charge.sp"


def run(tmp_path, replace_stack: str) -> dict:
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib"):
            continue
        if line.startswith("XM1"):
            lines.append(replace_stack)
            continue
        if line.startswith("XM2"):
            continue
        lines.append(line.replace("@TEMP@", "27").replace("@VDD@", "1.5").replace("@VGC@", "1.5"))
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}, timeout=120)
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))


def test_linear_capacitor_gives_its_value(tmp_path):
    # 0.5 pF charged to 3.6 x 1.5 V: Q = 2.7 pC, Q / 5.4 V = 0.5 pF; 0.5 pF / 800 um = 0.625 fF/um
    fig = run(tmp_path, "Cx drain 0 0.5p")
    assert fig["cdrain_f"] == pytest.approx(0.5e-12, rel=1e-3)
    assert fig["per_um_f"] == pytest.approx(0.625e-15, rel=1e-3)


def test_no_load_on_drain_gives_no_capacitance(tmp_path):
    fig = run(tmp_path, "Rx drain 0 1e12")
    assert abs(fig["cdrain_f"]) < 1e-15
