"""pair_charge and charge.py on linear capacitors of known value."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from decks import run_deck

CHARGE = Path(__file__).parents[1] / "benches/charge.py"


def charge(folder) -> tuple[int, dict, str]:
    out = subprocess.run([sys.executable, str(CHARGE), str(folder)], capture_output=True, text=True, timeout=60)
    figures = dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    return out.returncode, figures, out.stderr


def ramp_file(folder, name, c_pf, times_ns=(0, 0.1, 0.25, 0.6, 1.0), vtop=5.4, sign=-1, garble=None):
    # a linear capacitor on a 1 ns ramp draws a constant current C vtop / 1 ns
    amps = sign * c_pf * 1e-12 * vtop / 1e-9
    lines = [f" time i(V{name}) v(d_{name})"]
    lines += [f" {t * 1e-9:.8e} {amps:.8e} {vtop * t:.8e}" for t in times_ns]
    if garble is not None:
        lines[garble] = " 2.5e-10 -1.08e-02 1.3.5"
    (Path(folder) / f"charge_{name}.txt").write_text("\n".join(lines) + "\n")


def test_constant_current_into_a_capacitor(tmp_path):
    # 2 pF to 5.4 V in 1 ns: i(V) = -2e-12 * 5.4 / 1e-9 = -10.8 mA (into the + node, so negative)
    # Q = 10.8 mA * 1 ns = 10.8 pC; C = 10.8 pC / 5.4 V = 2 pF (uneven steps, so no step is assumed)
    ramp_file(tmp_path, "cas_10_20", 2.0)
    ramp_file(tmp_path, "bare_10_20", 1.5)
    code, fig, said = charge(tmp_path)
    assert code == 0, said
    assert fig["cdrain_cas_10_20_pf"] == pytest.approx(2.0, rel=1e-6)
    assert fig["cdrain_bare_10_20_pf"] == pytest.approx(1.5, rel=1e-6)
    assert fig["cwiring_cas_10_20_pf"] == pytest.approx(0.5, rel=1e-6)           # 2 - 1.5
    assert fig["cdrain_cas_10_20_per_um_ff"] == pytest.approx(100, rel=1e-6)     # 2000 fF / 20 um


DEVICES = """
.param vdd = 1.5
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 1k
C1 d s 2f
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
C1 d b 5f
.ends
.subckt cas_40_80 D G GC S B
C1 D GC 0.1p
.ends
.subckt cas_400_760 D G GC S B
C1 D S 0.6p
C2 D B 0.4p
.ends
.subckt cas_400_760_gl D G GC S B
C1 D S 0.9p
.ends
"""


def test_deck_on_linear_capacitors(tmp_path):
    run_deck(tmp_path, "pair_charge.sp", DEVICES)
    code, fig, said = charge(tmp_path)
    assert code == 0, said
    # bare: 5 fF a cascode finger, 16 and 152 of them: 0.08 and 0.76 pF
    assert fig["cdrain_bare_40_80_pf"] == pytest.approx(0.08, rel=1e-3)
    assert fig["cdrain_bare_400_760_pf"] == pytest.approx(0.76, rel=1e-3)
    # pairs: 0.1 pF to GC (held by its source) and 0.6 + 0.4 pF to ground
    assert fig["cdrain_cas_40_80_pf"] == pytest.approx(0.1, rel=1e-3)
    assert fig["cdrain_cas_400_760_pf"] == pytest.approx(1.0, rel=1e-3)
    assert fig["cwiring_cas_40_80_pf"] == pytest.approx(0.02, rel=1e-2)          # 0.1 - 0.08
    assert fig["cwiring_cas_400_760_pf"] == pytest.approx(0.24, rel=1e-2)        # 1.0 - 0.76
    assert fig["cdrain_cas_40_80_per_um_ff"] == pytest.approx(1.25, rel=1e-3)    # 100 fF / 80 um
    assert fig["cdrain_cas_400_760_per_um_ff"] == pytest.approx(1.315789, rel=1e-3)  # 1000 fF / 760 um
    # the redrawn pair is held to the same bare devices
    assert fig["cdrain_cas_400_760_gl_pf"] == pytest.approx(0.9, rel=1e-3)
    assert fig["cwiring_cas_400_760_gl_pf"] == pytest.approx(0.14, rel=1e-2)     # 0.9 - 0.76


def test_a_redrawn_pair_shares_its_bare_devices(tmp_path):
    ramp_file(tmp_path, "cas_10_20", 2.0)
    ramp_file(tmp_path, "cas_10_20_gs", 1.8)
    ramp_file(tmp_path, "bare_10_20", 1.5)
    code, fig, said = charge(tmp_path)
    assert code == 0, said
    assert fig["cwiring_cas_10_20_gs_pf"] == pytest.approx(0.3, rel=1e-6)        # 1.8 - 1.5
    assert fig["cwiring_cas_10_20_pf"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("fault, cause", [
    ("missing bare file", "charge_bare_10_20.txt"),
    ("garbled line", "line 3"),
    ("empty folder", "no charge_"),
    ("missing folder", "no folder"),
    ("two points", "2 points"),
    ("time goes back", "time does not increase"),
    ("no voltage column", "ramp's top"),
    ("current of the wrong sign", "not positive"),
    ("pair name without sizes", "no cascode width"),
    ("bare devices of no pair", "has no pair"),
])
def test_bad_input_fails(tmp_path, fault, cause):
    folder = tmp_path
    if fault == "missing bare file":
        ramp_file(folder, "cas_10_20", 2.0)
    elif fault == "garbled line":
        ramp_file(folder, "cas_10_20", 2.0, garble=2)
        ramp_file(folder, "bare_10_20", 1.5)
    elif fault == "missing folder":
        folder = tmp_path / "nowhere"
    elif fault == "two points":
        ramp_file(folder, "bare_10_20", 1.5, times_ns=(0, 1))
    elif fault == "time goes back":
        ramp_file(folder, "bare_10_20", 1.5, times_ns=(0, 0.5, 0.4, 1))
    elif fault == "no voltage column":
        ramp_file(folder, "bare_10_20", 1.5)
        path = folder / "charge_bare_10_20.txt"
        path.write_text("\n".join(" ".join(line.split()[:2]) for line in path.read_text().splitlines()) + "\n")
    elif fault == "current of the wrong sign":
        ramp_file(folder, "bare_10_20", 1.5, sign=1)
    elif fault == "pair name without sizes":
        ramp_file(folder, "cas_10_20_G2", 2.0)
        ramp_file(folder, "bare_10_20", 1.5)
    elif fault == "bare devices of no pair":
        ramp_file(folder, "cas_10_20", 2.0)
        ramp_file(folder, "bare_10_20", 1.5)
        ramp_file(folder, "bare_30_40", 1.5)
    code, fig, said = charge(folder)
    assert code != 0
    assert fig == {}
    assert cause in said
