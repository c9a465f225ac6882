# Poly resistor values

The bench `benches/res_value.sp` drives each resistor cell's P from {vdd} with M and B
grounded, and prints P's voltage over the current as `r_<cell>_ohm`. The cells are the extracted
rc netlists.

    runs/res-value/run.sh

This runs `signoff sim signoff/primitives.toml res_value` (ngspice, one thread), prints each
corner's figures and then `compare.py`, which reads the res_high_po card from the kit's files
and holds the tt figures to it within 10 %. Its output is in `output.txt`. The first run, on
the cells as now drawn:

| cell | area (um2) | tt, 1.5 V, 27 C | ss_lv_hot, 1.35 V, 125 C | ff_hv_cold, 1.65 V, -40 C |
|---|---|---|---|---|
| res_hpo_0p35_3 | 14.1 | 4157.7 ohm | 4775.4 ohm | 3620.4 ohm |
| res_hpo_0p35_200_f8 | 226.4 | 207.65 kohm | 242.19 kohm | 178.29 kohm |

The rows in `signoff/primitives.toml` were set once from this run, each band about 10 % outside
the lowest and the highest figure.

| row | min | max |
|---|---|---|
| r_hpo_0p35_3 | 3260 ohm | 5250 ohm |
| r_hpo_0p35_200_f8 | 160500 ohm | 266400 ohm |

## Hand calculation

signoff simulates with the kit's combined models. The subcircuit sky130_fd_pr__res_high_po in
`libs.tech/combined/continuous/models_resistors.spice` is one head resistor and one body
resistor in series. At tt the body's sheet resistance is sw_sky130_fd_pr__res_high_po_rs =
325 ohm/sq (`parameters_res_nom.spice`) over leff = l + 0.247 um and weff = w - 0.001 um -
0.0672 (0.69 um - w), with tc1 = 0.514e-3 and tc2 = 0.122e-5 from tnom = 30 C. The head is
rhead_ps = 345.8312 ohm um over weff + 0.1558 um, and it stands for both ends.

For res_hpo_0p35_3 at 27 C, weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.3262 um. The head is
345.83 / 0.4820 = 717.6 ohm and the body 325 x 3.247 / 0.3262 x (1 - 3 x 0.514e-3) = 3230.6 ohm,
so 3948.1 ohm in all. The extraction gives 4157.7 ohm, 5.3 % more. The extracted netlist holds
the difference exactly: 104.8 ohm between each port and its head, which is Magic's resistance
of the xpc contact and the li and mcon of the pad, so 3948.1 + 2 x 104.8 = 4157.7 ohm.

res_hpo_0p35_200_f8 has eight devices of l = 25 um, each with its own head: 8 x (717.6 +
25119.3) = 206.69 kohm. The extraction adds the same 2 x 104.8 ohm at the ports and 106.3 ohm at
each of the 7 turns, 0.95 kohm, for 207.65 kohm (0.46 % above the card).

Note that Magic's contact resistance comes on top of the card's head resistance. The kit's
files do not say whether the head already holds the contact; if it does, the extracted value of
a short resistor is about 5 % high.

The card's res_xhigh_po body is a behavioural resistor in ngspice, which drops its tc1 and tc2,
so its simulated value does not move with temperature (1.2906 Mohm for 0.35 x 175 um at both
27 C and 125 C). `device_resistance` in `wicpa/primitives/resistor.py` follows the simulator
there.
