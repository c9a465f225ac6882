# Where the extracted cascode pair loses its output

The stage's switch is the cascode pair cas_400_840: 80 fingers of nfet_01v8 (w 5 um, l 0.15 um)
under 168 fingers of nfet_g5v0d10v5 (w 5 um, l 0.5 um), in 4 sub-arrays side by side. Each gate
finger ends in a poly strap at the top and at the bottom of its row. Over each poly strap runs a
0.17 um li strip, contacted to every finger and carried out to the metal1 gate rails at both sides
of the sub-array, and a metal2 bus per row joins the rails (G for the switch, GC for the cascode).
In the stage bench the extracted pair (build/extracted/cas_400_840.spice) cost 1.8 dB and 9.4
points of drain efficiency at ss, 1.35 V, 125 C against the bare devices. We reproduce the loss
here on a small testbench and trace it to the resistance of the cascode gate net.

## Testbench

`tb.sp` drives the pair as a class E switch with an ideal gate drive.

| Part | Value |
|---|---|
| G | square wave 0 to 1.35 V at 2.44 GHz, 30 ps edges, through 2 ohm |
| GC | 2.1 V through 1 ohm, 20 pF to ground at the port |
| feed | 1.35 V through 3.45 nH and 1.76 ohm into DRAIN |
| shunt | 0.15 pF from DRAIN to ground |
| series arm | 0.466 pF, 6.52 nH and 2.17 ohm into 50 ohm |
| S, B | ground |
| models | `sky130.lib.spice ss`, `.temp 125`, `set ngbehavior=hsa` in `.spiceinit`, one thread |

The run is 30 periods (time step at most T/100) and the figures are taken over the last 10.
The output power is the f0 Fourier component on the 50 ohm load, and the drain efficiency divides
it by the supply's DC power. The pair's dissipation is the mean of v(DRAIN) times its drain current.
"MID peak" is the node `mid` (MID's label point), and "GC far finger" is the gate of the cascode
finger with the largest resistance to the GC port (`GC__label4xt147`, see below).

The bare pair (`bare_pair.spice`) uses the kit's subcircuits with the finger geometry of
build/netlist/classe_stage.spice (ad/as 0.725, pd/ps 5.29), m=80 and m=168. The other rows take
the extracted netlist, with every resistor of one net (nodes named `NET__...`) scaled to 1e-6 of
its value, or with the 48 extracted capacitors removed. `run.py` writes the variants under
/tmp/wicpa-loss and runs at most three ngspice processes at a time:

    python3 runs/stack-study/loss/run.py bare extracted short_G short_GC short_S mid_x0.001 \
        short_D short_B no_caps short_all GC_x0.1 GC_x0.25 GC_star
    python3 runs/stack-study/loss/gate_path.py --spice

One extracted run takes about 5 minutes. With the mid resistors at 1e-6 of their value the run
had not finished after 23 minutes and was stopped, so that net is scaled by 1e-3 instead.

## Results at ss, 1.35 V, 125 C

| Variant | Pout (dBm) | Pdc (mW) | DE (%) | Pair loss (mW) | MID peak (V) | DRAIN peak (V) | DRAIN at turn-on (V) | GC far finger (V) |
|---|---|---|---|---|---|---|---|---|
| bare devices | 10.34 | 23.18 | 46.7 | 10.53 | 1.24 | 3.17 | 1.79 | |
| extracted | 8.27 | 20.48 | 32.8 | 12.65 | 1.31 | 2.45 | 2.39 | 1.51 to 2.56 |
| G shorted | 8.45 | 21.23 | 33.0 | 13.04 | 1.31 | 2.50 | 2.37 | 1.44 to 2.57 |
| GC shorted | 9.49 | 21.48 | 41.4 | 11.16 | 1.21 | 2.73 | 2.41 | 2.08 to 2.11 |
| S shorted | 8.58 | 21.32 | 33.8 | 12.91 | 1.31 | 2.50 | 2.43 | 1.48 to 2.57 |
| mid resistors x0.001 | 8.43 | 20.84 | 33.4 | 12.72 | 1.31 | 2.47 | 2.41 | 1.50 to 2.56 |
| D shorted | 8.38 | 20.55 | 33.5 | 12.54 | 1.30 | 2.46 | 2.39 | 1.51 to 2.56 |
| B shorted | 8.50 | 20.76 | 34.1 | 12.53 | 1.29 | 2.48 | 2.37 | 1.50 to 2.57 |
| capacitors removed | 8.64 | 20.25 | 36.1 | 11.79 | 1.29 | 2.56 | 2.13 | 1.51 to 2.61 |
| all nets shorted, no capacitors | 10.48 | 23.56 | 47.4 | 10.49 | 1.24 | 3.21 | 1.78 | 2.07 to 2.12 |
| GC resistors x0.25 | 9.21 | 21.34 | 39.0 | 11.65 | 1.22 | 2.65 | 2.43 | 1.86 to 2.25 |
| GC resistors x0.1 | 9.38 | 21.43 | 40.4 | 11.36 | 1.21 | 2.70 | 2.42 | 1.99 to 2.17 |
| GC as a star, 203 ohm a finger | 9.45 | 21.45 | 41.0 | 11.23 | 1.21 | 2.71 | 2.42 | 2.05 to 2.13 |

The bench reproduces the stage's loss: 2.07 dB and 13.9 points. Shorting every net and dropping
the capacitors brings the extracted pair back to the bare one, so nothing else in the netlist
(finger geometry, ad/as 0.70 instead of 0.725) matters. The switch's gate always reaches 0 and
1.35 V at its farthest finger.

## Gate-path resistance

`gate_path.py` solves each gate net's resistor network with its port grounded. The same values
come from an ngspice `.op` with 1 A into one gate node and the other nodes open (`--spice`).

| Net | Fingers | Next to a rail (ohm) | Median (ohm) | Middle of a sub-array (ohm) | All fingers tied (ohm) | Series part of the distributed gate (ohm) |
|---|---|---|---|---|---|---|
| G | 80 | 491 | 512 | 530 | 18.9 | 19.5 |
| GC | 168 | 203 | 318 | 370 | 16.0 | 26.4 |

The netlist carries no coordinates. Every value occurs exactly twice (the two halves of a
sub-array mirror each other), so we read the smallest as the finger next to a rail and the
largest as the finger in the middle. The last column is the mean of the transfer resistances
between the gate nodes, which is the real part of the net's input impedance at low frequency when
every finger has the same gate capacitance.

The two nets differ in where the resistance lies. Each switch finger sees about 490 ohm of its
own, mostly the 0.15 um poly finger (33 squares) with the gate node lumped at its centre, and the
li strap adds only about 40 ohm across a 20-finger sub-array. Each cascode finger sees about
200 ohm of its own (a 0.5 um poly finger and its contact), and the li strap adds up to 167 ohm
in the middle of a 42-finger sub-array. A 33 um li strip of 0.17 um is about 190 squares, or
2.5 kohm at 12.8 ohm/sq, which is the part shared by many fingers.

## Which net costs the output

The cascode gate net does. Shorting its resistors recovers 1.21 dB of the 2.07 dB and 8.6 of the
13.9 points, and no other net recovers more than 0.31 dB. The capacitors come second (0.36 dB),
partly through the same mechanism, because a quarter of their value couples DRAIN and MID to the
GC nodes (4 x 14.3 fF DRAIN to GC, 4 x 15.7 fF MID to GC).

GC is held at 2.1 V only at the port. Inside the array the cascode's gate capacitance hangs on a
few hundred ohms of li and poly, so the gates follow their source and drain. When the switch
turns on, MID is pulled down through the cascode's gate-source capacitance and the far fingers'
gate drops to 1.51 V about 44 ps after the gate edge, just as the cascode has to discharge DRAIN.
Its overdrive at ss, 125 C is then small, so DRAIN falls slowly with the full drain current
flowing, and the pair dissipates 2.1 mW more. In the off-phase the rising DRAIN pumps the far
gates up to 2.56 V, so MID follows to a higher peak (1.31 V against 1.21 V with GC shorted). This
is the same effect as the higher MID peak seen in the stage at ff, 1.65 V, -40 C, though that
corner was not run here.

The wiring of S, D and mid costs little, as the DC bench and the lumped stand-in suggested. The
remaining 0.85 dB after GC is shorted is spread over the capacitors (0.36 dB), S (0.31 dB),
B (0.22 dB), G (0.18 dB), mid (0.16 dB) and D (0.10 dB).

## Layout change

The loss goes with the shared part of the GC path, the li strap along each sub-array. The row
"GC as a star" replaces the GC network by one 203 ohm resistor from the port to each finger, so
that every finger sees what the finger next to a rail sees today. It recovers 1.17 dB of the
1.21 dB. Any layout that feeds every cascode finger through a low-resistance strap is therefore
enough, and the finger's own 200 ohm of poly and contact can stay.

The metal1 fingers cross both gate-strap rows on their way to the combs, so a metal1 strap along
the poly strap is not possible. What fits is a metal2 strap over each cascode gate-strap row,
joined to the li strip through a metal1 island (mcon and via1) in the gaps between the metal1
fingers, at every finger or every second finger, and tied to the metal2 GC bus at the rails.
From the rule values, the gap between metal1 fingers at the cascode's 0.78 um pitch is about
0.55 um, which just holds a 0.26 um island with 0.14 um spacing on both sides. Where that is too
tight, a middle gate rail
in each cascode sub-array (halving the strap length and cutting its shared resistance by four) or
an li strip three times wider are the fallbacks. The row "GC resistors x0.25" bounds what a
fourfold cut of the whole net would give. The switch's G net needs no change.

## Drawn since

CascodePair now draws this change on the cascode (`SwitchArray(gate_lines=True)`): an island
at every finger, 0.26 by 0.32 um, and a metal2 line over each gate-strap row joined to the rails.
Every primitive cell with it passes DRC and LVS (`signoff run signoff/primitives.toml`). In the
stage's `tran` bench with an extracted 400 / 800 um pair and no MIM (`runs/stack-study`,
extracted.txt) it raised Pout at ss, 1.35 V, 125 C from 7.74 to 8.25 dBm, less than the 1.2 dB
that this testbench found, and brought MID at ff, 1.65 V, -40 C from 2.26 down to 1.96 V. The
testbench here was not rerun on the new layout.

run.py reads build/extracted/cas_400_840.spice, the cell as drawn before the gate lines. That cell
is no longer in `wicpa/cells.py`, so a rerun needs it drawn and extracted again with those
parameters (840 um of cascode, `gate_lines` off).
