"""switch_ron and stack_ron on stand-in resistors of known value."""

# Each bare reference device is 100 ohm a unit (m units in parallel) and each cell a known
# resistance, so ron and the wiring share follow from the arithmetic in the comments.  A swapped
# ratio or sign, or a factor of 2, fails.

from decks import run_deck

DEVICES = """
.param vdd = 1.5
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
R1 d s 100
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 100
.ends
"""

SWITCHES = DEVICES + """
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
.subckt sw_thin_nf40_m3 D G S B
R1 D S 3
.ends
"""

PAIRS = DEVICES + """
.subckt cas_40_80 D G GC S B
R1 D S 25
.ends
.subckt cas_400_760 D G GC S B
R1 D S 1.5
.ends
.subckt cas_400_760_gl D G GC S B
R1 D S 2.5
.ends
"""


def test_switch_ron_of_known_resistances(tmp_path):
    fig = run_deck(tmp_path, "switch_ron.sp", SWITCHES)
    # references: 100 ohm / m: 25, 2.5, 25, 2.0833 and 2.5 ohm
    assert abs(fig["ron_sw_thin_nf4_ohm"] - 30) < 1e-3
    assert abs(fig["ron_sw_thin_nf40_ohm"] - 2.5) < 1e-4
    assert abs(fig["ron_sw_thin_nf4_wiring_pct"] - 20) < 1e-2        # 30 / 25 - 1
    assert abs(fig["ron_sw_thin_nf40_wiring_pct"] - 0) < 1e-2        # equal to its reference
    assert abs(fig["ron_sw_thick_nf4_wiring_pct"] - 0) < 1e-2
    assert abs(fig["ron_sw_thick_nf48_wiring_pct"] - 92) < 1e-2      # 4 / (100 / 48) - 1
    assert abs(fig["ron_sw_thin_nf40_m3_wiring_pct"] - 20) < 1e-2    # 3 / 2.5 - 1


def test_stack_ron_of_known_resistances(tmp_path):
    fig = run_deck(tmp_path, "stack_ron.sp", PAIRS)
    # references in series: 100 / 8 + 100 / 16 = 18.75 ohm; 100 / 80 + 100 / 152 = 1.90789 ohm
    assert abs(fig["ron_cas_40_80_ohm"] - 25) < 1e-3
    assert abs(fig["ron_cas_40_80_wiring_pct"] - 33.333) < 1e-2      # 25 / 18.75 - 1
    assert abs(fig["ron_cas_400_760_ohm"] - 1.5) < 1e-4
    assert abs(fig["ron_cas_400_760_wiring_pct"] + 21.379) < 1e-2    # 1.5 / 1.90789 - 1, below its reference
    # the redrawn pair against the same reference
    assert abs(fig["ron_cas_400_760_gl_ohm"] - 2.5) < 1e-4
    assert abs(fig["ron_cas_400_760_gl_wiring_pct"] - 31.034) < 1e-2  # 2.5 / 1.90789 - 1


def test_missing_cell_prints_no_figure(tmp_path):
    # a bench whose cell is missing must not print a plausible figure
    fig = run_deck(tmp_path, "switch_ron.sp", SWITCHES.replace("sw_thin_nf4 D G S B", "sw_other D G S B"))
    assert "ron_sw_thin_nf4_ohm" not in fig
    fig = run_deck(tmp_path, "stack_ron.sp", PAIRS.replace("cas_40_80 D G GC S B", "cas_other D G GC S B"))
    assert "ron_cas_40_80_ohm" not in fig
