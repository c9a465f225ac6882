"""Parallel-circuit class E with finite DC feed (A. Grebennikov and H. Jaeger, IEEE MTT-S 2002)."""

from dataclasses import dataclass
from math import pi

from wicpa.sizing.errors import SizingError


@dataclass(frozen=True)
class FiniteFeedNetwork:
    vdd_v: float
    f0_hz: float
    q: float
    qind: float
    r_ohm: float
    pout_w: float
    c_shunt_f: float
    lfeed_h: float
    rs_feed_ohm: float
    l0_h: float
    c0_f: float
    rs_l0_ohm: float
    idc_a: float
    feed_drop_v: float


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not value > 0:
            raise SizingError(f"{name} must be above 0, got {value}")


def inductor_rs(l_h: float, f0_hz: float, qind: float) -> float:
    _positive(L=l_h, f0=f0_hz, qind=qind)
    return 2 * pi * f0_hz * l_h / qind


def finite_feed(vdd_v: float, r_ohm: float, f0_hz: float, q: float, qind: float = 30) -> FiniteFeedNetwork:
    _positive(VDD=vdd_v, R=r_ohm, f0=f0_hz, Q=q, qind=qind)
    omega = 2 * pi * f0_hz

    # Optimum load, shunt C and feed
    pout_w = 1.365 * vdd_v**2 / r_ohm
    c_shunt_f = 0.685 / (omega * r_ohm)
    lfeed_h = 0.732 * r_ohm / omega

    # Series resonator at f0
    l0_h = q * r_ohm / omega
    c0_f = 1 / (omega**2 * l0_h)

    # Inductor losses
    rs_feed_ohm = inductor_rs(lfeed_h, f0_hz, qind)
    rs_l0_ohm = inductor_rs(l0_h, f0_hz, qind)

    # Supply current of the lossless network
    idc_a = pout_w / vdd_v
    feed_drop_v = idc_a * rs_feed_ohm
    return FiniteFeedNetwork(
        vdd_v, f0_hz, q, qind, r_ohm, pout_w, c_shunt_f, lfeed_h, rs_feed_ohm, l0_h, c0_f,
        rs_l0_ohm, idc_a, feed_drop_v,
    )
