# Primitive cells

wicpa draws every device and wire of its blocks from a few primitives, each a Python class that
checks its parameters against the kit's rules (`wicpa/tech.py`) and paints Magic types. Each
primitive is signed off in cells of several sizes (`signoff/primitives.toml`), with schematics
written apart from the layout (`wicpa/schematic.py`), so that LVS compares two descriptions.

## SwitchArray

An nfet_01v8, nfet_g5v0d10v5 or pfet_01v8 with `nf` fingers of width `w` on one shared
diffusion. The strips alternate source and drain, both end strips are sources, and each strip
has one column of licon, li and mcon under a metal1 finger. Drain fingers rise to a metal1 comb
above the array and source fingers fall to one below it. The gates join poly straps at both
ends, whose li runs out to a metal1 rail on each side. A tap strip (the body, n-tap for the
pfet) sits below the source comb, or above the drain comb, or is left out. The rails are wide
enough for a via1, so that a gate bus on metal2 can land on them.

A pfet array gets its own n-well around the diffusion and the n-tap. The outline that `place()`
returns is the well grown by half the n-well spacing (nwell.2a), which is more than the
n-diffusion spacing (diff/tap.9), so an nfet or another pfet array can be placed with its
outline one metal1 spacing away. The pfet's poly contacts must keep further from p-diffusion
(licon.9 + psdm.5a) than an nfet's from n-diffusion, so its gate straps sit 45 nm further out.

The low-Vt devices nfet_01v8_lvt and pfet_01v8_lvt are drawn with the same shapes and the kit's
low-Vt gate types (nfetlvt, pfetlvt), from which Magic grows the LVTN implant. The lvt pfet's
least length is 0.35 um, where the kit's model bins start. sw_pfet_lvt_nf4 (4 x 4 um, l 0.35)
and sw_nfet_lvt_nf4 (4 x 2 um, l 0.15) pass DRC, LVS and extraction in the primitives sign-off;
no bench measures them yet, nor the two pfet_01v8 cells.

With `strap_layers` and `peak_ma`, both combs are PowerStraps: the comb height is the strap
width, and the upper layers and vias lie over the comb.

## PowerStrap

A strap on adjacent layers from metal1 to metal5, with via arrays between them, whose width is
the least of:

- the current density limit of each layer, for the layer's part of the current (the layers
  share it by sheet conductance),
- enough via cuts between each pair of layers for the current of the layers above, over the
  strap's length,
- the width rules of the layers and one row of cuts.

The densities are those of the kit's technology LEF (sky130_fd_sc_hd, nominal corner, layers
met1 to met5 and via to via4), stated at a junction temperature of 90 C: average and RMS limits
per um of width, and an average limit per via cut. The kit states no figure above 90 C, so a
strap asked for at a higher temperature is refused. We size the pairs' straps from the peak
current against the RMS limit of the metals and the average limit of the vias, which holds the average and RMS limits at 90 C with room (for
the stage: 110 mA peak, 43.2 mA RMS and 30.6 mA average at most, `runs/switch-current`). Note
that at 125 C the electromigration lifetime is shorter than the kit's figures assume; no
derating is applied, because the kit gives none.

## CascodePair

The class E switch: `subarrays` columns, each a thin nfet_01v8 array under a thick
nfet_g5v0d10v5 array. The switch's drain comb and the cascode's source comb are one metal1
region, MID, bridged across the columns. The source comb (S), MID and the drain comb (D) are
PowerStraps sized from the pair's peak current. A metal2 bus across the middle of each row joins
the gate rails through via1: G for the switches, GC for the cascodes. The cascode's gates also
get a metal2 line over each of their two poly straps, tied to the strap's li at every gate by an
mcon, a metal1 pad and a via1 between the metal1 fingers (`gate_lines`). Without them the li
strip, 0.17 um wide and about 30 um long in a stage-size sub-array, let the far gates follow
DRAIN, which cost the stage close to 1.2 dB (`runs/stack-study/loss`). The switch's finger pitch
(0.43 um) leaves no room for a pad at every gate. With `switch_gate_lines` the switch gets the
same metal2 lines, with its pads placed over the strips that no metal1 finger crosses in that
row: over the sources in the top row, which only the drain fingers cross on their way to MID, and
over the drains in the bottom row. With `wide_source` each of the switch's source strips holds
two contact columns 0.36 um apart (licon.2, ct.2), twice the contacts on a node that does not
move in the stage (source and body are both at VSS). It took only 0.07 ohm off the stage-size
pair's on-resistance, and no signed-off cell uses it (`runs/pair-redraw`). The switch's body strip
lies below S and the cascode's above D; a metal1 bar on the left joins them (B). The
thick-oxide marker is written by Magic around the thick devices; the switch's and the
cascode's diffusions are kept 360 nm apart at least (diff/tap.22 + diff/tap.23), which the
layout meets with several um to spare.

| port | layer | net |
|---|---|---|
| D | top strap layer | cascode drain |
| G | metal2 | switch gates |
| GC | metal2 | cascode gates |
| S | top strap layer | switch source |
| B | metal1 | body (p-substrate taps) |
| MID (label) | top strap layer | switch drain and cascode source |

## PtapRing and DnwRing

A switch array's body is a p-well isolated by deep n-well, so that the stage's substrate noise
and the switch's current stay apart. PtapRing draws a closed p+ tap ring (tap 0.41 um wide: a
licon and its 0.12 um tap enclosure either side) with li, licons, mcons and a closed metal1
frame. DnwRing draws the deep n-well under the region it is given, an n-well frame on the deep
n-well's edge (0.4 um outside, 1.03 um inside, nwell.5a and nwell.7) and an n-tap ring in that
frame with its own li, contacts and metal1. The p-tap ring sits 0.13 um inside the n-well frame
(diff/tap.11), which is the spacing that the planted fault cut_well_spacing cuts.

`CascodePair(rings=True)` draws one p-tap ring around the whole stack, 0.5 um outside its
outermost shapes and joined to its body bar, and the deep n-well ring around that, so that every
switch array is inside both (architecture section 3). The n-tap ring is a port of its own, NW.

`make check-rings` (`wicpa/checks/rings.py`, KLayout Python) reads a built GDS, finds every
switch array by its diffusion under poly, and counts the closed p-tap rings and the closed deep
n-well rings around each. A ring counts as closed only if one connected shape at least the
layer's minimum width runs all the way round. It prints a line per array and fails, naming the
array and its location, where a ring is missing or open; a missing or unreadable file or a file
with no switch array fails too. CI runs it on cas_40_80_ring and cas_400_760_ring.

## MimArray

cap_mim_m3_1 units drawn from the kit's Magic types: a section is a grid of units on one metal3
bottom plate with one metal4 plate strapping their tops; with `series` above 1, sections stand
side by side and each section's top lands on the next one's bottom, and a ladder of
res_xhigh_po resistors (0.35 by 175 um, about 1.3 Mohm) across each section sets the middle
nodes' DC. Ports TOP (metal4), BOT (metal3), labels M1, M2, ... on the middle nodes, and B for
the ladder's substrate. A unit is rated 0 to 5.0 V across its plates (SkyWater SKY130 PDK
documentation, Device Details, MiM capacitors, section Spice Model Information). The bench
mim_cap measures each cell's capacitance and Q at 2.44 GHz and the stack's middle node
(`runs/mim-cap`, with a hand calculation of one point). The series stack's Q is low, 259 at
ff_hv_cold, mostly from the ladder with its li taps; for C0 that is about 0.5 ohm in series, 1 %
of the output.

## PolyResistor

A res_high_po or res_xhigh_po of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um),
drawn from Magic's types with no kit cell: xhrpoly for res_high_po, uhrpoly for res_xhigh_po,
each body between two xpc heads 2.16 um long (licon.1c + li.5). The length `l_um` is the l
that the model and LVS see. It is drawn in `segments` equal straight segments, 0.48 um apart
(poly.9), joined by li across alternate heads. Magic reports a segment's l as its body plus
0.16 um, so each body is drawn that much short, as in the MIM ladder, and must stay at least
0.35 um long (p+ poly.1a), so a segment's l is 0.51 um at least. Each port is a metal1 pad with
one row of mcons beyond its head: P above the first segment, and M above the last segment for
an even count, else below it. A p-tap column 0.48 um left of the first segment ties the
substrate to B.

| port | layer | net |
|---|---|---|
| P | metal1 | first segment's free head |
| M | metal1 | last segment's free head |
| B | metal1 | the resistor's substrate (p-tap) |

The kit's model gives every device its own head resistance, so the schematic writes one
resistor a segment, in series, and LVS merges them on both sides. The bench res_value measures
each cell from P to M (`runs/res-value`, with a hand calculation from the model card):

| cell | resistor | area (um2) | R tt / ss_lv_hot / ff_hv_cold |
|---|---|---|---|
| res_hpo_0p35_3 | res_high_po 0.35 x 3 um, straight | 14.1 | 4157.7 / 4775.4 / 3620.4 ohm |
| res_hpo_0p35_200_f8 | res_high_po 0.35 x 200 um, 8 segments | 226.4 | 207.65 / 242.19 / 178.29 kohm |

About 105 ohm of each cell's value is Magic's contact and pad resistance at each port, and
106 ohm at each turn, on top of the card's heads (5.3 % of res_hpo_0p35_3 at tt).

## Signed-off cells

All cells of `signoff/primitives.toml` pass DRC (the kit's KLayout deck and Magic's rules) and LVS, and are
characterised on Magic's RC extraction at the three primitive corners (`signoff run
signoff/primitives.toml`, SIGNOFF PASS). On-resistance is measured with the gates at vdd and
50 mV across (`benches/switch_ron.sp`, `benches/stack_ron.sp`); the wiring share is the
extracted cell's on-resistance over that of the same bare devices, less one.

| cell | device | area (um2) | Ron tt / ss_lv_hot / ff_hv_cold (ohm) | wiring share tt / ss_lv_hot / ff_hv_cold (%) |
|---|---|---|---|---|
| sw_thin_nf4 | nfet_01v8 4 x 5 um | 26.1 | 71.2 / 101.0 / 53.0 | 49.4 / 31.0 / 77.9 |
| sw_thin_nf40 | nfet_01v8 40 x 5 um | 160.9 | 6.87 / 9.83 / 5.08 | 44.1 / 27.4 / 70.4 |
| sw_thin_nf40_m3 | as sw_thin_nf40, combs strapped to metal3 for 40 mA | 180.6 | 6.85 / 9.80 / 5.06 | 43.6 / 27.1 / 69.7 |
| sw_thick_nf4 | nfet_g5v0d10v5 4 x 5 um | 39.8 | 296 / 505 / 190 | 8.8 / 5.1 / 14.2 |
| sw_thick_nf48 | nfet_g5v0d10v5 48 x 5 um | 341.6 | 24.9 / 42.3 / 16.1 | 9.8 / 5.6 / 15.8 |
| cas_40_80 | 8 x 5 um under 16 x 5 um, 2 columns, straps to metal2 for 10 mA, cascode gate lines | 245.9 | 109.1 / 176.4 / 73.5 | 19.4 / 11.4 / 31.1 |
| cas_400_760 | 80 x 5 um under 152 x 5 um, 4 columns, straps to metal3 for 110 mA, cascode gate lines | 3355.7 | 11.55 / 18.54 / 7.86 | 21.6 / 12.6 / 34.9 |
| cas_400_760_gl | cas_400_760 with gate lines on the switch too | 3359.4 | 11.55 / 18.54 / 7.86 | 21.6 / 12.6 / 34.9 |
| cas_40_80_ring | cas_40_80 in a p-tap ring and a deep n-well ring | 416.2 | not run | not run |
| cas_400_760_ring | cas_400_760 in a p-tap ring and a deep n-well ring | 4080.1 | not run | not run |

| cell | units | area (um2) | C tt / ss_lv_hot / ff_hv_cold (pF) | Q, same corners |
|---|---|---|---|---|
| mim_2x2_7p35 | 2 x 2 units of 7.35 um | 250.3 | 0.473 / 0.538 / 0.414 | 8508 / 7474 / 9752 |
| mim_s2_21p435 | two 21.435 um units in series, with the ladder | 1959.6 | 0.494 / 0.552 / 0.439 | 284 / 306 / 259 |

The stage-size pair takes the sizing record's widths (400 um switch, 760 um cascode, 5 um
fingers; `runs/stack-study` chose them). Its straps are 4.2 um wide. Its drain charge over 0 to
3.6 VDD, switch off and cascode gate at VDD + 0.55 V, is 0.825 / 0.850 / 0.813 pF at tt /
ss_lv_hot / ff_hv_cold (bench pair_charge, `runs/pair-charge`), under the class E network's
0.894 pF (row charge_cas_400_760).

cas_400_760_gl is the same pair redrawn where the loss budget pointed (`runs/loss-budget`,
`runs/pair-redraw`), with `switch_gate_lines`. Bench gate_path reads the real part of each gate
port's impedance at 2.44 GHz with the switch on, the resistance in series with the gate's
capacitance. The switch's gate lines take G's from 18.9 to 12.0 ohm at ss_lv_hot (GC stays at
5.6 ohm). The on-resistance is unchanged and the drain charge 1 fF larger. Its rows:
ron_cas_400_760_gl at most 20.4 ohm, charge_cas_400_760_gl at most 0.894 pF,
rg_cas_400_760_gl at most 13.2 ohm and rgc_cas_400_760_gl at most 6.2 ohm (`signoff run
signoff/primitives.toml`). Two contact columns in the switch's sources (`wide_source`) were
drawn and run too, and cost the stage more than they gave (`runs/pair-redraw`).

Strapping the combs of the 40-finger switch to metal3 changes its on-resistance by 0.3 %, so
the comb is not where the wiring sits. The wiring of a thin switch is in its fingers: one
column of contacts a strip, and the diffusion and li along it. The cascode's share is small
because its own channel resistance is large with its gate at vdd; in the stage, GC is at 1.9 to
2.8 V and the cascode's channel is smaller, so the wiring's share of the stage's switch is larger
than in this table. The stretch limit of 25 % is missed by every thin switch and by the three pairs
at ff_hv_cold (`signoff/pending`); a hand calculation of the small pair's wiring is in
`runs/stack-wiring`. It gives 12.3 ohm against the extraction's 17.7 ohm at tt. Nearly all of the
difference sits in the end strips of each sub-array, which serve one finger: Magic's resistance
extraction feeds them at one point halfway up the strip, so each such finger sees about 93 ohm
of diffusion and contacts against 19 ohm when the strip is fed along its length. The extracted
wiring share is therefore somewhat pessimistic for cells with few fingers a sub-array.

## Not built yet

The stage's own MIM arrays and rings come with its layout (`signoff/pending`).
