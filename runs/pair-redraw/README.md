# The stage-size pair redrawn where the loss budget points

With the extracted cas_400_760 the stage gives 8.13 dBm and 20.4 % PAE at ss, 1.35 V, 125 C.
`runs/loss-budget` shows that the pair's wiring loses about 2 mW there, spread over its six nets.
Here we take the same question into the stage itself, redraw the pair where the answer points,
and run the redrawn cells in the stage at the weak corner and the voltage corners. The drawn
result is the primitive cell cas_400_760_gl (`wicpa/cells.py`), with metal2 lines over the
switch's gate straps as well as the cascode's. It moves the stage by 0.03 to 0.06 dB. None of
the redraws tried recovers a large part of the extraction's loss, and the stage keeps
cas_400_760.

## Which parasitic costs the stage

`stage_variants.py` builds the stage with the extracted cas_400_760 in place of its two devices
and no shunt MIM (as `runs/stack-study/sweep.py --extracted` does), then reruns `tran` at ss,
1.35 V, 125 C with one part of the pair's wiring changed: a net's resistors shorted (1e-6 of
their value) or halved, or capacitors removed. Output: `stage_variants.txt`.

| variant | Pout (dBm) | change (dB) | PAE (%) |
|---|---|---|---|
| extracted | 8.13 | | 20.36 |
| every resistor shorted | 9.27 | +1.14 | 24.92 |
| every capacitor removed | 7.69 | -0.44 | 18.73 |
| S and B shorted | 8.67 | +0.54 | 22.51 |
| S shorted | 8.50 | +0.37 | 21.65 |
| G shorted | 8.45 | +0.32 | 21.36 |
| B shorted | 8.29 | +0.17 | 21.17 |
| mid shorted | 8.26 | +0.14 | 20.88 |
| D shorted | 8.20 | +0.07 | 20.67 |
| GC shorted | 8.18 | +0.05 | 20.62 |
| S halved | 8.31 | +0.18 | 20.99 |
| G halved | 8.30 | +0.18 | 20.91 |
| S and B halved | 8.40 | +0.27 | 21.42 |
| MID's capacitors removed | 7.94 | -0.18 | 19.67 |
| DRAIN-to-MID capacitors removed | 7.83 | -0.29 | 19.04 |
| GC-to-MID capacitors removed | 8.17 | +0.04 | 20.64 |

The resistance costs the stage 1.14 dB, and the single nets add up to about that. The switch's
source side and its gate come first, the cascode's gate last: the metal2 gate lines drawn in
`runs/stack-study` have already taken GC's series resistance from 26 to 5.6 ohm. Removing
capacitance does not help in the stage. The pair's wiring capacitance sits inside the network's
shunt capacitance, so taking it away detunes the network, and with no shunt MIM drawn there is
nothing to give it back to.

## Candidates

`explore.py` draws each candidate in `build/pair-redraw`, extracts it with resistance and
capacitance (`signoff extract`, which also runs LVS), and runs three benches at tt, ss, 1.35 V,
125 C and ff, 1.65 V, -40 C: on-resistance (G and GC at vdd, 50 mV), the series resistance of
each gate port at 2.44 GHz with the switch on, and the drain charge over 0 to 3.6 VDD. `run.sh`
then puts each in the stage (`sweep.py --extracted`) at four corners. Output: `candidates.txt`.

| cell | drawn | Ron / R(G) / R(GC) (ohm) / charge (pF), ss_lv_hot | Pout / PAE ss_lv_hot | Pout / PAE ff_lv_hot | Pout, MID ff_hv_cold | Pout, MID ff_hv_hot |
|---|---|---|---|---|---|---|
| cas_400_760 | as signed off | 18.54 / 18.9 / 5.63 / 0.850 | 8.13 / 20.36 | 8.61 / 22.95 | 12.60, 1.962 | 11.31, 1.890 |
| cas_400_760_gl | metal2 lines over the switch's gate straps | 18.54 / 12.0 / 5.63 / 0.851 | 8.18 / 20.46 | 8.66 / 23.04 | 12.62, 1.960 | 11.34, 1.888 |
| cas_400_760_ws | two contact columns in the switch's sources | 18.47 / 21.8 / 5.63 / 0.850 | 8.04 / 20.10 | 8.57 / 22.82 | 12.59, 1.960 | 11.30, 1.889 |
| cas_400_760_gs | both | 18.47 / 11.9 / 5.63 / 0.852 | 8.15 / 20.33 | 8.67 / 23.02 | 12.63, 1.959 | 11.36, 1.887 |
| cas_400_760_s8 | 8 sub-arrays, cascode fingers of 4.75 um | 18.67 / 13.9 / 5.73 / 0.865 | 8.16 / 20.45 | 8.62 / 22.92 | 12.57, 1.964 | 11.29, 1.890 |
| cas_400_760_t25 | switch fingers of 2.5 um | 18.68 / 19.7 / 5.64 / 0.852 | 7.85 / 19.40 | 8.77 / 23.58 | 12.53, 1.953 | 11.45, 1.888 |
| cas_400_760_t25g | 2.5 um switch fingers, gate lines, two-column sources | 18.54 / 6.1 / 5.63 / 0.856 | 7.90 / 19.36 | 8.88 / 23.72 | 12.61, 1.946 | 11.55, 1.881 |

Pout is in dBm, PAE in %, MID in V; the stage's cascode gate is its own doubler (the first-draft
driver's), and no shunt MIM is drawn.

- The switch's gate lines take G's series resistance from 18.9 to 12.0 ohm and give the stage
  0.03 to 0.06 dB at every corner. The rest of G's resistance is the poly finger itself, which
  Magic's extraction feeds at the finger's middle (`runs/stack-study/loss`). Halving the whole
  net was worth 0.18 dB, so the lines take about a third of what a halved gate would give.
- Two contact columns in the switch's sources take only 0.07 ohm off the on-resistance. They
  widen each sub-array, so G's li strap grows longer (21.8 ohm without the gate lines), and the
  stage loses 0.08 dB at ss, 1.35 V, 125 C. With the gate lines they gain at the ff corners and
  lose 0.03 dB at the weak corner against the gate lines alone.
- Shorter switch fingers cut G's resistance to 6.1 ohm with the lines, and the ff corners gain
  up to 0.28 dB, but the weak corner loses 0.23 to 0.28 dB: the arrays are twice as wide, and
  MID's and S's wiring grows with them.
- Eight sub-arrays shorten every strap but add 15 fF of drain charge and gain 0.04 dB.

We drew cas_400_760_gl, as it gains at every corner, most at the weak one, and changes nothing
else (the same on-resistance, 1 fF more drain charge). It is signed off as a primitive cell with
rows on its on-resistance, drain charge and both gate paths (`signoff run
signoff/primitives.toml`). What the redraw moved, in short: the switch's gate path, from 18.9 to
12.0 ohm, worth 0.05 dB at ss, 1.35 V, 125 C; the sizing record is not moved, since no
candidate changed the drain charge by more than 15 fF or gained the rows back.

## What the layout cannot reach here

The loss that resistance shorting would win back (1.14 dB) lies mostly in the switch's source
path and in its gate fingers, each finger's own few hundred ohms of poly and its contacts, and
these scale with the switch's size, not with the straps. The schematic's stage (9.50 dBm with
bare devices and its 0.221 pF MIM) and the extracted one also differ in how much shunt
capacitance the network sees and in the DC current they draw (`runs/loss-budget`, against the
bare devices), which the retuning of the load network (the next step of the plan) has to take
up.

## Not done here

- Mismatch samples, and any corner beyond the four above.
- The stage with a redrawn pair and a retuned network, or with the driver cell.
- A MID redraw: removing MID's capacitance lowers the output in the stage, and shorting MID's
  resistors is worth 0.14 dB, so no MID layout was drawn.
- The body: shorting B is worth 0.17 dB; tying the switch's body strip to its source comb would
  make B and S one port and was not drawn.

## Commands

From the project's root, after `make all`:

    runs/pair-redraw/run.sh > runs/pair-redraw/candidates.txt
    python3 runs/pair-redraw/stage_variants.py cas_400_760 ss_lv_hot > runs/pair-redraw/stage_variants.txt

`run.sh` extracts the candidates first and the primitive cells after them, because `signoff
extract` rewrites build/extracted while it runs. The stage runs use KLU (the configuration's
`[spice] options`); one extracted stage run takes about 2.5 CPU minutes.
