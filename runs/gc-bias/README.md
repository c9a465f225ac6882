# Cascode gate generator: what a pump clocked at the carrier can do

The stage's cascode gate GC must sit above VDD, stay stiff while the cascode's gate charge swings
every period, and come up within a few periods. This folder holds the runs that tried to build
such a generator from SKY130 devices, clocked from the driver's output G (and its complement),
and put it in the stage's schematic in place of the first-draft pump. None of the candidates
reaches the level, the stiffness and the four-period settling together, so the stage keeps its
first-draft driver and pump. The candidates and their figures are below, and `docs/design.md`
(Cascode gate generator) has the hand calculations.

## Harness

`study.py` writes the stage's netlist in a scratch copy of the project: the driver cell
(`build/netlist/classe_driver.spice`) or, with `--draft`, the first-draft driver's chain
without its pump, one generator candidate, and the stack (the schematic's devices, or with
`--extracted CELL` the extracted pair from `build/extracted`). It runs the stage's `tran` bench
through `signoff sim ... --schematic --samples 0` with `tran_study.sp`, a copy of the bench
that settles `--settle` periods (20 by default) and measures `--measure` (40). Beside the
bench's own figures it prints GC's mean, least and greatest value over the window, and
gc_tau_periods: the first time GC crosses 63.2 % of the way from its operating-point value to
its mean over the window, in periods. A figure the run does not print stops the harness. Note
that GC's ripple can cross that level early, and that a GC still rising in the window makes the
figure short; the long runs (`--settle 200`) show the settled levels. `probe.py` prints
waveform ranges of a kept run.

| generator | clocks | GC regulated by |
|---|---|---|
| gen_ideal.sp | none | an ideal source, for reference only |
| gen_v1.sp | own inverters and NAND gates from G, plate drivers | clock gated by a thick-pfet sensor |
| gen_v2.sp | plates on G and the driver cell's N4 | not regulated |
| gen_v3.sp | plates on the first-draft chain's G and GB | the doubler's supply header, turned off by the sensor |
| gen_v4.sp | plates on the driver cell's G and N4 | as v3, with the VDD/2-referenced sensor of the tripler runs |
| gen_v5.sp | as v1 | as v1, with the VDD/2-referenced sensor |
| tripler/gen_t1.sp | two cross-coupled stages on G and GB | a thick pfet pass device from the pump's reservoir |
| gen_d1.sp | none: DRAIN's peaks through a thick nfet diode into a reservoir | as t1, a pass device from the reservoir |

Every doubler is cross-coupled: two lvt nfets restore the top plates to the supply and two lvt
pfets (n-well on GC) pass the higher plate to GC. The decoupling XCGC is a cap_mim_m3_1 of side
`sdec` um (50 um is 5.0 pF) and the flying capacitors have side `sfly` (25 um is 1.26 pF).

## Results

All on the schematic stack unless marked. `run.sh` repeats them and wrote `results.txt`;
`tripler/run.sh` wrote `tripler/results.txt`. Power is the driver's and the generator's on VDD.

What the stage wants, with an ideal GC:

| driver | GC | corner | Pout, dBm | DE, % | PAE, % | MID peak, V | VDD power, mW |
|---|---|---|---|---|---|---|---|
| driver cell | 2.1 V | ss, 1.35 V, 125 C | 9.39 | 40.6 | 30.6 | 1.22 | 5.3 |
| driver cell | 2.1 V | ss, 1.35 V, -40 C | 5.28 | 29.6 | 19.1 | 1.08 | 3.6 |
| driver cell | 2.1 V | ff, 1.35 V, 125 C | 8.92 | 44.9 | 30.7 | 1.34 | 6.4 |
| driver cell | 2.4 V | ss, 1.35 V, 125 C | 9.65 | 40.4 | 30.9 | 1.46 | 5.4 |
| driver cell | 2.7 V | ss, 1.35 V, 125 C | 9.60 | 38.4 | 29.5 | 1.70 | 5.4 |
| driver cell | 2.7 V | ff, 1.65 V, 125 C | 11.34 | 46.5 | 32.5 | 1.87 | 11.1 |
| first-draft chain | 2.1 V | ss, 1.35 V, 125 C | 9.69 | 42.4 | 28.1 | 1.23 | 9.4 |
| first-draft chain | 2.1 V | ss, 1.35 V, -40 C | 11.22 | 51.8 | 38.1 | 1.09 | 7.9 |
| first-draft chain | 2.1 V | ff, 1.35 V, 125 C | 9.61 | 46.1 | 28.8 | 1.34 | 10.2 |
| first-draft chain | 2.4 V | ss, 1.35 V, 125 C | 9.99 | 42.3 | 28.7 | 1.48 | 9.4 |
| first-draft chain, extracted cas_400_760 | 2.4 V | ss, 1.35 V, 125 C | 8.71 | 35.2 | 22.6 | 1.41 | 9.5 |

The driver cell does not carry the stage at two corners whatever GC is: at ss, 1.35 V, -40 C
its G peaks at 1.02 to 1.05 V and the stage gives 5.3 dBm, and at ff, 1.35 V, 125 C 8.9 dBm
(the locked row is 9 dBm). Its own bench passes duty and edges there, but has no row on G's
high level. The first-draft chain carries every corner at almost twice the power. The
extracted pair with an ideal 2.4 V gate (`extracted_ideal.txt`, six corners) is the bound for
any generator: 8.71 dBm and 35.2 % at the weak corner, with the first-draft chain's 9.5 mW.
The tripler runs put the stage's 1.85 V MID peak at an ideal GC of about 2.83 V at
ff, 1.65 V, -40 C and 2.68 V at 125 C, and PAE at ss, 1.35 V, 125 C within 0.3 points from
2.25 to 2.55 V.

The candidates (20 periods settled and 40 measured unless noted):

| candidate | corner | Pout, dBm | PAE, % | MID peak, V | GC mean, V | GC range, V | approach, periods | VDD power, mW |
|---|---|---|---|---|---|---|---|---|
| v1 | ss, 1.35 V, 125 C | 7.86 | 22.1 | 1.05 | 1.75 | 1.56 to 1.93 | 14.4 | 7.7 |
| v1, 200 periods settled | ss, 1.35 V, 125 C | 8.59 | 25.0 | 1.11 | 1.92 | 1.83 to 2.00 | 23.4 | 7.7 |
| v1 | ff, 1.65 V, -40 C | 12.22 | 39.0 | 1.93 | 2.55 | 2.30 to 2.98 | 5.0 | 11.2 |
| v2, 100 periods settled | ss, 1.35 V, 125 C | 8.19 | 25.4 | 1.00 | 1.81 | 1.73 to 1.90 | 17.4 | 5.6 |
| v2, 100 periods settled | ss, 1.35 V, -40 C | 7.08 | 22.1 | 0.53 | 1.50 | 1.44 to 1.56 | 22.5 | 3.3 |
| v3 | ss, 1.35 V, 125 C | 9.18 | 24.9 | 1.28 | 2.04 | 1.81 to 2.20 | 10.8 | 10.6 |
| v3, 200 periods settled | ss, 1.35 V, 125 C | 9.36 | 25.6 | 1.28 | 2.10 | 1.99 to 2.21 | 12.7 | 10.5 |
| v3 | ss, 1.35 V, -40 C | 10.26 | 32.4 | 0.92 | 1.76 | 1.54 to 1.96 | 14.9 | 8.1 |
| v3 | ff, 1.65 V, -40 C | 12.95 | 35.5 | 1.94 | 2.71 | 2.48 to 3.06 | 3.3 | 17.6 |
| v3 | ff, 1.65 V, 125 C | 11.80 | 28.7 | 1.94 | 2.57 | 2.35 to 2.87 | 3.4 | 19.0 |
| v3, 10 pF (sdec 70) | ss, 1.35 V, 125 C | 8.97 | 24.0 | 1.22 | 1.93 | 1.70 to 2.11 | 16.7 | 10.8 |
| v3, 10 pF (sdec 70) | ff, 1.65 V, -40 C | 13.05 | 35.6 | 1.89 | 2.74 | 2.56 to 2.94 | 7.3 | 17.5 |
| v3, 20 pF (sdec 100) | ss, 1.35 V, 125 C | 8.25 | 21.2 | 1.06 | 1.75 | 1.56 to 1.92 | 21.6 | 11.0 |
| v3, 20 pF (sdec 100) | ff, 1.65 V, -40 C | 13.12 | 35.4 | 1.84 | 2.67 | 2.38 to 2.85 | 13.3 | 18.3 |
| v4, resized driver, 150 periods settled | ss, 1.35 V, 125 C | 8.74 | 23.4 | 0.91 | 1.75 | 1.68 to 1.86 | 15.5 | 4.9 |
| v4, resized driver, 150 periods settled | ff, 1.65 V, -40 C | 12.44 | 38.8 | 1.71 | 2.50 | 2.27 to 2.81 | 4.1 | 12.0 |
| v5, resized driver, 150 periods settled | ss, 1.35 V, 125 C | 5.72 | 14.6 | 0.71 | 1.47 | 1.42 to 1.54 | 3.4 | 5.3 |
| v5, resized driver, 150 periods settled | ff, 1.65 V, -40 C | 12.60 | 38.3 | 1.73 | 2.51 | 2.29 to 2.79 | 4.0 | 13.3 |
| d1, first-draft chain | ss, 1.35 V, 125 C | 2.11 | 6.0 | 0.57 | 1.27 | 1.23 to 1.30 | 0.9 | 9.2 |
| d1, first-draft chain | ff, 1.65 V, -40 C | 12.95 | 36.5 | 1.90 | 2.55 | 2.07 to 2.96 | 13.2 | 14.9 |
| t1, 200 periods settled | ss, 1.35 V, 125 C | | 26.8 | 1.49 | 2.36 | 2.29 to 2.44 | 66.8 | 11.1 |
| t1, 200 periods settled | ff, 1.65 V, -40 C | | 32.8 | 1.91 | 2.72 | 2.51 to 2.93 | 14.3 | 21.7 |

What the runs show:
- A doubler clocked at 2.44 GHz holds GC at only about 2.0 to 2.1 V at 1.35 V and 125 C, not
  the 2.4 V that the stage wants there. Its top plates do not return to the supply within a
  half period, so the pump gives a quarter of its ideal charge and stops well short of 2 VDD.
  In v1 at ss, 1.35 V, 125 C the top plate PA falls to 0.97 V against 1.35 V (`probe.py` on a
  run kept with `--keep`).
- On the resized driver (`driver/README.md`) a pump's load on G or N4 stops G from falling:
  G's low level is 0.51 V with v4 and 0.13 V with v5 at ss, 1.35 V, 125 C (figures g_min_v and
  g_duty_pct), and v5's GC stays at 1.47 V there.
- The cascode's gate charge sets the ripple: GC dips when the switch turns on. With 5 pF the
  ripple is 0.4 to 0.6 V, and MID follows GC's peak, so at 1.65 V the peak, not the mean,
  decides MID. 20 pF brings the ripple down to about 0.45 V at ff, 1.65 V, -40 C and MID to
  1.84 V, but halves the approach speed.
- Every candidate approaches in 3 to 67 periods, where four is the aim. The tripler reaches
  the level (2.36 V settled) but its switches are too slow for the half period, and a pump that
  approaches in four periods would need flying capacitors of 4 pF or more with switches of
  about 250 um, which would load G beyond what the driver gives.
- A rectifier from DRAIN (d1, which takes DRAIN rather than a clock) does not start at 1.35 V:
  with GC at VDD the drain's peaks stay too low to lift the reservoir past GC, and the stage
  stays at 2.1 dBm. The same was seen in `runs/driver-study`.
- The clock-gated v1 burns 2.4 mW in its own plate drivers at 1.35 V, and v3's header saves
  nothing against the first-draft clamp at 1.65 V (19.0 against 18.2 mW at ff, 1.65 V, 125 C),
  because the plates keep swinging on G and GB.

The DC trip points of the thick-pfet sensor (`sense.py`, `sense.txt`) are 0.71 to 1.15 V above
VDD over the corners. The tripler runs found a sensor with its gate on VDD/2 whose trip moves
only 0.03 to 0.07 V over temperature (`tripler/README.md`), used in v4 and v5.

Opening the drawn 0.221 pF shunt MIM of the present schematic (`open_shunt.txt`, made with
`runs/stack-study/sweep.py`) peaks the cascode at 4.70 V at ff, 1.65 V, -40 C and 3.53 V at
125 C, under the 5.0 V row, and the switch at 1.93 and 1.89 V, under 1.95 V.

The load network around the extracted pair (`retune.sh`, `retune.txt`; ideal 2.4 V GC, first
draft chain, ss, 1.35 V, 125 C): feed 2.4, 3.45 and 5 nH at Q 2 and 3 with C0 as sized give
7.57 to 8.75 dBm, against 8.71 dBm as built (3.45 nH, Q 2). Only L0 moves with Q here, so the
Q 3 runs are off resonance. C0 was not retuned with them.

## What a generator must be

`thevenin.sh` (`thevenin.txt`, `gen_thevenin.sp`) replaces the generator by an ideal source
that steps from VDD to its level at the start, behind an output resistance, with MIM
decoupling on GC, on the first-draft chain:

| corner | decoupling | output resistance, ohm | Pout, dBm | PAE, % | MID peak, V | GC range, V | approach, periods |
|---|---|---|---|---|---|---|---|
| ss, 1.35 V, 125 C, 2.4 V | 5.0 pF | 30 | 9.77 | 27.6 | 1.54 | 2.26 to 2.53 | 0.5 |
| ss, 1.35 V, 125 C, 2.4 V | 5.0 pF | 300 | 9.80 | 27.9 | 1.57 | 2.26 to 2.52 | 3.7 |
| ss, 1.35 V, 125 C, 2.4 V | 20 pF | 30 | 9.94 | 28.5 | 1.50 | 2.36 to 2.44 | 1.8 |
| ss, 1.35 V, 125 C, 2.4 V | 20 pF | 100 | 9.94 | 28.5 | 1.50 | 2.34 to 2.43 | 5.6 |
| ss, 1.35 V, 125 C, 2.4 V | 20 pF | 300 | 9.83 | 28.3 | 1.48 | 2.05 to 2.40 | 13.6 |
| ff, 1.65 V, -40 C, 2.7 V | 5.0 pF | 30 | 13.03 | 36.7 | 1.87 | 2.43 to 3.00 | 0.4 |
| ff, 1.65 V, -40 C, 2.7 V | 20 pF | 30 | 13.13 | 37.6 | 1.79 | 2.64 to 2.79 | 1.2 |
| ff, 1.65 V, -40 C, 2.7 V | 20 pF | 100 | 13.14 | 37.7 | 1.80 | 2.63 to 2.79 | 4.2 |
| ff, 1.65 V, 125 C, 2.55 V | 5.0 pF | 30 | 11.88 | 30.1 | 1.86 | 2.31 to 2.81 | 0.4 |
| ff, 1.65 V, 125 C, 2.55 V | 20 pF | 100 | 12.04 | 31.2 | 1.80 | 2.48 to 2.63 | 4.3 |

The ripple is set by the decoupling alone: even 30 ohm leaves 0.27 to 0.57 V with 5 pF, and
20 pF brings it to 0.08 to 0.16 V and MID to 1.80 V at 1.65 V. The approach is the output
resistance against the decoupling and the gate: a hand calculation gives 100 ohm x (20.1 pF of MIM + 1.13 pF of
gate) = 2.1 ns, 5.2 periods, against 5.6 measured at ss, 1.35 V, 125 C. Four periods with
20 pF therefore ask for at most about 78 ohm. A cross-coupled pump gives 1/(2 f Cf) at best,
so that is 2.6 pF a flying capacitor with ideal switches, and the doublers and the tripler
here came out four to seven times above 1/(2 f Cf), which puts a pump that meets it at 10 pF
or more of flying capacitance, with switches and plate drivers to match.

## Not run

No candidate was run at all 13 corners except t1 (`tripler/README.md`), none with mismatch
samples, none with EN toggled, and none extracted. No device's terminal voltages were checked
against the thin oxide's 1.95 V. The search for a driver cell that carries the stage at every
corner with an ideal GC is in `driver/README.md`; its sizes were not run on the driver's own
benches and are not in `wicpa/sizing/driver.py`.
