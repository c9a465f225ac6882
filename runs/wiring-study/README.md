# Wiring of the extracted cascode pair at the stage's size

The stage's switch is the pair cas_400_840: a 400 um nfet_01v8 switch under an 840 um
nfet_g5v0d10v5 cascode, drawn by CascodePair as sub-arrays side by side, each with the switch row
below the cascode row and the metal1 combs S, MID and D strapped on the layers above for 110 mA
peak. This study draws the same two widths with other finger widths, sub-array counts and strap
layers, extracts every drawn point with `signoff extract` (Magic RC extraction, LVS against the
schematic that `wicpa.schematic` writes) and simulates the extracted netlist with the kit's models
at tt, 27 C.

Every point is judged on three figures:

- The on-resistance with G and GC at 1.5 V and 50 mV from D to S, next to the schematic's bare
  devices (the method of benches/stack_ron.sp). The wiring share is Ron over bare Ron, less one.
- The drain charge with the switch off, GC at 2.05 V (VDD + 0.55 V) and DRAIN ramped from 0 to
  5.4 V (3.6 VDD) in 1 ns, given as charge over swing in pF. This is benches/pair_charge.sp with one
  study point in place of the library's pairs, and its figures come from benches/charge.py. Its bare
  devices carry half a 0.29 um strip on either side of a finger (ad = 0.145 w, pd = w + 0.29), as in
  the bench, scaled to the finger width.
- The area, as the bounding box of the GDS. At the stage's point it equals signoff's
  cas_400_840.area_um2 (3688.7 um2).

The points are finger widths of 1, 2 and 5 um (switch and cascode alike), 2, 4 and 8 sub-arrays,
and straps on metal1-metal2 (m2) or metal1-metal2-metal3 (m3). Names read ws_f5_a4_m3 for 5 um
fingers, 4 sub-arrays and the metal3 strap, which is cas_400_840 as drawn. The study reproduces
signoff's tt figures for it (10.885 ohm, 23.5 %).

## Running it

From the project's root, after `make setup`:

    build/venv/bin/python runs/wiring-study/study.py
    build/venv/bin/python runs/wiring-study/parts.py

study.py draws, extracts and simulates every point and writes points.csv. Its scratch (GDS,
schematics, build/study/study.toml, decks and logs) goes to build/study/, and the extracted
netlists to build/extracted/ws_*.spice. parts.py reads those netlists and writes parts.csv.
ngspice runs with one thread, four at a time. The charge deck uses 10 ps steps, which at
ws_f5_a4_m3 changed the charge by 0.04 % against the bench's 1 ps.

## Results

Sizes that CascodePair refuses, because a sub-array needs an even count of fingers on both rows:

| Fingers | Sub-arrays | Refused |
|---|---|---|
| 1 um | 8 | cascode 105 fingers a sub-array |
| 2 um | 4 | cascode 105 fingers a sub-array |
| 2 um | 8 | switch 25 fingers a sub-array |
| 5 um | 8 | cascode 21 fingers a sub-array |

840 um of cascode never splits into 8 sub-arrays at these finger widths. Every drawn point passed
LVS (netgen: circuits match uniquely).

| Point | Ron (ohm) | Bare Ron (ohm) | Wiring | Drain charge (pF) | Bare charge (pF) | Ron x charge (ohm pF) | Width x height (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| ws_f1_a2_m2 | 12.547 | 9.542 | 31.5 % | 1.367 | 0.728 | 17.15 | 658.2 x 33.4 | 21985 |
| ws_f1_a2_m3 | 14.657 | 9.542 | 53.6 % | 1.308 | 0.728 | 19.17 | 658.2 x 19.0 | 12497 |
| ws_f1_a4_m2 | 12.233 | 9.542 | 28.2 % | 1.330 | 0.728 | 16.26 | 660.9 x 33.4 | 22073 |
| ws_f1_a4_m3 | 13.946 | 9.542 | 46.2 % | 1.287 | 0.728 | 17.95 | 660.9 x 19.0 | 12546 |
| ws_f2_a2_m2 | 11.281 | 9.199 | 22.6 % | 1.109 | 0.715 | 12.51 | 330.6 x 35.4 | 11705 |
| ws_f2_a2_m3 | 12.353 | 9.199 | 34.3 % | 1.087 | 0.715 | 13.42 | 330.6 x 21.0 | 6938 |
| ws_f5_a2_m2 | 10.527 | 8.815 | 19.4 % | 0.906 | 0.709 | 9.54 | 134.1 x 41.4 | 5551 |
| ws_f5_a2_m3 | 10.968 | 8.815 | 24.4 % | 0.899 | 0.709 | 9.86 | 134.1 x 27.0 | 3618 |
| ws_f5_a4_m2 | 10.509 | 8.815 | 19.2 % | 0.890 | 0.709 | 9.35 | 136.7 x 41.4 | 5659 |
| ws_f5_a4_m3 | 10.885 | 8.815 | 23.5 % | 0.883 | 0.709 | 9.61 | 136.7 x 27.0 | 3689 |

Narrow fingers lose on every count. The bare devices already lose 8 % of Ron at 1 um (the models'
narrow-width bins), the cell grows as long as its combs (a 1 um finger point is 660 um wide, 20 to
35 times its height) and the extracted charge nearly doubles, because the metal1 fingers, gate
straps and gate buses that come with each finger add wiring capacitance on D whatever the finger's
width. On D alone Magic finds 518 fF to B, GC and MID at ws_f1_a2_m2 against 180 fF at
ws_f5_a4_m3.

## Where the wiring sits

parts.py runs the on-resistance deck again with the resistors of one net kept and the others
scaled by 1e-6, as runs/stack-wiring/compare.py does. It also picks out the resistors that lie
wholly on a comb (both nodes inside the S, MID or D comb, from the .res.ext's node positions) and
reruns with those shorted ("ideal combs") and at the strap's own sheet resistance ("stack combs":
0.0625 ohm/sq for m2, 0.0268 ohm/sq for m3).

| Point | Wiring (ohm) | S | MID | D | Comb sheet as extracted (ohm/sq) | Ron, ideal combs | Ron, stack combs |
|---|---|---|---|---|---|---|---|
| ws_f1_a2_m2 | 3.006 | 1.449 | 0.658 | 0.895 | 0.128 | 10.637 | 11.574 |
| ws_f1_a2_m3 | 5.115 | 2.648 | 0.773 | 1.679 | 0.126 | 10.637 | 11.501 |
| ws_f1_a4_m2 | 2.691 | 1.211 | 0.578 | 0.897 | 0.128 | 10.635 | 11.425 |
| ws_f1_a4_m3 | 4.404 | 2.094 | 0.607 | 1.683 | 0.126 | 10.635 | 11.363 |
| ws_f2_a2_m2 | 2.082 | 0.927 | 0.615 | 0.539 | 0.128 | 10.317 | 10.789 |
| ws_f2_a2_m3 | 3.153 | 1.532 | 0.673 | 0.943 | 0.126 | 10.317 | 10.752 |
| ws_f5_a2_m2 | 1.712 | 0.692 | 0.673 | 0.346 | 0.128 | 10.133 | 10.326 |
| ws_f5_a2_m3 | 2.153 | 0.940 | 0.696 | 0.515 | 0.126 | 10.134 | 10.311 |
| ws_f5_a4_m2 | 1.695 | 0.680 | 0.664 | 0.348 | 0.128 | 10.172 | 10.337 |
| ws_f5_a4_m3 | 2.070 | 0.878 | 0.670 | 0.519 | 0.126 | 10.172 | 10.325 |

The three nets add up to the whole within 0.02 ohm, so the wiring is linear here as in the small
pair. Two parts dominate.

The diffusion strips come first at 5 um fingers. With ideal combs the stage's point still has
1.357 ohm of wiring, two thirds of the extracted 2.070 ohm, and it is the same for m2 and m3. The
small pair's hand calculation puts nearly three quarters of its wiring in the single column of
185 ohm licons a strip, and the one-finger end strips come out far higher in the extraction than
in the hand model (runs/stack-wiring). MID carries a third to two fifths of the wiring at every 5 um point,
because its strips are the switch's drains and the cascode's sources, the second row of licons in
series.

The combs come next, and they are an extraction artefact in part. Magic lumps all via cuts of a net
into one resistor at the port label, at the middle of the strap, and runs the comb's current along
its metal1 alone (0.126 to 0.128 ohm/sq as extracted, the kit's metal1 at 0.125). The m3 strap is
sized narrower (4.215 um against 9.02 um for m2, both by the current density at 110 mA), so its
metal1 comb has twice the resistance, and the extraction makes m3 look worse than m2 by 0.38 to 0.44 ohm
at 5 um fingers and by 1.7 to 2.1 ohm at 1 um. A hand figure for a comb fed uniformly from the middle
(sheet over width, times a quarter of the length, over three) gives 0.60 ohm for S and D of
ws_f5_a4_m3 on metal1 alone, against 0.71 ohm for all three combs as extracted. With the comb at
the strap's sheet the two strap options agree within 0.08 ohm at every finger width, and m3 is
slightly ahead.

## The point to draw

We would keep ws_f5_a4_m3, which is cas_400_840 as drawn: 5 um fingers, 4 sub-arrays, straps up to
metal3.

- 5 um fingers give the least Ron x charge by a wide margin (9.35 to 9.86 ohm pF against 12.5 and
  more), the least wiring share for either strap and the least area.
- 4 sub-arrays draw less charge than 2 (0.883 against 0.899 pF for m3) at nearly the same width
  and Ron (0.08 ohm lower as extracted, 0.014 ohm higher with stack combs), and 8 cannot be drawn
  with 840 um of cascode.
- m2 has the lower extracted Ron x charge (9.35 against 9.61 ohm pF) and wiring share (19.2 against
  23.5 %), but it needs 53 % more area (5659 against 3689 um2), and its advantage comes from the
  extraction's metal1-only comb. At the strap's own sheet, m3 gives 10.325 ohm x 0.883 pF = 9.11
  ohm pF against 9.20 for m2. m3 also has the lower drain charge.

Note that signoff judges the extraction as it is, so the pair's stretch row for wiring stays over
25 % with either strap. Note also that the extracted pair's drain charge at tt, 0.883 pF (1.05 fF
per um of cascode), is 25 % above the bare devices and nearly all of the network's 0.894 pF, where
the sizing takes the bare 0.882 fF/um. Only tt was run here.

## Since this study

The study's points have the cascode's li gate straps only (`gate_lines` off in study.py). The
stage's pair is now cas_400_760: the same 5 um fingers, 4 sub-arrays and metal3 straps, with
760 um of cascode so that its charge fits the network (`runs/stack-study`), and with metal2
lines over the cascode's gate straps, which `runs/stack-study/loss` showed are needed. Its
figures are in `docs/primitives.md`.

