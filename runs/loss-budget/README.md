# Where the stage's power goes

The class E stage draws DRAIN's current from Vpa through the off-block feed, and its driver
(still the first draft, classe_driver_draft) draws VDD for both the inverter chain and the cascode
gate's doubler. With the extracted cascode pair cas_400_760 in place of XM1 and XM2 and no shunt
MIM (as in `runs/stack-study`, extracted.txt), the stage gives 8.13 dBm and 20.4 % PAE at ss,
1.35 V, 125 C. This study takes that stage apart into the power of each part at ss, 1.35 V, 125 C
and ff, 1.65 V, 125 C. It also reruns the ideal-drive bench of `runs/stack-study/loss` on
cas_400_760 and computes MID's charge from the model card, as a hand calculation.

In short, the driver chain is the largest loss at both corners (a third of the supplies). The
pair's wiring takes 2.0 mW at ss, spread over all six nets, and no single net dominates any
more. Against the schematic's bare devices with their shunt MIM, the extracted stage draws
2.5 mW less from Vpa and delivers 2.4 mW less to the load, while its pair loses only 0.7 mW
more.

## The budget at two corners

`budget.py` runs the stage's `tran` network (the same sources, feed, L0 and load as
`benches/tran.sp`, 125 periods to settle and 40 measured, step T/200, at most T/100) in a plain
ngspice deck with the kit's models, `.options klu` and one thread. Every log says
"Using KLU as Direct Linear Solver", and the script refuses a log that does not. The waveforms are
kept only from the 125th period on (tran's start time), which leaves the time steps as they were.
The extracted stage reproduces the stack study's figures (8.125 dBm, 20.36 % PAE at ss).

The stage netlist is build/netlist/classe_stage.spice (`make netlist`) less its shunt MIM ladder
(XCS1, XCS2, XRS1, XRS2). We checked that this equals the netlist that `sweep.py --extracted`
builds with shunt_units = 0 (a scratch copy under build/loss-budget/project, diffed). 0 V sources
are placed at the pair's D, G and GC ports, at both ends of the series MIM ladder, and in a copy
of classe_driver_draft between the chain and the cascode gate's bias. The bias is XCP1, XCP2,
XQ1 to XQ4, XK, XK2, XRPU, XGCD and XCGC, and it meets the chain at VDRV, G, GB and ENB.

How each part is taken:

| Part | How |
|---|---|
| switch, cascode | mean of v times i over all four terminals of every finger, summed over the 80 nfet_01v8 and the 152 nfet_g5v0d10v5 fingers |
| pair wiring, each net | mean of (v_a - v_b)^2 / R over the net's extracted resistors |
| feed and L0 resistance | mean of v^2 / R across Rf and R0 |
| load at f0 | A1^2 / (2 x 50 ohm), A1 being the fundamental at the load |
| load at harmonics | mean of v^2 / 50 ohm, less the fundamental |
| MIM ladders | power into the ladder at both of its ends |
| driver chain | VDD, EN and the carrier's power into RFIN, less what leaves into the pair's G and into the bias |
| cascode gate bias | what enters at VDRV, G, GB and ENB, less what leaves into the pair's GC |
| carrier input | the source's power into RFIN, entered as a negative part so that the parts add up to the supplies |

The switch and the cascode are split at MID in this way. The mid net's own resistors are a part
of their own ("pair wiring mid"). The switch begins at each switch finger's drain terminal and
the cascode at each cascode finger's source terminal.

We read the fingers' terminal currents from the wiring and not from probe sources. 0 V sources at
the fingers' terminals or at the 48 extracted capacitors make KLU stop at the first time step
("Timestep too small"). With `rshunt = 1e12` it runs, but in a scratch run of 6 periods it took
99 s against 7 s without the sources (SPARSE with the sources took 34 s). So each terminal's
current is the sum of the currents through its node's resistors. No terminal node of
cas_400_760 is shared by two fingers. Two of the 928 carry a lumped capacitor, whose current
(C times the derivative of its voltage) is taken off. As a check, the pair's port power less its
fingers and wiring leaves the capacitors' share, which must be near zero when settled. It is
0.02 uW at ss and 0.14 uW at ff. The parts add up to the supplies within 0.002 % at both corners
(the script fails a run that is more than 3 % off).

`budget.txt` holds the table below, the boundary flows the parts are made of, and each run's
figures:

| Part | ss, 1.35 V, 125 C (mW) | share | ff, 1.65 V, 125 C (mW) | share |
|---|---|---|---|---|
| switch (nfet_01v8 fingers) | 4.602 | 15.6 % | 6.460 | 12.9 % |
| cascode (nfet_g5v0d10v5 fingers) | 5.564 | 18.9 % | 5.256 | 10.5 % |
| pair wiring G | 0.491 | 1.7 % | 1.163 | 2.3 % |
| pair wiring GC | 0.350 | 1.2 % | 1.096 | 2.2 % |
| pair wiring S | 0.353 | 1.2 % | 0.635 | 1.3 % |
| pair wiring D | 0.204 | 0.7 % | 0.360 | 0.7 % |
| pair wiring mid | 0.269 | 0.9 % | 0.455 | 0.9 % |
| pair wiring B | 0.324 | 1.1 % | 0.673 | 1.3 % |
| feed series resistance | 0.649 | 2.2 % | 1.744 | 3.5 % |
| L0 series resistance | 0.440 | 1.5 % | 0.942 | 1.9 % |
| load at f0 | 6.494 | 22.1 % | 13.507 | 27.0 % |
| load at harmonics | 0.105 | 0.4 % | 0.625 | 1.2 % |
| shunt MIM ladder | not drawn | | not drawn | |
| series MIM ladder | 0.001 | 0.0 % | 0.003 | 0.0 % |
| driver chain | 9.287 | 31.6 % | 16.177 | 32.3 % |
| cascode gate bias | 0.329 | 1.1 % | 1.019 | 2.0 % |
| carrier input | -0.033 | -0.1 % | -0.056 | -0.1 % |
| sum of parts | 29.429 | 100.0 % | 50.060 | 100.0 % |
| Vpa (DRAIN supply) | 19.218 | 65.3 % | 31.530 | 63.0 % |
| VDD | 10.211 | 34.7 % | 18.530 | 37.0 % |
| Pout, PAE | 8.13 dBm, 20.36 % | | 11.31 dBm, 25.98 % | |

Some things to note in this table:

- The chain takes 9.3 of VDD's 10.2 mW at ss. Of what it drives into G (0.655 mW), the G
  wiring keeps 0.491 mW and the switch's gate terminals take the rest. The switch gate's own
  C V^2 f is spent in the chain's output devices, so it is counted with the chain.
- The doubler takes no DC current from VDRV (-0.07 uA at ss). GC has no other DC path, so what
  the pump lifts to GC returns to VDRV through the clamp (XK, XK2) and the pull-up XRPU. Its
  0.33 mW comes from the clocks G (0.105 mW) and GB (0.197 mW). The pair pushes
  27 uW back out of GC at ss, because DRAIN and MID drive the cascode gates through their
  capacitance, and the GC wiring's 0.350 mW is fed from that side.
- The MIM ladders' bleed resistors take a few microwatts.
- EN draws nanowatts.

## Against the schematic's bare devices

`budget_bare.txt` is the same run on the stage as the schematic draws it. It has the bare XM1
and XM2 and the 0.221 pF shunt MIM, with one 0 V source at the switch's drain because MID joins
the two devices directly. At ss, 1.35 V, 125 C:

| Part (mW) | bare, shunt MIM | extracted, no MIM | change |
|---|---|---|---|
| Vpa | 21.706 | 19.218 | -2.488 |
| VDD | 10.107 | 10.211 | +0.104 |
| load at f0 | 8.914 | 6.494 | -2.420 |
| switch | 5.070 | 4.602 | -0.468 |
| cascode | 6.371 | 5.564 | -0.807 |
| pair wiring, all nets | | 1.991 | +1.991 |
| feed and L0 resistance | 1.449 | 1.089 | -0.360 |
| driver chain and bias | 9.973 | 9.616 | -0.357 |
| Pout, PAE | 9.50 dBm, 26.45 % | 8.13 dBm, 20.36 % | |

The pair as a whole takes 11.44 mW bare and 12.16 mW extracted. Most of the lost output goes with
a lower DC current (16.1 against 14.2 mA), not with more heat in the pair. Note that the two
stages differ in their shunt capacitance as well as in the wiring. The bare stage has the MIM
that fills the network, and the extracted pair's own charge (0.850 pF in `runs/pair-charge`)
stands alone against the network's 0.894 pF. At ff, 1.65 V, 125 C the bare stage gives 11.92 dBm
and 29.44 % against 11.31 dBm and 25.98 %.

## The ideal-drive bench on cas_400_760

`pair_variants.py` reruns the per-net variants of `runs/stack-study/loss` on cas_400_760 at ss,
1.35 V, 125 C. `pair_tb.sp` is that study's tb.sp with the cell's name as a placeholder,
`.options klu`, and MID's low point measured as well. The network was left as it was for
comparison with the earlier table (0.15 pF shunt, R0 2.17 ohm, GC at 2.1 V through 1 ohm). Note that R0
is L0's series resistance at a q of 1.3, where the stage's `tran` bench takes 3.33 ohm (qind 30). Its
pair is the extracted netlist with one net's resistors at 1e-6 of their value, or with
capacitors removed. The mid net is scaled by 1e-3 because, with 1e-6, the run stopped in its
operating point (gmin and source stepping failed, and the run was stopped after 15 minutes). This
happened in the first "all nets shorted" run, which was then rerun with mid at 1e-3. Each
extracted run took 30 to 40 s. `variants.txt`:

| Variant | Pout (dBm) | back (dB) | Pdc (mW) | DE (%) | Pair loss (mW) | MID low / peak (V) | DRAIN peak (V) | DRAIN at turn-on (V) | GC far finger (V) |
|---|---|---|---|---|---|---|---|---|---|
| bare devices | 10.16 | +0.92 | 22.50 | 46.1 | 10.38 | 0.112 / 1.250 | 3.22 | 1.62 | |
| extracted | 9.23 | | 20.77 | 40.4 | 11.06 | 0.155 / 1.209 | 2.68 | 2.32 | 1.94 to 2.20 |
| G shorted | 9.40 | +0.17 | 21.48 | 40.6 | 11.33 | 0.142 / 1.218 | 2.74 | 2.25 | 1.88 to 2.20 |
| GC shorted | 9.42 | +0.19 | 20.85 | 42.0 | 10.71 | 0.147 / 1.205 | 2.73 | 2.30 | 2.08 to 2.11 |
| S shorted | 9.52 | +0.28 | 21.55 | 41.5 | 11.16 | 0.129 / 1.207 | 2.73 | 2.36 | 1.93 to 2.20 |
| D shorted | 9.33 | +0.10 | 20.85 | 41.1 | 10.92 | 0.157 / 1.209 | 2.69 | 2.32 | 1.94 to 2.20 |
| mid resistors x0.001 | 9.39 | +0.15 | 21.12 | 41.1 | 11.06 | 0.146 / 1.209 | 2.70 | 2.34 | 1.94 to 2.20 |
| B shorted | 9.37 | +0.14 | 20.89 | 41.4 | 10.86 | 0.144 / 1.204 | 2.71 | 2.33 | 1.94 to 2.19 |
| capacitors removed | 9.29 | +0.06 | 20.59 | 41.3 | 10.72 | 0.153 / 1.257 | 2.92 | 1.79 | 1.95 to 2.21 |
| MID's capacitors removed | 9.26 | +0.02 | 20.54 | 41.0 | 10.80 | 0.155 / 1.249 | 2.72 | 2.13 | 1.94 to 2.20 |
| all nets shorted, no capacitors | 10.29 | +1.06 | 22.88 | 46.8 | 10.36 | 0.103 / 1.250 | 3.26 | 1.61 | 2.08 to 2.12 |

The extraction costs 0.92 dB here, against 2.07 dB for cas_400_840 with li gate straps only. The
GC far finger now stays within 1.94 to 2.20 V, where it used to swing 1.51 to 2.56 V. The loss
no longer sits in one net. S gets back the most (0.28 dB), then GC, G, mid, B and D (0.19 to
0.10 dB), and the capacitors 0.06 dB. The single recoveries add up to 1.09 dB, close to the
1.06 dB of shorting everything, so the nets act nearly independently. The switch's gate reaches
0 and 1.35 V at its farthest finger in every variant.

With this bench's 0.15 pF shunt, the extracted pair is over-capacitive. DRAIN is still at 2.3 V
when the switch turns on, against 1.6 V with the bare devices. The stage has no MIM, so this
bench's absolute figures do not carry over to the stage. Its differences between variants are
what it is for.

## Gate-path resistance

`pair_variants.py --gate-path` runs `runs/stack-study/loss/gate_path.py` on cas_400_760
(`gate_path.txt`). The ngspice check of the nearest and farthest fingers gives the same values.

| Net | Fingers | Next to a rail (ohm) | Median (ohm) | Middle of a sub-array (ohm) | All fingers tied (ohm) | Series part of the distributed gate (ohm) |
|---|---|---|---|---|---|---|
| G | 80 | 491 | 511 | 528 | 18.4 | 19.0 |
| GC | 152 | 158 | 165 | 181 | 4.46 | 4.80 |

The gate lines took GC's shared path from up to 167 ohm down to 23 ohm (181 less 158), and the
net's series part from 26.4 to 4.8 ohm. G is as it was.

## MID's charge, a hand calculation

`mid_charge.py` takes MID's off-state swing from the extracted run of the ideal bench (0.155 to
1.209 V, so 1.054 V) and builds the charge that MID takes over it. The parts are the following:

- The junctions of the switch's drains and the cascode's sources on MID, from their extracted
  areas and perimeters (0.7 um^2 and 5.28 um for 224 fingers, 1.425 um^2 and 10.57 um for the 8
  cascode fingers at the array's edges). The kit's cj, cjsw, cjswg, mj, pb and their temperature
  coefficients are read with ngspice's `showmod` at ss. BSIM4 with permod 1 and tempmod 0
  applies them at 125 C against tnom 30 C.
- The overlaps, cgdo W for the switch (its gate held at 0 V) and cgso W for the cascode.
- The cascode's channel, 2/3 Cox W L over the swing (Cox from toxe 11.6 nm).
- The extracted wiring capacitance between MID and every other net (252 fF).

As a check, the same card run sweeps MID and integrates the model's own capacitances. The
junctions (capbd, capbs) agree with the hand figure to 0.1 %. The intrinsic charge (cdd of the
switch, css of the cascode, which hold no overlap in ngspice's BSIM4) is 0.39 pC against the
0.79 pC of 2/3 Cox W L. At the top of the swing the cascode's gate-source voltage is 2.1 - 1.21 =
0.89 V, so it is no longer in strong inversion there. `mid_charge.txt`:

| Charge on MID over 1.054 V | pC | Q V f0 (mW) | half of it (mW) |
|---|---|---|---|
| junctions 0.283, overlaps 0.311, 2/3 Cox W L 0.795, wiring 0.266 | 1.655 | 4.25 | 2.13 |
| the same with the model's intrinsic charge (0.390) | 1.249 | 3.21 | 1.61 |
| MID's wiring alone | 0.266 | 0.683 | 0.341 |
| MID's wiring to B, G, GC and S (DRAIN rises with MID) | 0.191 | 0.491 | 0.245 |

The variant that removes MID's wiring capacitance, set beside the extracted run:

| Variant | Pout (dBm) | Pdc (mW) | Pair loss (mW) |
|---|---|---|---|
| extracted | 9.233 | 20.771 | 11.056 |
| MID's capacitors removed | 9.258 | 20.544 | 10.800 |
| difference | +0.024 | -0.226 | -0.256 |

The variant saves 0.26 mW in the pair. That is about half of what Q V f0 gives for the wiring to
the nets that hold still (0.245 mW), which is the energy that the switch dumps when it turns on.
The full Q V f0 of the wiring (0.68 mW) overstates it, and the 71 fF to DRAIN hardly costs
anything because DRAIN rises with MID. By the same measure, MID's whole charge (1.25 pC with the
model's channel) is worth 1.6 to 3.2 mW. Most of that is the devices' own charge, so it goes with
the cascode's and switch's widths, not with the wiring.

## Files

| File | What it is |
|---|---|
| `budget.py` | builds and runs the budget decks (build/loss-budget/budget/CORNER), reads their logs and prints the tables, with `--bare` for the schematic's bare devices and shunt MIM and `--collect` to read earlier logs |
| `pair_variants.py` | the ideal-drive bench's variants on cas_400_760 (build/loss-budget/variants/NAME), and with `--gate-path` the gate nets' resistance |
| `pair_tb.sp` | the ideal-drive testbench, filled in by pair_variants.py |
| `mid_charge.py` | MID's charge from the model card, and the card run (build/loss-budget/mid_charge) |
| `budget.txt`, `budget_bare.txt` | the budgets, extracted (no MIM) and bare (with the MIM) |
| `variants.txt`, `gate_path.txt`, `mid_charge.txt` | the bench's variants, the gate nets, the hand calculation |

`tests/test_loss_budget.py` checks the 3 % rule on both sides, that a missing or garbled log or a
log without KLU fails, the load's power from the fundamental, the driver's split, the largest
loss in both orders, the reading of terminal currents from the wiring, the junction charge, and
the capacitor removal of the MID variant.

## Commands

From the project's root at 7dc8f8c, after `make netlist` (build/gds and build/netlist as
`make layout netlist` left them). The extraction goes to its own folder. build/extracted/cas_400_760.spice
is also written by `signoff extract signoff/classe_driver.toml`, which extracts capacitance only,
and that is what the folder held when this study began.

    signoff extract signoff/primitives.toml cas_400_760 -j 1 --to build/loss-budget/extracted --out build/loss-budget/extract
    python3 runs/loss-budget/budget.py                       # both corners, about 4.5 minutes each, two at once
    python3 runs/loss-budget/budget.py --bare                # a few seconds
    python3 runs/loss-budget/pair_variants.py --jobs 2       # eleven runs, 30 to 40 s each extracted
    python3 runs/loss-budget/pair_variants.py --gate-path
    python3 runs/loss-budget/mid_charge.py                   # reads the variants' logs
    build/venv/bin/python -m pytest -q tests/test_loss_budget.py

The .txt files are these commands' output with `--collect`, each under a first line that names
its run.

## Not run

- The budget at any corner other than the two above, and the bare budget beyond them.
- The per-net variants in the stage itself, and the ideal bench at any corner other than ss,
  1.35 V, 125 C.
- A retuned ideal bench (its shunt and R0 are the cas_400_840 study's).
- The mid net at 1e-6 (it stopped in its operating point, see above).
- The hand calculation at ff, and with the stage's own MID swing (0.167 to 1.247 V at ss in
  budget.txt, close to the bench's).
- Mismatch samples, `signoff run`, and the project's full test suite (only
  tests/test_loss_budget.py and tests/test_driver_power.py were run).
