"""runs/driver-power: the bound search's score and the hand calculation's reading of the pair's wiring."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs" / "driver-power"))
import bound  # noqa: E402
import hand  # noqa: E402
import study  # noqa: E402

GOOD = {"pdrv_mw": 4.0, "duty_pct": 60.0, "trise_ps": 100.0, "tfall_ps": 60.0, "ghigh_mv": 20.0}


def results(**changes):
    """One run a corner of bound.CORNERS, each within every limit, with CHANGES at some corners."""
    out = []
    for corner in bound.CORNERS:
        r = dict(GOOD, pdrv_mw=4.0 if corner == bound.POWER else 2.0)
        r.update(changes.get(corner, {}))
        out.append(r)
    return out


def test_within_every_limit_costs_the_power():
    assert bound.score(results()) == (4.0, 4.0, 0.0)


@pytest.mark.parametrize("figure, inside, outside", [
    ("duty_pct", 76.9, 77.1), ("duty_pct", 48.1, 47.9), ("trise_ps", 139.9, 140.1), ("tfall_ps", 74.9, 75.1),
])
def test_just_past_each_limit(figure, inside, outside):
    assert bound.score(results(ss_lv_cold={figure: inside}))[2] == 0
    assert bound.score(results(ss_lv_cold={figure: outside}))[2] > 0


def test_g_level_is_held_tighter_at_the_hot_low_supply_corners():
    assert bound.score(results(ss_lv_hot={"ghigh_mv": 60.5}))[2] > 0
    assert bound.score(results(ss_lv_cold={"ghigh_mv": 60.5}))[2] == 0
    assert bound.score(results(ss_lv_cold={"ghigh_mv": 150.5}))[2] > 0


def test_power_is_read_at_its_corner_in_both_orders():
    # a larger power elsewhere must not be taken, nor a smaller one
    assert bound.score(results(ss_lv_hot={"pdrv_mw": 9.0}))[1] == 4.0
    assert bound.score(results(ff_lv_hot={"pdrv_mw": 1.0}, ss_lv_hot={"pdrv_mw": 3.0}))[1] == 1.0


def test_a_missing_figure_fails():
    runs = results()
    del runs[bound.CORNERS.index("ss_lv_cold")]["duty_pct"]
    assert bound.score(runs)[2] >= 5
    runs = results()
    del runs[bound.CORNERS.index(bound.POWER)]["pdrv_mw"]
    assert bound.score(runs)[1] == 99


def test_gate_wiring_splits_mid_from_the_rest(tmp_path, monkeypatch):
    pair = tmp_path / "pair.spice"
    pair.write_text(".subckt p D G GC S B\nCw1 B G 1e-15\nCw2 G mid 2e-15\nCw3 S G 4e-15\nCw4 D S 8e-15\n.ends\n")
    monkeypatch.setattr(study, "PAIR", pair)
    assert hand.gate_wiring() == (pytest.approx(2e-15), pytest.approx(5e-15))


def test_gate_wiring_of_a_garbled_netlist_fails(tmp_path, monkeypatch):
    pair = tmp_path / "pair.spice"
    pair.write_text("this is no netlist\n")
    monkeypatch.setattr(study, "PAIR", pair)
    with pytest.raises(SystemExit, match="no capacitance on G"):
        hand.gate_wiring()
