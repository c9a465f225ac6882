# Wiring resistance of the cascode pair cas_40_80

In cas_40_80 the on-current runs from the S strap (metal2 over a metal1 comb) down the metal1
fingers, through mcon, li and licon into the n+ strips of the switch (8 fingers of nfet_01v8, w 5 um,
l 0.15 um, two sub-arrays of 4). It leaves through the switch's drain strips into the MID comb, which
is also the cascode's source comb, crosses the cascode (16 fingers of nfet_g5v0d10v5, w 5 um, l 0.5 um,
two sub-arrays of 8) and leaves through the D comb and strap. At 50 mV from D to S every finger is a
resistor, so the wiring simply adds in series. A piece of wiring of resistance R that carries the
share k of the current adds R k². A strip that serves n of the N fingers of its device therefore adds
R (n/N)². Below, that sum is set against Magic's RC extraction.

Every strip has one column of 14 licons and 13 mcons along its 5 um, so the current crosses the
diffusion from the gate edge to the contact column and hardly runs along the strip. We count the
diffusion from the gate edge to the column's centre (0.14 um) for each finger side. The metal1
finger (0.23 um wide) takes its current from the mcons spread over 4.32 um and runs another 0.90 um to
its comb, which we count as 0.90 um plus a third of 4.32 um. The li between each licon and the
nearest mcon is taken centre to centre, which bounds it from above. The S and D ports sit at the
middle of their straps, 3.705 um from the middle of each sub-array.

## Values used

Sheet and contact resistances come from the kit's Magic technology file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, section `extract`, style `ngspice` with variants
`()`, `(orig)`, `(si)`, typical values). The file gives milliohms. The extracted netlist confirms that
the contact value is per cut (one licon appears as 185 ohm, a strip of 14 as 13.21 ohm).

| Layer | Value | Line in the file |
|---|---|---|
| n+ diffusion (ndiff) | 120 ohm/sq | `resist (*ndiff,nsd)/active 120000` |
| thick-oxide n+ diffusion (mvndiff) | 114 ohm/sq | `resist (*mvndiff,mvnsd)/active 114000` |
| li | 12.8 ohm/sq | `resist (allli)/locali 12800` |
| metal1, metal2 | 0.125 ohm/sq | `resist (allm1)/metal1 125`, `resist (allm2)/metal2 125` |
| licon (ndc, mvndc) | 185 ohm a cut | `contact ndc,nsc 185000`, `contact mvndc,mvnsc,mvndic 185000` |
| mcon | 9.3 ohm a cut | `contact mcon 9300` |
| via1 | 4.5 ohm a cut | `contact m2c 4500` |

The geometry was read from build/gds/cas_40_80.gds with klayout and agrees with
wicpa/primitives/switch.py and cascode.py.

| Item | Value |
|---|---|
| strip width | 0.28 um inner, 0.285 um at the ends |
| licons and mcons in a strip | 14 at 0.34 um pitch, 13 at 0.36 um pitch |
| metal1 finger | 0.23 um wide, 0.90 um from the last mcon to the comb |
| comb and strap | 0.82 um wide, metal1 and metal2 over the same box |
| via1 cuts | 58 on S, 86 on MID, 76 on D |
| strips serving 1, 2, ... fingers | switch S 1 2 1, switch drain 2 2, cascode source 1 2 2 2 1, cascode drain 2 2 2 2 (each sub-array) |

## Hand calculation

One strip's common part is 13.21 ohm of licon, at most 0.59 ohm of li, 0.72 ohm of mcon and 1.27 ohm of
metal1, 15.79 ohm in all. Each finger side adds 3.36 ohm of ndiff or 3.19 ohm of mvndiff. Weighted by
current squared, the strips of the four strip groups count 12/64 + 16/64 + 28/256 + 32/256 = 0.672
times the strip value, and the finger sides count 1/8 (switch) and 1/16 (cascode) of their value on
each side.

| Part | Value | Weight | Series (ohm) |
|---|---|---|---|
| licon | 13.21 ohm a strip | 0.672 | 8.88 |
| li, licon to mcon | 0.59 ohm a strip at most | 0.672 | 0.40 |
| mcon | 0.72 ohm a strip | 0.672 | 0.48 |
| metal1 finger | 1.27 ohm a strip | 0.672 | 0.85 |
| diffusion, gate edge to contacts | 3.36 / 3.19 ohm a finger side | 1/8 twice, 1/16 twice | 1.24 |
| via1 to the port | 4.5/58 and 4.5/76 ohm | 1 | 0.14 |
| strap from sub-array to port | 0.28 ohm each way, metal1 and metal2 in parallel | ½ on S, ½ on D | 0.28 |
| **total** | | | **12.27** |

The bare devices in series give 91.38 ohm at tt, so the wiring adds 13.4 %. The licons alone are
8.9 ohm, nearly three quarters of the total. The MID comb's run from the switch drains to the cascode
sources comes to 0.014 ohm (0.029 ohm on metal1 alone) and is left out.

## Extraction

`signoff extract signoff/primitives.toml cas_40_80` runs Magic's `extresist` on the flat layout and
writes build/extracted/cas_40_80.spice, a netlist of 24 devices and 630 resistors left after the
internal nodes are removed. compare.py simulates that netlist at tt (27 C, 1.5 V on G and GC, 50 mV
from D to S) with the kit's models, next to the two bare devices. It reproduces the bench exactly and
then keeps the resistors of one net at a time (the others scaled by 1e-6).

| Run | Result |
|---|---|
| extracted pair | 109.129 ohm |
| bare devices | 91.381 ohm |
| wiring | 17.747 ohm (19.42 %) |
| extracted pair, every resistor shorted | 91.381 ohm, equal to the bare devices |
| S resistors alone | 8.062 ohm |
| MID resistors alone | 7.398 ohm |
| D resistors alone | 2.287 ohm |

The three nets add up to the whole (17.747 ohm), so the wiring behaves linearly here and the G, GC and
B resistors add nothing at DC.

## Where they differ

| Net | Hand (ohm) | Extracted (ohm) | Hand, end strips as extracted (ohm) |
|---|---|---|---|
| S | 3.60 | 8.06 | 8.24 |
| MID | 6.29 | 7.40 | 7.41 |
| D | 2.37 | 2.29 | 2.37 |
| total | 12.27 | 17.75 | 18.03 |
| share of the bare 91.38 ohm | 13.4 % | 19.4 % | 19.7 % |

The extraction is 1.45 times the hand figure. Nearly all of the gap lies in the strips at the two ends
of each sub-array (four S strips of the switch and four MID strips of the cascode), and it comes from
how `extresist` places the device terminals.

- Strips shared by two fingers (every D strip, every switch drain strip, the inner S and MID strips)
  are lumped. Each finger's terminal sits 3.36 ohm (ndiff) or 3.19 ohm (mvndiff) from one node at a
  licon near the top of the strip, and that node reaches the comb through a single resistor of
  15.55 ohm (15.79 ohm on the D strips). This is the hand model, whose common part is 15.79 ohm
  (15.20 ohm without the li bound). The D net, which has only such strips, agrees to 0.09 ohm.
- An end strip serves one finger and is built as a ladder. The finger's terminal is a point on the
  gate edge at half the width (2.5 um up the 5 um strip). From there the current has to run along the
  diffusion, 143 ohm (ndiff) or 136 ohm (mvndiff) per contact pitch of a 0.285 um strip, to 185 ohm
  licons. Only five licons and five mcons, all below the terminal, are separate branches, and the upper
  half of the strip is one 180 ohm branch (175 ohm in the cascode). A point feed reaches only the few
  contacts next to it, so the finger sees 93.3 to 93.6 ohm in the switch and 90.7 to 90.9 ohm in the
  cascode, against 19.2 ohm and 19.0 ohm in the hand model.

In the device the gate drives current along the whole width, so an end strip is fed along its length
like the others and the hand model is the better estimate for it. With the end strips set to the
extracted 93.47 and 90.68 ohm (Rw6 and Rw105) the hand figure becomes 18.03 ohm, 1.6 % above the
extraction. We did not trace why `extresist` treats the end strips differently from the shared
ones.

The straps differ slightly as well. The extraction lumps all via1 cuts of a net into one resistor at
the port label (0.078 ohm on S, 0.059 ohm on D) and then models the comb from the port as metal1 only,
without the metal2 above it. It therefore counts about 0.14 ohm more per net along the strap than the
hand figure, which takes both metals in parallel.

## Reproducing

From the project's root, after `make layout netlist`:

    signoff extract signoff/primitives.toml cas_40_80
    python3 runs/stack-wiring/compare.py

compare.py needs only the standard library, ngspice and `$PDK_ROOT`. It prints the hand figure by
part, the extracted figures above and both ratios, and leaves its decks in a new /tmp/stack-wiring.*
folder. ngspice runs with one thread and with the HSPICE compatibility that signoff sets for the
kit's models. The hand-model inputs are named at the top of the script.
