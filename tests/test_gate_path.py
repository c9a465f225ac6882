"""gate_path on stand-in pairs whose gates are a known resistance in series with a capacitance."""

from decks import run_deck

PAIRS = """
.param vdd = 1.5
.subckt cas_400_760 D G GC S B
R1 G g1 18
C1 g1 S 0.7p
R2 GC gc1 5
C2 gc1 S 2p
.ends
.subckt cas_400_760_gl D G GC S B
R1 G g1 12
C1 g1 S 0.7p
R2 GC gc1 5.5
C2 gc1 D 2p
.ends
"""


def test_series_resistance_is_read(tmp_path):
    # a series R C at f0 is R + 1 / (j w C): its real part is R whatever C is
    fig = run_deck(tmp_path, "gate_path.sp", PAIRS)
    assert abs(fig["rg_cas_400_760_ohm"] - 18) < 1e-6
    assert abs(fig["rgc_cas_400_760_ohm"] - 5) < 1e-6
    assert abs(fig["rg_cas_400_760_gl_ohm"] - 12) < 1e-6
    assert abs(fig["rgc_cas_400_760_gl_ohm"] - 5.5) < 1e-6


def test_a_missing_pair_prints_no_figure(tmp_path):
    said = []
    fig = run_deck(tmp_path, "gate_path.sp", PAIRS.replace("cas_400_760_gl D", "cas_other D"), said)
    assert "rg_cas_400_760_gl_ohm" not in fig
