"""The switch_ron bench's arithmetic, on stand-in resistors of known value (a second calculation).

The cells and the kit's devices are replaced by resistors between drain and source:
each bare reference device is 100 ohm a unit (m units in parallel), each cell a known
resistance, so ron and the wiring share follow from the arithmetic in the comments.
A swapped ratio or sign, or a factor of 2, fails.
"""

import re
import subprocess
from pathlib import Path

BENCH = Path(__file__).parents[1] / "benches" / "switch_ron.sp"

STUBS = """
.param vdd = 1.5
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
R1 d s 100
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 100
.ends
.subckt sw_thin_nf4 D G S B
R1 D S 30
.ends
.subckt sw_thin_nf40 D G S B
R1 D S 2.5
.ends
.subckt sw_thick_nf4 D G S B
R1 D S 25
.ends
.subckt sw_thick_nf48 D G S B
R1 D S 4
.ends
"""


def run_bench(tmp_path, stubs=STUBS):
    deck = BENCH.read_text().splitlines()
    deck.insert(1, stubs)
    deck.insert(deck.index(".control") + 1, "set num_threads=1")
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}, timeout=120)
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))


def test_known_resistances(tmp_path):
    fig = run_bench(tmp_path)
    # references: 100 ohm / m: 25, 2.5, 25 and 2.0833 ohm
    assert abs(fig["ron_sw_thin_nf4_ohm"] - 30) < 1e-3
    assert abs(fig["ron_sw_thin_nf40_ohm"] - 2.5) < 1e-4
    assert abs(fig["ron_sw_thin_nf4_wiring_pct"] - 20) < 1e-2        # 30 / 25 - 1
    assert abs(fig["ron_sw_thin_nf40_wiring_pct"] - 0) < 1e-2        # equal to its reference
    assert abs(fig["ron_sw_thick_nf4_wiring_pct"] - 0) < 1e-2
    assert abs(fig["ron_sw_thick_nf48_wiring_pct"] - 92) < 1e-2      # 4 / (100 / 48) - 1


def test_missing_cell_prints_no_figure(tmp_path):
    # a bench whose cell is missing must not print a plausible figure
    fig = run_bench(tmp_path, STUBS.replace("sw_thin_nf4 D G S B", "sw_other D G S B"))
    assert "ron_sw_thin_nf4_ohm" not in fig
