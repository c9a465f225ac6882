"""benches/settle.py: time constants from per-period means of known exponentials, and bad inputs."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402


def means(tau, step=0.03, base=0.65, periods=40):
    return [base + step * math.exp(-k / tau) for k in range(periods)]


@pytest.mark.parametrize("tau", [
    # listed miss: straight lines between period means read a 0.7-period constant about 19 % long
    pytest.param(0.7, marks=pytest.mark.xfail(strict=True, reason="under one period the reading is long")),
    2.0, 4.0,
])
def test_known_time_constant(tau):
    assert settle.time_constant(means(tau)) == pytest.approx(tau, rel=0.15)


def test_just_past_the_row_reads_past_it():
    # the row is at most 4 periods: 4.4 must not read under 4
    assert settle.time_constant(means(4.4)) > 4.0


def test_rising_and_falling_steps_read_alike():
    assert settle.time_constant(means(3.0, step=0.1)) == pytest.approx(settle.time_constant(means(3.0, step=-0.1)))


def test_slower_of_two_reads_longer_in_both_orders(tmp_path):
    fast, slow = means(1.5), means(4.5)
    for n1, vdrv in ((fast, slow), (slow, fast)):
        rows = ["period n1 vdrv"] + [f"{k} {a} {b}" for k, (a, b) in enumerate(zip(n1, vdrv))]
        (tmp_path / "settle.txt").write_text("\n".join(rows) + "\n")
        figures = dict(settle.figures(tmp_path))
        assert figures["tau_periods"] == pytest.approx(max(figures["tau_n1_periods"], figures["tau_vdrv_periods"]))
        assert figures["tau_periods"] == pytest.approx(4.5, rel=0.15)


def test_a_mean_still_moving_reads_the_window():
    ramp = [0.6 + 0.002 * k for k in range(40)]
    assert settle.time_constant(ramp) == 40.0


def test_a_step_under_a_millivolt_has_nothing_to_settle():
    assert settle.time_constant(means(3.0, step=0.0005)) == 0.0


@pytest.mark.parametrize("text, says", [
    ("", "no header"),
    ("period n1\n0 0.6\n1 x\n", "not numbers"),
    ("period n1\n" + "".join(f"{k} 0.6\n" for k in range(5)), "at least"),
    ("period n1\n0 0.6\n2 0.6\n", "expected 1"),
    ("period n1\n0 0.6 0.7\n", "finite numbers"),
    ("period n1\n0 nan\n", "finite numbers"),
])
def test_garbled_files_fail(tmp_path, text, says):
    (tmp_path / "settle.txt").write_text(text)
    with pytest.raises(settle.SettleError, match=says):
        settle.figures(tmp_path)


def test_missing_file_fails_with_exit_code(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 1
    assert "no " in out.stderr
    assert "tau" not in out.stdout
