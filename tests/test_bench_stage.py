"""The tran and rest benches on stand-in stages whose figures follow from the comments' arithmetic."""

import math
import re

import pytest

from decks import run_deck

HEADER = ".param vdd = 1.5\n.param f0 = 2.44e9\n.param qind = 30\n"

# L0 = 2 x 50 / (2 pi 2.44e9) = 6.5227 nH, X0 = 100 ohm at f0 and 200 ohm at 2 f0, R0 = X0 / 30
X0 = 2.0 * 50
R0 = X0 / 30


def divider(harmonic: int) -> float:
    # |v(load) / v(OUT)| through L0 + R0 into 50 ohm
    return 50 / abs(complex(50 + R0, harmonic * X0))


def stand_in(out="sin(0 2 {f0})", second="0", mim=None):
    mim = {"csm": 0.2, "c0m": 3.0, "gc": 2.0, "pa": 1.0, "gb": 0.5, "pb": 0.1, **(mim or {})}
    return f"""
.subckt stand_in_driver G GC VSS
Vn1 n1 VSS 0
Vpa pa VSS {mim['pa']}
Vgb gb VSS {mim['gb']}
Vpb pb VSS {mim['pb']}
Vg G VSS 0
Vgc GC VSS {mim['gc']}
.ends
.subckt classe_stage RFIN EN VDD DRAIN OUT VSS
Xdrv G GC VSS stand_in_driver
Rdrain DRAIN VSS 100
Rdriver VDD VSS 500
Vout OUT o2 {out}
Vout2 o2 VSS {second}
Vmid MID VSS sin(0.8 0.5 {{f0}})
Vcsm CSM VSS {mim['csm']}
Vc0m C0M VSS {mim['c0m']}
.ends
"""


def run(tmp_path, bench: str, stub: str, said: list | None = None) -> dict:
    return run_deck(tmp_path, bench, HEADER + stub, said)


def test_tran_figures_of_a_known_output(tmp_path):
    fig = run(tmp_path, "tran.sp", stand_in())
    # load: 2 V x 50 / |53.333 + j100| = 0.88235 V, Pout = 0.88235^2 / 100 = 7.7855 mW = 8.913 dBm
    pout_w = (2 * divider(1)) ** 2 / 100
    assert fig["pout_dbm"] == pytest.approx(10 * math.log10(pout_w / 1e-3), abs=0.01)
    # second method: rms over the whole window, the same for a pure fundamental
    assert fig["pout_total_dbm"] == pytest.approx(fig["pout_dbm"], abs=0.3)
    assert fig["pout_total_dbm"] == pytest.approx(fig["pout_dbm"], abs=0.01)
    # stage: 1.5 V into 100 ohm + Rf (2 pi 2.44e9 x 3.45 nH / 30 = 1.7631 ohm): 22.110 mW
    rf = 2 * math.pi * 2.44e9 * 3.45e-9 / 30
    pstage = 1.5 * 1.5 / (100 + rf)
    assert fig["pstage_mw"] == pytest.approx(1e3 * pstage, rel=1e-3)
    # driver: 1.5 V into 500 ohm, 4.5 mW
    assert fig["pdriver_mw"] == pytest.approx(4.5, rel=1e-3)
    assert fig["de_pct"] == pytest.approx(100 * pout_w / pstage, rel=2e-3)
    # Pin = -3 dBm = 0.50119 mW, counted against the gain
    assert fig["pae_pct"] == pytest.approx(100 * (pout_w - 0.50119e-3) / (pstage + 4.5e-3), rel=2e-3)
    # MID: 0.8 + 0.5 sin; DRAIN: 1.5 x 100 / 101.763 = 1.47401 V
    assert fig["vds_sw_max"] == pytest.approx(1.3, abs=1e-3)
    assert fig["vds_cas_max"] == pytest.approx(1.5 * 100 / (100 + rf) - 0.3, abs=2e-3)
    # largest unit: C0M to OUT, |3 - 2 sin| up to 5 V
    assert fig["vmim_max"] == pytest.approx(5.0, abs=2e-3)
    assert fig["settle_db"] < 1e-3


def test_tran_second_harmonic_and_total_power(tmp_path):
    fig = run(tmp_path, "tran.sp", stand_in(second="sin(0 0.2 {2 * f0})"))
    # h2 = 0.2 x |50 / (53.333 + j200)| / (2 x 0.44118) = 0.2 x 0.24163 / 0.88235 = 0.054770: -25.23 dBc
    ratio = 0.2 * divider(2) / (2 * divider(1))
    assert fig["h2_dbc"] == pytest.approx(20 * math.log10(ratio), abs=0.02)
    # total = fundamental x (1 + ratio^2)
    assert fig["pout_total_dbm"] - fig["pout_dbm"] == pytest.approx(10 * math.log10(1 + ratio**2), abs=0.01)


@pytest.mark.parametrize("unit, level, expected", [
    ("gc", 6.0, 6.0),      # cascode gate decoupling
    ("csm", 5.5, 5.5),     # shunt stack's lower unit
    ("pb", -5.2, 5.7),     # doubler's second unit: GB at 0.5 V, PB at -5.2 V
])
def test_vmim_max_picks_the_largest_unit(tmp_path, unit, level, expected):
    fig = run(tmp_path, "tran.sp", stand_in(mim={unit: level}))
    assert fig["vmim_max"] == pytest.approx(expected, abs=2e-3)


def test_vmim_max_in_both_orders(tmp_path):
    low = run(tmp_path, "tran.sp", stand_in(mim={"gc": 5.2, "pa": 5.6}))
    high = run(tmp_path, "tran.sp", stand_in(mim={"gc": 5.6, "pa": 5.2}))
    # G at 0: 5.6 V across the doubler's first unit in one order, the gate decoupling in the other
    assert low["vmim_max"] == pytest.approx(5.6, abs=2e-3)
    assert high["vmim_max"] == pytest.approx(5.6, abs=2e-3)


def test_tran_with_a_missing_probe_prints_no_figure(tmp_path):
    stub = stand_in().replace("Vcsm CSM VSS", "Vcsx CSX VSS")
    said = []
    fig = run(tmp_path, "tran.sp", stub, said)
    # ngspice says so, which voids the run in signoff
    assert "vmim_max" not in fig
    assert re.search(r"^Error", said[0], re.M)


REST_STUB = """
.subckt classe_stage RFIN EN VDD DRAIN OUT VSS
Rdrain DRAIN VSS 150k
Rtop VDD G 29k
Rbottom G VSS 1k
Rdriver VDD VSS 10k
.ends
"""


def test_rest_figures_of_known_resistors(tmp_path):
    fig = run(tmp_path, "rest.sp", REST_STUB)
    # 1.5 V / 150 kohm = 10 uA; G = 1.5 V x 1 / 30 = 50 mV; driver 1.5 / 30k + 1.5 / 10k = 200 uA
    assert fig["idrain_ua"] == pytest.approx(10.0, rel=1e-4)
    assert fig["vg_rest_mv"] == pytest.approx(50.0, rel=1e-4)
    assert fig["idriver_ua"] == pytest.approx(200.0, rel=1e-4)


def test_rest_with_no_gate_prints_no_figure(tmp_path):
    fig = run(tmp_path, "rest.sp", REST_STUB.replace(" G ", " GX ").replace("\nRbottom G", "\nRbottom GX"))
    assert "vg_rest_mv" not in fig
