"""Sokal and finite-feed sizing against hand calculations."""

import pytest

from wicpa.sizing import SizingError, finite_feed, inductor_rs, sokal

F0 = 2.44e9  # omega = 2 pi 2.44e9 = 1.5331e10 rad/s


def test_sokal_recovers_first_document_load():
    # Table 2: 0.5768 * 2.5^2 / 0.35 = 10.30 ohm
    assert sokal(2.5, 0.35, F0, 5).r_ohm == pytest.approx(10.30, rel=0.005)


def test_sokal_network_at_one_point():
    network = sokal(1.5, 0.020, F0, 5)
    # R = 0.5768 * 2.25 / 0.020 = 64.89 ohm
    assert network.r_ohm == pytest.approx(64.89, rel=1e-3)
    # C1 = 1 / (1.5331e10 * 64.89 * 5.4466) = 0.1846 pF
    assert network.c1_f == pytest.approx(0.1846e-12, rel=1e-3)
    # L0 = 5 * 64.89 / 1.5331e10 = 21.16 nH
    assert network.l0_h == pytest.approx(21.16e-9, rel=1e-3)
    # C0 = 0.1846 pF * (5.447 / 5) * (1 + 1.42 / 2.92) = 0.1846 * 1.0894 * 1.4863 = 0.2988 pF
    assert network.c0_f == pytest.approx(0.2988e-12, rel=1e-3)


@pytest.mark.parametrize("vdd_v, pout_w, f0_hz, q, says", [
    (1.5, 0.020, F0, 2.08, "2.08"),
    (1.5, 0.020, F0, 5.001, "at most 5"),
    (1.5, 0.0, F0, 5, "Pout"),
    (0.0, 0.020, F0, 5, "VDD"),
    (1.5, 0.020, 0.0, 5, "f0"),
])
def test_sokal_refuses(vdd_v, pout_w, f0_hz, q, says):
    with pytest.raises(SizingError, match=says):
        sokal(vdd_v, pout_w, f0_hz, q)


def test_finite_feed_at_50_ohm():
    network = finite_feed(1.5, 50, F0, 5)
    # C = 0.685 / (1.5331e10 * 50) = 0.8935 pF
    assert network.c_shunt_f == pytest.approx(0.894e-12, rel=0.005)
    # Lfeed = 0.732 * 50 / 1.5331e10 = 2.387 nH
    assert network.lfeed_h == pytest.approx(2.39e-9, rel=0.005)
    # Rs = omega Lfeed / 30 = 0.732 * 50 / 30 = 1.220 ohm
    assert network.rs_feed_ohm == pytest.approx(1.22, rel=1e-3)
    assert inductor_rs(network.lfeed_h, F0, 30) == pytest.approx(1.22, rel=1e-3)
    # L0 = 5 * 50 / 1.5331e10 = 16.31 nH, C0 = 1 / (omega^2 L0) = 0.2609 pF
    assert network.l0_h == pytest.approx(16.31e-9, rel=1e-3)
    assert network.c0_f == pytest.approx(0.2609e-12, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: the lossless network's current, Pout / VDD, gives "
                   "1.365 x 0.732 / qind = 3.33 % of VDD at qind 30; the design current holds the 3 % "
                   "(test_stage_sizing.py)")
@pytest.mark.parametrize("vdd_v", [1.5, 1.35])
def test_feed_drop_of_lossless_network_under_three_percent(vdd_v):
    # Idc = Pout / VDD = 1.365 VDD / 50: 40.95 mA at 1.5 V, 36.86 mA at 1.35 V
    network = finite_feed(vdd_v, 50, F0, 5)
    assert network.feed_drop_v < 0.03 * vdd_v


@pytest.mark.parametrize("argument", ["vdd_v", "r_ohm", "f0_hz", "q", "qind"])
def test_finite_feed_refuses_non_positive(argument):
    values = dict(vdd_v=1.5, r_ohm=50, f0_hz=F0, q=5, qind=30)
    values[argument] = 0
    with pytest.raises(SizingError, match="got 0"):
        finite_feed(**values)
