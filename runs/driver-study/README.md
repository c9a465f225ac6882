# Driver study

The committed driver (six inverters tapering by about 1.7 into the 400 um switch, its first
inverter self-biased through a 3 um res_high_po) draws 10.1 mW at ss, 1.35 V, 125 C in the stage
(`signoff run signoff/classe_stage.toml`, pdriver_mw), 0.47 of the stage's DC power. The power
budget of the design targets is one sixth of the stage's DC power at 10 dBm and 35 % drain
efficiency, 4.76 mW. In a driver-only deck at that corner (not committed) the chain alone took
9.17 mW, of which 6.9 mW stayed when the switch was removed: the chain's own capacitance, with
its last inverter (250 / 125 um) nearly as large as the switch, costs three times its load.

This study looks for a chain of four inverters with a fan-out of about 2 to 3 into the switch,
and an input stage that rests with G low by construction rather than by skewing the second
inverter. The first inverter (low Vt) is AC-coupled from RFIN and biased from a diode-connected
replica of itself through a short res_high_po (`XRB`, 0.35 x 0.7 um). The replica's n-side is
relatively stronger, so its trip point and hence N1 sit a little under the first inverter's,
and G follows N1 through an even number of inversions. With no resistor from the first
inverter's output back to its input, the bias node's time constant is set by the replica's
output resistance and XRB against the 0.2 pF coupling MIM, not by a Miller-divided feedback
resistor.

## What was run

- `run.py` puts each variant of `drivers.py` in the committed stage (stack, MIMs, load network
  of `benches/tran.sp`), with the cascode gate held by a source at the committed design's
  level at each corner (`corners.txt`), and runs 40 periods to settle and 40 to measure at the
  13 corners. The stage's figures are as `tran` prints them; pdriver_mw is the VDD supply's
  power, here the driver's alone. Output: `output.txt`.
- `rest_settle.py` runs each variant alone into the switch's gate: the operating point with no
  carrier (G's level and the driver's current) and a 40-period run from that point with the
  carrier switched on, from which the time constant of N1's and VDRV's per-period mean is read
  (periods until the mean is within 1/e of its first step from its final value). Output:
  `rest_settle.txt`, variants T4a and U2.

Both write their decks and logs under `build/driver-study/`. They need `make netlist` first.

## Results

At ss, 1.35 V, 125 C, the four-inverter chains draw 4.0 to 4.9 mW against the committed
10.1 mW. With T4a, U1 and U2 the stage gives 10.3 to 10.6 dBm, 38 to 41 % drain efficiency and
32 to 33 % PAE, U3 only 29.7 % and 25.5 %. These figures leave out the cascode gate's pump,
about 0.9 mW in the committed design (its 10.1 mW less the chain's 9.17 mW). For T4a and U2 the bias node settles with a time constant of 1 to 2.7 carrier
periods at every corner, except T4a at tt, 1.35 V, -40 C, where N1's mean had not settled
within the 40 periods. VDRV settles within one period, except U2 at ff, 1.65 V, 125 C (1.4
periods); a figure under one period reads about 19 % long (`tests/test_driver_study.py`).

| variant | ss_lv_hot driver | ss_lv_hot Pout / DE / PAE | worst corner of the stage rows | rest |
|---|---|---|---|---|
| T4a | 4.27 mW | 10.55 dBm / 39.7 % / 33.0 % | ss_lv_cold DE 29.1 % (row 30 %) | G at most 8.0 mV |
| U1 | 4.35 mW | 10.61 dBm / 38.5 % / 32.1 % | ss_lv_cold -0.06 dBm (stuck) | not run |
| U2 | 4.86 mW | 10.26 dBm / 41.2 % / 33.0 % | every row met; ff_lv_hot 9.55 dBm | G rests high at ff_lv_cold, ff_lv_hot, ff_hv_cold |
| U3 | 4.01 mW | 10.35 dBm / 29.7 % / 25.5 % | ss_lv_cold stuck | not run |

No variant is ready. The chain works at ss, 1.35 V, -40 C only at some sizes, and G's duty
moves from 48 to 86 % over the corners. The rest margin depends on the first inverter's trip
point against the second's (low Vt against standard), not only on the replica's offset: U2,
with the replica at the same ratio to the first inverter as T4a, rests with G high at three
ff corners. Earlier sweeps in scratch decks (not committed) left out the junction areas and looked
robust; with the kit's areas, as xschem writes them, every variant slowed, so the committed
scripts carry them.

## Later variants

`drivers.py` gained the families W, X, Y, Z (low-Vt nfets in the tail, "nlvt"), S (the last
inverter's gates driven apart, "split") and R (for a narrower switch, with `THIN_FINGERS=64` in
the environment). `run.py` also takes `CORNERS=a,b` (a subset), `GCV=...` (another cascode gate
level), `PUMP_LOAD=1` (the first-draft pump's load on G) and the variant `IDEAL` (the switch's
gate from an ideal 50 ps square, printing the power it draws, pgate_mw). Outputs kept:
`output-z7.txt` (W4 and Z7 at the 13 corners), `output-ideal.txt`, `rest_settle-z7.txt`. The
three attempts at the power budget are summed up in `attempts/`. Z7 became the driver cell
after changes made in its own benches (`signoff/classe_driver.toml`): the third pfet from 12 to
16 fingers, the last pfet from 34 to 40 and the last nfet from 10 to 12, for ss, 1.35 V, -40 C,
a 0.25 um header of 120 fingers against leakage, and the first inverter and its replica made
1.5 times wider once the extracted chain stopped at ss, 1.35 V (`docs/design.md`, Driver cell).

## The cascode gate's pump without the driver's inner nodes

The stage's doubler is clocked by G and by GB, the first-draft driver's second-last node. The
driver cell has only G, so the pump needs its own clocks. These were tried in the stage's
schematic on a scratch branch (`signoff sim signoff/classe_stage.toml tran --schematic
--samples 0`; the branch and its runs are not committed):

| clocks | GC at ss, 1.35 V, 125 C | stage at ss, 1.35 V, -40 C |
|---|---|---|
| CK and CKB buffered from G (three inverters) | 1.52 V | pump dead, 5.97 dBm |
| G and one inverter, 0.4 pF pump capacitors | 1.73 V, still rising | G not pulled low, 4.07 dBm |
| an own small chain from RFIN | 1.65 V | 1.55 dBm |
| a rectifier from DRAIN with a small clamp | 1.28 V | 2.00 dBm |

The first-draft pump reaches 2.12 V there. A stiff GC matters: with the gate fed through 1 Mohm
and 3 pF from an ideal 2.12 V, Pout at ss, 1.35 V, 125 C fell from 10.5 to 9.8 dBm. The stage
therefore keeps its first-draft driver until a pump clocked from G alone holds GC at every corner.

## Not done here

Mismatch samples of the variants were not run in this harness. The chosen cell's mismatch, its
crossings (`runs/driver-crossings`), its settling against a hand calculation
(`runs/driver-settling`) and its layout and configuration (`signoff/classe_driver.toml`) came
later. A pump clocked without the first-draft driver's inner node GB was not found (above).

A next attempt should set the offset at N1 so that the first inverter's gain alone drives N2
past the second inverter's trip point at every corner, with the second inverter low Vt as
well, and check ss, 1.35 V, -40 C first.
