# Class E stage: design study

The stage is a cascode class E switch driven by an inverter chain, into 50 ohm at 2.44 GHz from
a 1.35 to 1.65 V rail. A thin nfet_01v8 switch (400 um, l 0.15) sits under a thick
nfet_g5v0d10v5 cascode (760 um, l 0.5), drawn as the primitive cell cas_400_760. Their common node is MID, the switch's gate is G and the
cascode's gate is GC. DRAIN carries a shunt cap_mim_m3_1 capacitor to VSS and the series
capacitor C0 to OUT. The feed inductor from the DRAIN supply and the resonator inductor L0 from
OUT to the load are off-block. The driver and the cascode gate's bias share the VDD pin, and
the stage current enters at DRAIN from its own supply, so drain efficiency and PAE are read
apart. Every size comes from the sizing record (`wicpa size`, `wicpa/sizing/stage.py`). The
schematics `xschem/classe_stage.sch` and `xschem/classe_driver.sch` are generated from that
record (`make schematic`). The results at the 13 corners are on the schematic. The stage has no
layout yet; the stack alone has been laid out, extracted and run in the stage (`runs/stack-study`).

## Load network

We use the parallel-circuit class E with a finite DC feed (Grebennikov and Jaeger, IEEE MTT-S
2002), as the plan does. At R = 50 ohm it gives a total shunt capacitance of 0.894 pF and a feed
of 2.387 nH. Sokal's infinite-choke relations (Sokal and Sokal, IEEE JSSC 1975) stay in
`wicpa/sizing/sokal.py` as the tested reference. At 50 ohm they would allow only 0.240 pF of
shunt capacitance, less than the stack's own.

| element | value | source |
|---|---|---|
| load R | 50 ohm | specification |
| total shunt C | 0.894 pF = 0.685 / (omega R) | finite feed |
| feed | 3.45 nH, Rs 1.76 ohm at qind 30 | study: between the network's 2.387 nH and a choke |
| L0 | 6.52 nH = Q R / omega, Q 2.0, Rs 3.33 ohm | study |
| C0 | 0.466 pF, series arm 40 ohm capacitive at f0 | study (x0 = -40 ohm) |
| Pin | -3 dBm available from the 50 ohm source (0.448 V open circuit) | study |

Three choices came from the corner runs rather than from the relations:

- **A longer feed.** With the stack's on-resistance, a feed above the network's 2.387 nH gave
  the 1.35 V corners more power and efficiency. In tuning runs (not committed) a 4 nH feed was
  the best, but the design review (R6) limits the feed's DC drop to 3 % of VDD. At the stage's
  22.5 mA at tt, 3.45 nH drops 39.7 mV (2.6 %), and 3.5 nH would drop 3.0 %.
- **A low loaded Q.** L0's series resistance is Q R / 30, so Q 2 loses 3.3 ohm in series with
  the load where Q 5 would lose 8.3 ohm. It also keeps C0 under 5 V. The price is the second
  harmonic: the stretch row h2 is missed at every corner (-23 to -11 dBc against -30).
- **A capacitive series arm.** C0 is drawn below resonance with L0 (`x0_ohm = -40`). In tuning
  runs of the `tran` bench on the schematic, PAE at ss, 1.35 V, 125 C rose from 24.2 % at x0 =
  -15 ohm to 26.6 % at -40 ohm, and Pout at ff, 1.35 V, 125 C fell from 10.1 to 9.5 dBm. Those
  runs, on the first draft's 840 um cascode, were not committed; the drawn point's figures are
  below.

## Stack and the shunt capacitance bound

The stack's drain charge uses up most of the 0.894 pF. `runs/pair-charge` ramps DRAIN of the
extracted pairs from 0 to 3.6 VDD with the switch off and the cascode gate at VDD + 0.55 V, so
that MID charges too. At ss, 1.35 V, 125 C, the largest corner, the bare devices take 0.885 fF
per um of cascode and the drawn pair's wiring another 0.233 fF/um. The 840 um cascode of the
first draft took 0.908 pF as extracted, more than the whole shunt C. `runs/stack-study` sized
the stack again:

| switch / cascode | stack charge | wiring | drawn MIM | share of 0.894 pF |
|---|---|---|---|---|
| 400 / 840 um (first draft, li gate straps) | 0.738 pF | 0.170 pF | 0.153 pF | over by 0.167 pF |
| 400 / 760 um (drawn) | 0.673 pF | 0.177 pF | 0.221 pF on the schematic | 0.044 pF left in the layout |

`wicpa size` takes both per-um figures and refuses, naming both, a stack whose charge and
wiring exceed the network's shunt C (`tests/test_stage_sizing.py`, one finger past the limit
and one inside). It prints the MIM's share. The schematic's MIM is the total less the stack
(0.221 pF, 25 %), because the schematic has no wiring. In the laid-out stage the wiring takes
0.177 pF of it, and the MIM drawn there will be the remaining 0.044 pF, or none: that is
smaller than the pair's own charge moves over the corners (0.813 to 0.850 pF). 760 um rather
than the 827 um that would just fit leaves that margin for the guard rings and the block's
wiring.

With the extracted pair in place of the bare devices, the stage loses far more than the
pair's DC wiring resistance predicts. `runs/stack-study/loss` traced it to the cascode's gate:
the 0.17 um li strip over each poly strap let the gates far from the rails follow DRAIN. The
pair now draws metal2 lines over the cascode's gate straps, tied to every gate. Even so, the
extracted stack misses the power, efficiency and MID rows (table below, row
wicpa:todo:stack_extracted).

| stack in the stage | Pout ss_lv_hot | DE / PAE ss_lv_hot | Pout ff_lv_hot | MID ff_hv_cold |
|---|---|---|---|---|
| bare 400 / 760 um, MIM 0.221 pF | 9.50 dBm | 41.1 / 26.4 % | 9.40 dBm | 1.90 V |
| extracted cas_400_800, li gate straps, no MIM | 7.74 dBm | 31.4 / 18.7 % | 7.99 dBm | 2.26 V |
| extracted cas_400_800, gate lines, no MIM | 8.25 dBm | 34.3 / 20.8 % | 8.62 dBm | 1.96 V |
| extracted cas_400_760, gate lines, no MIM | 8.13 dBm | 33.8 / 20.4 % | 8.61 dBm | 1.96 V |

A loss budget of the stage with the extracted cas_400_760 (`runs/loss-budget`) shows where the
supply power goes at ss, 1.35 V, 125 C: 6.5 mW into the load at f0, 4.6 mW in the switch, 5.6 mW
in the cascode, 2.0 mW in the pair's wiring, 1.1 mW in the feed's and L0's series resistance, and
9.6 mW in the first-draft driver and its cascode gate pump, of 29.4 mW in all. The wiring's loss
is spread over all six nets. In the stage, shorting every resistor of the pair would give back
1.14 dB, led by the switch's source (0.37 dB) and gate (0.32 dB), while the cascode's gate, the
largest part before its gate lines were drawn, is now worth 0.05 dB (`runs/pair-redraw`).
Removing the wiring's capacitance lowers the output, because it sits inside the network's shunt
capacitance. We redrew the pair where this points: cas_400_760_gl carries metal2 lines over the
switch's gate straps too, which takes G's series resistance from 18.9 to 12.0 ohm and gives the
stage 0.05 dB at ss, 1.35 V, 125 C and 0.03 to 0.06 dB at ff, 1.35 V, 125 C and ff, 1.65 V,
-40 C and 125 C. Two contact columns in the switch's sources, narrower switch fingers and eight
sub-arrays were drawn and run as well, and none did better at the weak corner. The rest of the
resistive loss sits in each finger's own poly and contacts, so the stage keeps cas_400_760, the
sizing record is unchanged, and the missing 0.8 dB at the weak corner is left to the stiff
cascode gate and the retuned network of the next step.

The shunt capacitor and C0 are each two MIM units in series. A ladder of 1 Mohm res_xhigh_po
resistors, one across each unit, splits the DC evenly and holds the middle nodes. No unit sees
more than 3.23 V at any corner (row mim_voltage). A unit is rated 0 to 5.0 V across its plates
(SkyWater SKY130 PDK documentation, Device Details, MiM capacitors, section Spice Model
Information; `runs/mim-cap`).

A wider stack performs better at the low-supply corners, but it breaks the bound. In
`runs/design-study/gate.csv` (square drive, fixed cascode gate, ss, 1.35 V, 125 C, Q 2.5, feed
2.387 nH), a 3,000 um cascode with its gate at VDD gave 9.9 dBm and 37.6 % drain efficiency.
With its gate at VDD its charge is about 2.1 pF (0.69 fF/um, `runs/drain-charge`), more than
twice the network's shunt C. The plan keeps the bound, so
such a stack was not drawn. That table also shows why the cascode's gate must sit above VDD.
For the 800 um cascode with a 0.2 pF MIM, the output rises with the gate:

| cascode gate | Pout | drain efficiency | peak MID |
|---|---|---|---|
| VDD | 2.1 dBm | 11.6 % | 0.62 V |
| VDD + 0.55 V | 8.5 dBm | 27.2 % | 0.99 V |
| VDD + 1.05 V | 10.7 dBm | 37.7 % | 1.42 V |

## Cascode gate above VDD

GC comes from a cross-coupled doubler clocked by G and its complement GB. The doubler's nfets
XQ1 and XQ2 sit in a well at the driver's supply, and its pfets XQ3 and XQ4 sit in a well at
GC. The 0.81 pF pump capacitors XCP1 and XCP2 are each 20 by 20 um. A clamp of a thin and an
lvt nfet diode in series (XK and XK2), from GC to the driver's supply, limits GC at 1.65 V, so
that MID stays under 1.95 V there. XCGC decouples GC with 5.0 pF. A 1 Mohm resistor sets GC to
VDD at the operating point, and XGCD pulls GC to VSS when EN is low.

In the final run (`signoff run signoff/classe_stage.toml`, figure gc_avg_v of `tran`), GC's
mean is 1.91 to 2.14 V at 1.35 V, where the doubler's strength sets it,
and 2.55 to 2.76 V at 1.65 V, where the clamp conducts (0.9 to 1.1 V above the supply). The
VDD-referenced clamp is a compromise. At 1.35 V the stage would like a higher gate, and at
1.65 V MID comes within 26 mV of its limit (ff_hv_hot, 1.924 V). Two earlier drafts showed
what goes wrong. With the doubler's output pfets wired as diodes, the cascode gate crept up for
hundreds of periods at ss, 1.35 V, -40 C. With a decoupling capacitor of 1.5 pF, the gate dipped
by 0.3 to 0.6 V each time the switch turned on. Both cost 2 to 3 dB at 1.35 V in draft runs that
were not committed.

## Cascode gate generator

The plan asks for a generator of its own: GC stiff at its loss-optimal level (about 2.4 V at
1.35 V), low enough at 1.65 V that MID's peak stays at or under 1.85 V, regulated without a
shunt clamp, clocked from G or a labelled node of the driver cell, and settling with a time
constant of at most four carrier periods, so that the `tran` bench can settle in 20 periods.
We tried three kinds of pump in the stage's schematic (`runs/gc-bias`, with the tripler in
`runs/gc-bias/tripler`). None meets the level, the stiffness and the settling together, so the
stage keeps the first-draft driver and its doubler, and the bench keeps its 165 periods. The
attempts are written up in `runs/gc-bias/attempts`.

GC carries no DC load (an ideal 2.4 V source supplies 0.24 uA on average), but the cascode's
gate charge swings every period. In a hand calculation with the model card's 11.6 nm oxide
(2.97 fF/um2) the 760 by 0.5 um gate holds 1.13 pF, and each overlap is 0.21 pF (cgdo 0.275 fF/um). Turning
the cascode off releases about 1.13 pF x 1.3 V of channel charge, and DRAIN's 3.5 V swing
couples 0.21 pF x 3.5 V through the drain overlap, 2.2 pC in all. On 5 pF of decoupling that is
0.35 V of ripple. The runs show 0.22 V (ss, 1.35 V, 125 C, settled) to 0.56 V (ff, 1.65 V,
-40 C, where the sensor's on and off add to it). MID follows GC's peak, so the ripple raises MID
at 1.65 V, and only more decoupling lowers it: 20 pF brought MID to 1.84 V at ff, 1.65 V,
-40 C.

A cross-coupled doubler transfers charge twice a period, so its output resistance is
1/(2 f Cf). For 1.26 pF flying capacitors (25 um MIM) that is 163 ohm, and with 5.0 pF of MIM
and the 1.13 pF gate the time constant is 1.0 ns, 2.4 periods. The doubler on the first-draft
chain's G and GB approached in 10.8 periods (63 % point, ss, 1.35 V, 125 C), four to five times
slower, and held GC at 2.0 to 2.1 V rather than near 2 VDD. Its top plates do not return to
VDD within a half period: in the clock-gated doubler PA fell to 0.97 V against 1.35 V. The
tripler's hand calculation, 1/(f Cf) = 201 ohm with 2.04 pF, against 1.45 kohm measured on
ideal clocks, shows the same cause: a 40 um lvt pfet with the flying capacitor takes 370 ps
against a 205 ps half period, and wider switches load the plates' drivers in turn.

What the generator must be follows from runs with an ideal source behind a resistance
(`runs/gc-bias/thevenin.sh`). The ripple depends on the decoupling alone (0.27 to 0.57 V with
5 pF even at 30 ohm), and 20 pF brings MID to 1.80 V at ff, 1.65 V. With 20 pF the approach is
R (20.1 + 1.13 pF), 5.2 periods at 100 ohm in a hand calculation against 5.6 measured, so four periods ask
for at most 78 ohm, which is 2.6 pF a flying capacitor with ideal switches and about four to
seven times that with the switches these pumps had.

| candidate | GC at ss, 1.35 V, 125 C | approach | MID peak at ff, 1.65 V, -40 C | extra VDD power |
|---|---|---|---|---|
| ideal 2.4 V, driver cell | 2.40 V | none | 1.47 V | none |
| doubler, own plate drivers, clock gated | 1.92 V | 23 periods | 1.93 V | 2.4 mW |
| doubler on G and GB, supply header | 2.10 V | 13 periods | 1.94 V | 1.1 mW |
| the same with 20 pF | 1.75 V after 60 periods | 22 periods | 1.84 V | 1.6 mW |
| tripler, series pass | 2.36 V | 67 periods | 1.91 V | 1.7 mW |

The level matters less than the ripple and the driver. With an ideal GC the stage's PAE at ss,
1.35 V, 125 C moves by 0.3 points from 2.25 to 2.55 V, and 2.1 V costs 0.26 dB against 2.4 V.
The driver cell matters more: in the stage it gives 5.3 dBm at ss, 1.35 V, -40 C and 8.9 dBm
at ff, 1.35 V, 125 C whatever GC is, because G peaks at 1.02 to 1.05 V there. Its own bench
has no row on G's high level. A resized cell (`runs/gc-bias/driver`: header twice as wide, last
nfet halved, last pfet cut to 32 fingers, one more finger on the second pfet) carries the stage
with an ideal 2.1 V GC at all 13 corners (9.55 dBm at least) at 4.98 mW at ss, 1.35 V, 125 C,
but one finger less on the second pfet drops ss, 1.35 V, -40 C to 7.45 dBm, and a pump on G
or N4 stops G from falling (attempts 1 and 2). Drawn and extracted, the resized cell settles
at every corner and takes 4.81 to 6.95 mW at 1.35 V, 125 C, but it still does not switch at
ss, 1.35 V, -40 C and G falls only to 0.60 V at ss, 1.35 V, 125 C
(`runs/gc-bias/driver/extracted.txt`). So the cell keeps its sizes and the stage stays on the
first-draft driver.

With the extracted pair and an ideal, stiff 2.4 V GC on the first-draft chain the weak corner
gives 8.71 dBm, 35.2 % drain efficiency and 22.6 % PAE (`runs/gc-bias/extracted_ideal.txt`).
That is the bound any generator can reach with today's pair and driver, 0.8 dB and 4.4 points
short of the closure the plan asks before layout. Moving the feed between 2.4 and 5 nH with Q
2 or 3 (C0 as sized) gave at most 8.75 dBm (`runs/gc-bias/retune.txt`).

## First-draft driver

The stage's schematic still uses the first-draft driver (`xschem/classe_driver_draft.sch`),
because its cascode gate pump is clocked by two of the driver's inner nodes. The driver cell of
the next section replaces it when the stage is laid out (pending row wicpa:todo:classe_stage).

The input is AC-coupled by 0.98 pF into a self-biased first inverter (lvt, 20/10 um), whose
feedback resistor XRFB is 3.7 kohm. XROFF, 187 kohm from the first inverter's input to VSS,
lifts that inverter's rest output above its trip point by about 13 mV (0.65 V x 3.7 / 187). The
second inverter then rests low, and the chain of six inverters rests with G low. The first two
inverters are lvt. With standard devices at ss, 1.35 V, -40 C the sum of the thresholds is above
VDD, and a self-biased inverter there has almost no gain at 2.44 GHz. After those two, four
standard inverters (50/25, 80/40, 150/75 and 250/125 um) taper by about 1.7 a stage into the
switch's 400 um gate and the pump capacitors. In draft runs a shorter chain with a taper of 3
did not swing G to the rail at ss, 1.35 V, 125 C. The chain's supply is gated by a 3,000 um pfet
header (XH) and decoupled by a 200-finger thin MOS capacitor. When EN is low, XGD holds G low.

Time constants under drive, from hand calculations:

| bias node | time constant | in carrier periods |
|---|---|---|
| first inverter's input: 3.7 kohm x 1.03 pF / (1 + 3.5) | 0.85 ns | 2.1 |
| RFIN coupling: 50 ohm x 0.98 pF | 49 ps | 0.1 |
| GC: doubler output resistance 1 / (2 f0 x 0.81 pF) = 252 ohm, x 5.0 pF | 1.27 ns | 3.1 |

The doubler's estimate holds only where its switches are strong. One long run at ss, 1.35 V,
-40 C (`runs/bias-settling`) shows the gate settling with a time constant of 24.6 periods, far
over the plan's four. The `tran` bench therefore settles for 125 periods, five of these, before
it measures 40. That makes at least 16,500 time points, over the plan's budget of 15,000 for
the extracted block (pending row wicpa:todo:tran_budget).

The driver is expensive. At ss, 1.35 V, 125 C it takes 10.1 mW against the stage's 21.7 mW,
0.47 of the stage's DC power. The plan's targets allow one sixth (design review C3), and even
the third first planned is exceeded. The switch's gate alone takes C V^2 f = 0.7 pF x (1.35 V)^2
x 2.44 GHz = 3.1 mW (hand calculation), and the two self-biased inverters draw 0.74 mA of
class-A current at rest (bench `rest`, tt). The taper's four last stages scale with the switch's
width (`taper` in `wicpa/sizing/stage.py`), so a narrower switch saves driver power, but in
`runs/stack-study` it lost more output than it saved. PAE still meets its row on the schematic.

## Driver cell

`classe_driver` (ports RFIN, EN, READY, VDD, G, VSS) is laid out and signed off as a cell of
its own in CI (`signoff/classe_driver.toml`). Its sizes are in `wicpa/sizing/driver.py`, its
netlist table in `wicpa/blocks/classe_stage.py` and its layout in `wicpa/blocks/classe_driver.py`.
The stage does not use it yet (row wicpa:todo:classe_stage).

| part | devices | role |
|---|---|---|
| XE1, XE2 | 2 x 1 um pfet, 2 x 0.5 um nfet | EN inverter, ENB |
| XHF, XCF | 80 x 5 um pfet (l 0.25); 16 x 5 um nfet, l 4 | front supply VFRONT while EN is high, and its decoupling |
| XA1 to XA4 | 1 um devices, XA4 drawn without a tap | OFF = NAND(EN, READY) |
| XRS, XCM | res_high_po 0.35 x 1 um; cap_mim_m3_1 20 x 20 um | the header's gate HG follows OFF slowly, with VDRV fed back onto it |
| XH, XCV, XVD | 160 x 5 um pfet (l 0.2); 80 x 5 um nfet, l 4; 4 x 1 um nfet | last inverter's supply VDRV, its decoupling, VDRV held low while HG is high |
| XCIN | cap_mim_m3_1, 10 x 10 um, 0.21 pF | RFIN to N1 |
| XPB, XNB | 2 x 8.5 um lvt pfet (l 0.35), 2 x 7.5 um lvt nfet | replica of the first inverter, gate on drain (NB), on VFRONT |
| XRB | res_high_po 0.35 x 0.7 um | NB to N1 |
| XP1, XN1 | 6 x 5 um lvt pfet (l 0.35), 2 x 7.5 um lvt nfet | first inverter, N1 to N2 |
| XP2, XN2 | 8 x 5 um pfet, 6 x 3.75 um lvt nfet | N2 to N3 |
| XP3, XN3 | 22 x 5 um pfet, 6 x 6.25 um lvt nfet | N3 to N4 |
| XP4, XN4 | 50 x 5 um pfet, 12 x 5 um lvt nfet, on VDRV | N4 to G |
| XN1H, XGD | 2 x 1 um nfets on OFF | N1 held low, G held low |

The first inverter is not self-biased. N1 sits at the trip point of a replica whose n-side is
relatively stronger, so it rests under the first inverter's own trip point; N2 then rests high
and G, four inversions on, rests low. The carrier at N1 (about 0.3 V of amplitude at -3 dBm)
swamps that offset under drive.

READY and the soft start. The front (replica and the first three inverters) runs on VFRONT as
soon as EN is high. Until READY, OFF is high: XN1H holds N1 low, so the front stops with N4 high
and XN4 holding G low, and the last inverter's supply VDRV is held at VSS by XVD under a header
that is off. When READY rises, OFF falls at once, but the header's gate HG falls through XRS
(about 1.8 kohm) against XH's gate and the Miller capacitor XCM from VDRV. As the header turns
on, VDRV's rise couples back onto HG and slows it, so VDRV and with it G's swing rise over
several carrier periods rather than in one. G's swing starts 11 to 40 periods after READY
(an 83-period run of bench `ready` on this layout at 13 corners, before the bench was cut to
58 periods; scratch, not kept), later at the slow corners, where the header's threshold lies
further from VDD. The soft start
is not applied when the carrier returns after a loss: in the stage with the extracted pair at
ff, 1.65 V, -40 C, DRAIN - MID peaks at 3.38 V on the carrier's return, under the plan's 4.7 V,
against 4.22 V for a full-swing start from rest (`runs/driver-cell`).

Bench `ready` holds READY low for three periods with the carrier on and then raises it. Each
period's G extremes go to a table, and `benches/ready.py` reads the ramp as the periods from
10 to 90 % of G's settled swing, between whole periods by straight lines. At tt in the sign-off
run it reads 11.79 periods. The same run's G waveform (its deck rerun with `wrdata` of v(g)
added, swings taken per period in numpy; a scratch reading, not kept) first reaches 10 % of its 1.58 V swing in the 24th period after READY and
90 % in the 35th, a count of 11 whole periods. Bench `hold` gives G's peak while READY is low,
and the planted fault ready_tied_high (the NAND takes EN in READY's place) fails its row.

Results of `signoff run signoff/classe_driver.toml` (driver and pair extracted with
capacitance only; 14,009 um2 for the driver's box; runs/benchmark.md gives its cost): DRC, LVS
and extraction pass, the fault is caught, and the run ends SIGNOFF OPEN.

| row | limit | figure | where |
|---|---|---|---|
| g_high_weak, g_low_weak | within 60 mV of the rails at 1.35 V, 125 C | 11.1 mV short, 6.4 mV trough | tt, ss |
| g_high | within 150 mV | 204 mV short; no value | tt, 1.35 V, -40 C; ss, 1.35 V, -40 C |
| g_low | at most 150 mV | -27 mV at most; no value | ss, 1.35 V, -40 C |
| duty | 45 to 80 % | 40.6 to 58.8 %; no value | 40.6 at ff, 1.65 V, 125 C; ss, 1.35 V, -40 C |
| rise, fall (20 to 80 % of G's swing) | at most 80 ps | 66.7 and 69.9 ps; no value | ss, 1.35 V, 125 C; ss, 1.35 V, -40 C |
| settling | at most 4 periods | 2.64; no value | ss, 1.35 V, 125 C; ss, 1.35 V, -40 C |
| ready_gate | at most 50 mV | 0.14 mV | ss, 1.35 V, 125 C |
| soft_start | at least 6 periods | 7.63 to 11.79 | ff, 1.65 V, -40 C to tt |
| rest_gate, rest_current (and 20 samples) | 50 mV, 10 uA | 0.38 mV, 0.092 uA | ff, 1.65 V, 125 C |
| off_current | at most 2 uA at 125 C | 0.10 uA | ff, 1.65 V, 125 C |
| drive_power | at most 4.76 mW at 1.35 V, 125 C | 7.10 (ss), 7.78 (tt), 8.45 mW (ff) | out of reach |

The power row stays out of reach for an inverter chain into the 400 um switch: the switch's gate
alone takes 2.85 mW at ff, 1.35 V, 125 C from an ideal square, and the least chain found from an
ideal input about 4.6 mW before its input stage and wiring (`runs/driver-power`, four attempts
in `runs/driver-study/attempts`).

At ss, 1.35 V, -40 C the extracted chain does not switch G: G stays at VDD, and in the stage the
switch stays on and the stack draws 91 mW through the feed. The schematic switches there. At
that corner every inverter with a standard pfet has its trip point where both devices are in
weak inversion (0.89 + 0.66 V of thresholds against 1.35 V), so only a full swing drives it, and
the layout's wiring leaves the first two stages short of one. Three attempts failed
(`runs/driver-cell/attempts`): the replica chain resized by four searches against the wiring, a
self-biased first inverter, and an AC-coupled second inverter. G's duty also moves over the
corners (40.6 % at ff, 1.65 V, 125 C, 58.8 % at ss, 1.35 V, 125 C), because the chain's DC gain
carries the replica's offset to G far more than the carrier. With R and C extracted the spread
grows to 35 to 66 %, and in the stage the cell then gives 5.14 dBm at ff, 1.35 V, 125 C
(row wicpa:todo:driver_rc). The sign-off extracts capacitance only, because with R and C one
stage run costs three times as much (runs/benchmark.md).

In the stage, with the extracted pair cas_400_760_gl and an ideal stiff 2.4 V cascode gate
(`runs/driver-cell`, 20 settling and 40 measured periods), the cell extracted with R and C gives
9.27 dBm, 34.6 % DE and 26.4 % PAE at ss, 1.35 V, 125 C with 5.66 mW of driver power. The
first-draft chain gives 8.80 dBm and 22.8 % there with 9.69 mW, and an ideal pulse on G 9.90 dBm
and 30.2 % with a stated 5.4 mW driver. The plan's aim at that corner is 9.5 dBm and 27 %.

The layout folds XCV into four rows under XH, straps the combs of XP4, XN4, XH and XHF on
metal2 and metal3, draws metal2 gate lines on the last inverter fed by a spine from N4, and
puts VDD on metal4 and VSS on metal3 planes. The earlier single-row layout lost most of G's
swing with R and C (G 512 mV short of VDD at ff, 1.35 V, 125 C, against 34 mV over it with
capacitance only, bench `drive` through `runs/driver-cell/attempts/bench.py` on that layout's
two extractions; scratch runs, not kept); most of what is left between the two extractions lies in the contact and
diffusion resistance that Magic gives each finger's terminals, which wiring does not change.

## Results at the 13 corners

`signoff run signoff/classe_stage.toml` runs the benches `tran` (125 settling and 40 measured
periods, T/200 steps) and `rest` (operating point, EN high, no carrier) on the schematic. Every
binding row is met at every corner and in the 20 mismatch samples. The run ends SIGNOFF OPEN
only because there is no layout.

| corner | Pout dBm | DE % | PAE % | MID V | DRAIN - MID V | settled dB | MIM V | rest uA | G rest mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.31 | 51.5 | 35.6 | 1.65 | 2.31 | 0.000 | 2.66 | 1.16 | 0.000 |
| tt_lv_cold | 11.62 | 54.3 | 38.9 | 1.21 | 2.54 | 0.000 | 2.45 | 1.05 | 0.000 |
| tt_lv_hot | 9.89 | 44.8 | 28.5 | 1.41 | 1.68 | 0.000 | 2.28 | 1.08 | 0.020 |
| tt_hv_cold | 13.97 | 55.3 | 39.8 | 1.89 | 2.88 | 0.000 | 3.15 | 1.28 | 0.000 |
| tt_hv_hot | 12.62 | 48.0 | 32.0 | 1.90 | 2.23 | 0.000 | 2.85 | 1.32 | 0.025 |
| ss_lv_cold | 10.94 | 49.5 | 36.0 | 0.98 | 2.29 | 0.011 | 2.10 | 0.91 | 0.000 |
| ss_lv_hot | 9.50 | 41.1 | 26.4 | 1.31 | 1.57 | 0.000 | 2.23 | 0.93 | 0.003 |
| ss_hv_cold | 14.36 | 55.4 | 41.2 | 1.82 | 2.69 | 0.000 | 2.98 | 1.11 | 0.000 |
| ss_hv_hot | 12.73 | 46.4 | 32.0 | 1.84 | 2.02 | 0.000 | 2.85 | 1.13 | 0.004 |
| ff_lv_cold | 11.01 | 52.9 | 35.6 | 1.39 | 2.74 | 0.000 | 2.57 | 1.23 | 0.000 |
| ff_lv_hot | 9.40 | 45.2 | 26.9 | 1.47 | 1.93 | 0.000 | 2.31 | 1.30 | 0.130 |
| ff_hv_cold | 13.10 | 53.6 | 36.2 | 1.90 | 3.27 | 0.000 | 3.22 | 1.51 | 0.000 |
| ff_hv_hot | 11.92 | 47.2 | 29.4 | 1.92 | 2.60 | 0.000 | 2.88 | 1.60 | 0.185 |

| row | limit | worst | where | margin |
|---|---|---|---|---|
| pout | at least 9 dBm | 9.40 dBm | ff_lv_hot | 0.40 dB |
| drain_eff | at least 30 % | 41.1 % | ss_lv_hot | 11.1 points |
| pae | at least 25 % | 26.4 % | ss_lv_hot | 1.4 points |
| vds_switch | at most 1.95 V | 1.924 V | ff_hv_hot | 26 mV |
| vds_cascode | at most 5.0 V | 3.27 V | ff_hv_cold | 1.73 V |
| settled | at most 0.05 dB | 0.011 dB | ss_lv_cold | 0.039 dB |
| mim_voltage | at most 5.0 V | 3.23 V | ff_hv_cold | 1.77 V |
| rest_current | at most 10 uA | 1.60 uA | ff_hv_hot | 8.4 uA |
| rest_gate | at most 50 mV | 0.19 mV | ff_hv_hot | 49.8 mV |
| pout_mc, 20 samples at tt | at least 9 dBm | 12.28 dBm | sample 11 | 3.3 dB |
| pae_mc | at least 25 % | 35.6 % | sample 11 | 10.6 points |
| rest_current_mc | at most 10 uA | 1.17 uA | sample 11 | 8.8 uA |
| rest_gate_mc | at most 50 mV | 0.0001 mV | sample 13 | 50 mV |

The margins of vds_switch, pae and pout are thin, and the extracted stack takes them away (the
stack section above). The mismatch samples are run at tt only, as the specification asks, and
they move Pout by 0.06 dB. The G-rests-low margin is set by XROFF's offset of about 13 mV
against the trip-point mismatch of the first two inverters. It holds in the 20 samples at tt.
At 1.35 V, -40 C it fails in some mismatch samples: G rests high and the stack draws DC from
the DRAIN supply until the carrier starts.

At ss, 1.35 V, 125 C the driver takes 10.1 mW against the stage's 21.7 mW, a share of 0.47. The
measured efficiencies allow at most DE / PAE - 1 = 41.1 / 26.4 - 1 = 0.56, and the plan's
targets (DE 35 %, PAE 30 %) one sixth.

## Targets of the plan

At ss, 1.35 V, 125 C the plan's pre-layout targets are Pout 10 dBm, drain efficiency 35 % and
PAE 30 %. On the schematic only the drain efficiency is met: Pout is 9.50 dBm, drain efficiency
41.1 % and PAE 26.4 %. At 1.65 V, -40 C the plan asks MID to stay at or under 1.8 V. It reaches
1.90 V at ff and 1.82 V at ss. DRAIN - MID stays under 4.7 V (3.27 and 2.69 V). These misses
stand as pending row wicpa:todo:design_targets. With the extracted stack the rows themselves are
missed (the stack section above).

## Planted faults on the schematic

`runs/design-study/variants.sh` rebuilds the schematic twice in a scratch copy and runs `tran`
at every corner. The results are in `runs/design-study/variants.txt`.

- **Shunt MIM opened.** The schematic's 0.221 pF MIM is lifted off DRAIN. The cascode then
  peaks at 4.70 V at ff, 1.65 V, -40 C, still under the 5.0 V of vds_cascode, so the fault
  open_shunt_cap would not fail the row that the plan fixes for it. It does fail pout at ss and
  ff, 1.35 V, 125 C (8.45 and 8.72 dBm), pae there, and settled at ss, 1.35 V, -40 C
  (0.065 dB). In the laid-out stage the wiring takes most of that MIM's share, so the MIM there
  is at most 0.044 pF. `runs/stack-study` found no MIM that both leaves the power rows in reach
  and makes the opened MIM fail vds_cascode; the design is not made weaker to catch the fault,
  which stays listed (row wicpa:todo:fault_open_shunt_cap).
- **Stack halved.** The switch goes to 200 um and the cascode to 380 um, and the sizing
  redraws the MIM. Pout falls to 6.5 to 7.3 dBm at the three 1.35 V, 125 C corners, and to
  -0.4 dBm at ss, 1.35 V, -40 C, where the halved stage does not settle (0.24 dB). So
  halved_switch_width would fail pout, as the plan requires.

## Not run

No layout of the stage, so no DRC, LVS or extraction of it; the layout rows stay pending. The
stack alone was extracted and run in the stage at three corners (`runs/stack-study`); the
extracted stage at every corner takes about 25 minutes a batch of three and is not part of CI.
The benches band and off (stretch rows flatness and leakage) are not written; with EN low the
schematic stage fails leakage at 125 C (the first-draft driver's header XH leaks). The thin-only
halving case is not built. The tuning runs that chose the feed, x0 and the first draft's driver
taper were run in scratch copies and are not committed.
