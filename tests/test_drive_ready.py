"""benches/drive.py and benches/ready.py: G's levels and the soft start's length from known tables, and bad inputs."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drive  # noqa: E402
import ready  # noqa: E402


def drive_table(rows, vdd=1.35, first=20, end=None):
    end = len(rows) if end is None else end
    lines = [f"vdd {vdd}", f"measured {first} {end}", "period n1 vdrv gmin gmax"]
    lines += [f"{k} {n1} {vdrv} {low} {high}" for k, (n1, vdrv, low, high) in enumerate(rows)]
    return "\n".join(lines) + "\n"


def settled_rows(periods=30, low=-0.02, high=1.33, tau=1.5):
    return [(0.6 + 0.05 * math.exp(-k / tau), 1.33, low, high) for k in range(periods)]


def test_levels_of_a_steady_window(tmp_path):
    (tmp_path / "drive.txt").write_text(drive_table(settled_rows()))
    figures = dict(drive.figures(tmp_path))
    assert figures["ghigh_mv"] == pytest.approx(20.0)
    assert figures["glow_mv"] == pytest.approx(-20.0)
    assert figures["tau_periods"] == pytest.approx(1.5, rel=0.15)


@pytest.mark.parametrize("where", [20, 29])
def test_the_worst_period_sets_the_level_wherever_it_lies(tmp_path, where):
    rows = settled_rows()
    rows[where] = (rows[where][0], 1.33, 0.07, 1.26)
    (tmp_path / "drive.txt").write_text(drive_table(rows))
    figures = dict(drive.figures(tmp_path))
    assert figures["ghigh_mv"] == pytest.approx(90.0)
    assert figures["glow_mv"] == pytest.approx(70.0)


def test_periods_before_the_window_do_not_count(tmp_path):
    rows = settled_rows()
    rows[19] = (rows[19][0], 1.33, 0.5, 0.9)
    (tmp_path / "drive.txt").write_text(drive_table(rows))
    assert dict(drive.figures(tmp_path))["ghigh_mv"] == pytest.approx(20.0)


def test_just_past_the_weak_corner_row_reads_past_it(tmp_path):
    # the row is at most 60 mV: a peak 61 mV under vdd must read over it
    (tmp_path / "drive.txt").write_text(drive_table(settled_rows(high=1.35 - 0.061)))
    assert dict(drive.figures(tmp_path))["ghigh_mv"] > 60


def test_the_slower_bias_node_sets_the_time_constant_in_both_orders(tmp_path):
    fast = [0.6 + 0.05 * math.exp(-k / 1.0) for k in range(30)]
    slow = [1.3 + 0.05 * math.exp(-k / 3.0) for k in range(30)]
    for n1, vdrv in ((fast, slow), (slow, fast)):
        rows = [(a, b, -0.02, 1.33) for a, b in zip(n1, vdrv)]
        (tmp_path / "drive.txt").write_text(drive_table(rows))
        assert dict(drive.figures(tmp_path))["tau_periods"] == pytest.approx(3.0, rel=0.15)


@pytest.mark.parametrize("text, says", [
    (None, "no "),
    ("", "expected 'vdd'"),
    ("vdd x\nmeasured 20 30\nperiod n1 vdrv gmin gmax\n", "not numbers"),
    (drive_table(settled_rows()).replace("\n25 ", "\n25 nan "), "finite numbers"),
    (drive_table(settled_rows()).replace("\n25 ", "\n26 "), "expected 25"),
    (drive_table(settled_rows(), end=31), "the measured line says"),
    (drive_table(settled_rows(), first=5), "at least 10"),
    (drive_table(settled_rows(), vdd=0), "not a supply"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "drive.txt").write_text(text)
    with pytest.raises(drive.DriveError, match=says):
        drive.figures(tmp_path)


def ready_table(swings, held=0.0001, low=5, vcas=None):
    lines = [f"ready {low}", "period gmin gmax vcas"]
    for k in range(low):
        lines.append(f"{k} {-held} {held} 0.01")
    for k, swing in enumerate(swings):
        peak = 3.0 if vcas is None else vcas[k]
        lines.append(f"{low + k} -0.02 {swing - 0.02} {peak}")
    return "\n".join(lines) + "\n"


def linear(periods_to_full, total=40, full=1.35):
    return [min(full, full * (k + 1) / periods_to_full) for k in range(total)]


def test_linear_ramp_reads_its_length(tmp_path):
    # swing k = 1.35 (k + 1) / 10: 10 % at k = 0, 90 % at k = 8, so 8 periods
    (tmp_path / "ready.txt").write_text(ready_table(linear(10)))
    figures = dict(ready.figures(tmp_path))
    assert figures["ramp_periods"] == pytest.approx(8.0, abs=0.05)
    assert figures["g_ready_low_mv"] == pytest.approx(0.1)


def test_just_under_the_row_reads_under_it(tmp_path):
    # the row is at least 6 periods: a ramp that reaches full swing in 7 periods reads 5.6
    (tmp_path / "ready.txt").write_text(ready_table(linear(7)))
    assert dict(ready.figures(tmp_path))["ramp_periods"] < 6


def test_a_step_reads_under_one_period(tmp_path):
    (tmp_path / "ready.txt").write_text(ready_table([1.35] * 40))
    assert dict(ready.figures(tmp_path))["ramp_periods"] < 1


def test_a_swing_that_never_grows_reads_under_the_row(tmp_path):
    # a driver that stays dead after READY has a flat, tiny swing: no ramp, so the row fails
    (tmp_path / "ready.txt").write_text(ready_table([0.01] * 40))
    assert dict(ready.figures(tmp_path))["ramp_periods"] < 6


def test_g_while_ready_is_low_just_past_the_row(tmp_path):
    (tmp_path / "ready.txt").write_text(ready_table(linear(10), held=0.051))
    assert dict(ready.figures(tmp_path))["g_ready_low_mv"] > 50


def test_highest_drain_peak_after_ready_in_both_orders(tmp_path):
    early = [4.5] + [3.5] * 39
    late = [3.5] * 39 + [4.5]
    for vcas, settled in ((early, 3.5), (late, 4.5)):
        (tmp_path / "ready.txt").write_text(ready_table(linear(10), vcas=vcas))
        figures = dict(ready.figures(tmp_path))
        assert figures["vcas_start_v"] == pytest.approx(4.5)
        assert figures["vcas_settled_v"] == pytest.approx(settled)


@pytest.mark.parametrize("text, says", [
    (None, "no "),
    ("period gmin gmax vcas\n", "expected a 'ready' line"),
    ("ready x\nperiod gmin gmax vcas\n", "not a number"),
    (ready_table(linear(10)).replace("\n9 ", "\n9 x "), "not numbers"),
    (ready_table(linear(10)).replace("\n9 ", "\n10 "), "expected 9"),
    (ready_table(linear(10)[:6]), "too few"),
    (ready_table(linear(60)), "has not settled"),
])
def test_missing_or_garbled_ready_table_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "ready.txt").write_text(text)
    with pytest.raises(ready.ReadyError, match=says):
        ready.figures(tmp_path)


@pytest.mark.parametrize("script", ["drive.py", "ready.py"])
def test_scripts_fail_without_their_table(tmp_path, script):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "no " in run.stderr
