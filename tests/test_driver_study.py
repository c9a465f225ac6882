"""The driver study's settling figure on waveforms of known time constant."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "runs" / "driver-study"))
from rest_settle import time_constant  # noqa: E402


@pytest.mark.parametrize("tau", [
    # listed miss: per-period means read a 0.7-period constant as 0.83 (VDRV's figures)
    pytest.param(0.7, marks=pytest.mark.xfail(strict=True, reason="under one period the reading is 19 % long")),
    2.0, 4.0,
])
def test_exponential_of_known_time_constant(tau):
    means = [0.65 + 0.03 * math.exp(-k / tau) for k in range(40)]
    # linear interpolation between period means reads a little long, never by a factor of 2
    assert time_constant(means) == pytest.approx(tau, rel=0.15)


def test_falling_and_rising_steps_read_alike():
    up = [1.0 - 0.1 * math.exp(-k / 3.0) for k in range(40)]
    down = [1.0 + 0.1 * math.exp(-k / 3.0) for k in range(40)]
    assert time_constant(up) == pytest.approx(time_constant(down))


def test_slower_of_two_reads_longer():
    fast = [0.1 * math.exp(-k / 1.5) for k in range(40)]
    slow = [0.1 * math.exp(-k / 4.5) for k in range(40)]
    assert time_constant(slow) > 2.5 * time_constant(fast)


def test_a_mean_that_never_settles_is_not_a_figure():
    ramp = [0.01 * k for k in range(40)]
    assert time_constant(ramp) == float("inf")
