# MIM arrays and their ladders

`MimArray` (`wicpa/primitives/mim.py`) draws cap_mim_m3_1 units from the kit's Magic types,
with no kit cell. A section is a grid of units, 0.84 um apart (capm.2a), on one metal3 bottom
plate that overhangs them by 0.14 um (capm.3). Each unit holds a `mimcapcontact` area 0.08 um
inside its edge, so Magic's via3 cuts land 0.14 um inside the capm (capm.4), and one metal4
plate straps every top plate of the section. With `series` above 1 the sections stand side by
side, 1.2 um apart from plate to plate (capm.2b, which also gives capm.11's 1.34 um from a capm
to the next plate). A section's metal4 runs over onto the next plate and lands there on a
column of via3, 0.355 um from that plate's capm so that the two metal4 plates stay the wide
spacing apart (m4.5b).

Below the plates, a res_xhigh_po of 0.35 um by 175 um crosses each section, drawn as an even
number of straight segments joined by li at alternate ends, so both ends of a resistor face the
plates. Each tap climbs from li to metal3 and joins its plate; TOP's tap goes on to metal4 and
meets the last section's top plate. A p-tap strip under the segments ties their substrate to B.
Magic reports a segment's l as its body plus 0.16 um, so each body is drawn that much short, and
LVS sees 175.02 um a resistor after merging the segments.

| port | layer | net |
|---|---|---|
| TOP | metal4 | top plate of the last section |
| BOT | metal3 | bottom plate of the first section |
| M1, M2, ... | metal3 | section k's top, section k + 1's bottom plate |
| B | metal1 | the ladder's substrate (series stacks only) |

Two cells are signed off in `signoff/primitives.toml`:

| cell | units | area | LVS devices |
|---|---|---|---|
| mim_2x2_7p35 | 2 x 2 of 7.35 x 7.35 um, one section | 250.3 um2 | 4 cap_mim_m3_1 |
| mim_s2_21p435 | two 21.435 um units in series, as the stage's C0 (XC01, XC02) | 1959.6 um2 | 2 cap_mim_m3_1, 2 res_xhigh_po of 24 segments |

mim_2x2_7p35 has the capacitance of one unit of the stage's shunt stack (XCS1, 14.715 um). The
ladder takes about half of mim_s2_21p435's area. Both pass drc, lvs and pex (parasitics "rc")
in `signoff run signoff/primitives.toml --only drc,lvs,pex`.

## Rating

A unit is rated 5.0 V across its plates. The SkyWater SKY130 PDK documentation, Device
Details, page "MiM capacitors", section "Spice Model Information", gives "Operating Voltages
where SPICE models are valid: |Vc0 - Vc1| = 0 to 5.0V" for sky130_fd_pr__cap_mim_m3_1 and
_m3_2. This is the model's range of validity, and the documents state no separate breakdown
figure. The locked row mim_voltage holds each unit to the same 5.0 V.

## Bench

`benches/mim_cap.sp` drives each cell's TOP from a source at {vdd} with an AC unit on it, BOT
and B at ground. From the operating point it prints the stack's middle node as a share of
VDD / 2, and from one AC point at 2.44 GHz each cell's capacitance Im(Y) / (2 pi f) and its Q,
Im(Y) / Re(Y). The cells are the extracted rc netlists.

    runs/mim-cap/run.sh

This runs `signoff sim signoff/primitives.toml mim_cap` (ngspice, one thread) and prints each
corner's figures. The first run, on the cells as now drawn:

| corner | C mim_2x2_7p35 | Q mim_2x2_7p35 | C mim_s2_21p435 | Q mim_s2_21p435 | M1 / (VDD / 2) |
|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | 0.47307 pF | 8508 | 0.49395 pF | 283.8 | 100.04 % |
| ss_lv_hot, 1.35 V, 125 C | 0.53761 pF | 7474 | 0.55214 pF | 305.8 | 100.03 % |
| ff_hv_cold, 1.65 V, -40 C | 0.41348 pF | 9752 | 0.43903 pF | 259.4 | 100.05 % |

The rows in `signoff/primitives.toml` were set once from this run. Each capacitance band lies
5 % outside the lowest and highest figure, each Q floor about 10 % under the worst corner, and
the middle node must stay within 3 % of VDD / 2.

| row | min | max |
|---|---|---|
| cap_mim_2x2_7p35 | 0.393 pF | 0.565 pF |
| cap_mim_s2_21p435 | 0.417 pF | 0.580 pF |
| q_mim_2x2_7p35 | 6700 | |
| q_mim_s2_21p435 | 233 | |
| mid_mim_s2_21p435 | 97 % | 103 % |

## Hand calculation

mim_2x2_7p35 at tt. The kit's model card in `libs.tech/ngspice` (r+c corners, typical) gives
camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um on sides shrunk by m3_dw = 0.025 um. A 7.35 um
unit is then 2.00 x 7.325^2 + 0.19 x 4 x 7.325 = 107.31 + 5.57 = 112.88 fF, and the array
451.5 fF. signoff simulates with the kit's combined models, whose cap_mim_m3_1 has area only,
2 fF/um2 on sides grown by 0.15 um: 2 x 7.5^2 = 112.50 fF a unit, 450.0 fF in all, 0.3 % under
the first card. The extracted netlist adds 4 x 5.215 fF from TOP to BOT (Magic counts the
metal4 plate's coupling to the metal3 plate) and 4 x 0.552 fF from TOP to the substrate, so
TOP sees 450.0 + 20.86 + 2.21 = 473.07 fF. The bench gives 0.47307 pF.

For mim_s2_21p435 the combined card gives 2 x 21.585^2 = 931.8 fF a unit and 465.9 fF for two
in series. The bench's 0.494 pF holds 28 fF more, which is the extracted coupling of each
section's metal4 to the metal3 below it (about 41 fF a section) and the ladder.

## Loss of the series stack

The kit's cap_mim_m3_1 in the combined models is a bare capacitor, so all the loss at 2.44 GHz
comes from the extracted wiring and the ladder. For mim_2x2_7p35 that is the plates' wiring
alone, Q 7474 to 9752. The stack's Q is far lower, 259 to 306. Two runs of the tt deck on
copies of its netlist show where the loss sits:

| tt netlist of mim_s2_21p435 | Q |
|---|---|
| as extracted | 283.8 |
| with the 24 ladder segments deleted | 448.6 |
| with every wiring resistor set to 1 mohm, ladder kept | 752.9 |

The ladder's segments each carry capacitance to the substrate, and with about 117 ohm of li,
poly contact and via between a plate and its tap, the ladder and the plates' wiring together
set the Q. At 2.44 GHz a 0.494 pF capacitor is 132 ohm, so Q 259 is an equivalent series
resistance of 0.51 ohm. In the stage, C0 carries the load current at 50 ohm, so this costs
about 1 % of the output power.

## Middle nodes and the four-period rule

The ladder's middle nodes are exempt from the rule that a bias node must settle within four
periods. The stack's own capacitors hold the AC split, and the ladder only sets the DC. At
2.44 GHz a 21.435 um unit is 70 ohm against 1.29 Mohm for its resistor at tt (0.35 um by
175 um in the kit's model), so the ladder moves the AC split by under 1e-4. Seen from M1, the two
resistors are in parallel, 0.645 Mohm, and the two units too, 1.864 pF, so M1 settles with a
time constant of R x C of one unit, 1.29 Mohm x 0.932 pF = 1.20 us, or 2930 periods of 410 ps.
The stage's shunt stack (14.715 um units, 0.442 pF each) settles in 1.29 Mohm x 0.442 pF =
0.57 us, 1390 periods. At DC, M1 sits within 0.05 % of VDD / 2 at all three corners.
