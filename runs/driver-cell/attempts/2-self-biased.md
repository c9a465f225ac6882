# Attempt 2: a self-biased first inverter

The rows g_high, g_low, duty, rise, fall and settling of the driver cell at ss, 1.35 V, -40 C (README.md in this folder gives the setting and the files).

The replica is replaced by a feedback resistor from N2 to N1 (res_high_po, 0.35 x 3 um), so
that N2 centres on the first inverter's own trip point at every corner, with an offset resistor
from N1 to VSS (res_xhigh_po, 0.35 x 30 um) for the rest state, and the second inverter made
low-Vt at the first one's ratio, as the first-draft chain does. A six-inverter chain after the
first-draft sizes (25 fF of wiring a node) was run as well. `variants.txt`: neither switches at
ss_lv_cold, and the six-inverter chain runs at 78 % duty with G's troughs at 196 mV at
tt_lv_cold. Without the offset resistor the rest state holds here but the chain does not switch
at tt_lv_cold or ss_lv_hot either.
