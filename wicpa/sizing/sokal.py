"""Sokal's class E (N. O. Sokal and A. D. Sokal, IEEE JSSC SC-10, June 1975)."""

from dataclasses import dataclass
from math import pi

from wicpa.sizing.errors import SizingError

# Loaded Q of L0 and C0
Q_MIN = 2.08
Q_MAX = 5.0


@dataclass(frozen=True)
class SokalNetwork:
    vdd_v: float
    pout_w: float
    f0_hz: float
    q: float
    r_ohm: float
    c1_f: float
    l0_h: float
    c0_f: float


def sokal(vdd_v: float, pout_w: float, f0_hz: float, q: float) -> SokalNetwork:
    for name, value in (("VDD", vdd_v), ("Pout", pout_w), ("f0", f0_hz)):
        if not value > 0:
            raise SizingError(f"{name} must be above 0, got {value}")
    if not q > Q_MIN:
        raise SizingError(f"Q must be above {Q_MIN} for Sokal's C0, got {q}")
    # The first document keeps the resonator's Q at or below 5 (section III.1)
    if q > Q_MAX:
        raise SizingError(f"Q must be at most {Q_MAX:g}, got {q}")

    omega = 2 * pi * f0_hz
    r_ohm = 0.5768 * vdd_v**2 / pout_w
    # The shunt capacitance is taken from Sokal's paper, not from the printed equations 9 and 10
    # of "Two Stage CMOS Class E RF Power Amplifier" (section III.3.1), whose printed factor
    # (pi/4 + 1)(pi/2) = 2.80 disagrees with its own 5.447.
    c1_f = 1 / (omega * r_ohm * 5.4466)
    l0_h = q * r_ohm / omega
    c0_f = c1_f * (5.447 / q) * (1 + 1.42 / (q - 2.08))
    return SokalNetwork(vdd_v, pout_w, f0_hz, q, r_ohm, c1_f, l0_h, c0_f)
