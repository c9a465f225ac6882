# Cascode gate generator: tripler with a series pass device

The best candidate here is `gen_t1.sp`. It has three parts. A two-stage cross-coupled pump runs freely from the driver's G and GB and charges VP to up to 3 VDD. A thick pfet pass device connects VP to GC. A sensor switches the pass device on while GC is below its trip point. The pump is never clock gated. GC is set by the series pass device alone, and nothing in the generator shunts GC except the sensor's own current (about 34 uA at the trip point).

It does not meet the targets. It settles close to the wanted level at ss_lv_hot and ff_hv_cold, but its approach takes 14 to 67 carrier periods, where at most 4 are wanted. Its ripple is 0.15 to 1 V p-p, and it costs 2 to 7 mW more driver power than the ideal GC. The sensor is the part worth keeping (see below).

## Devices of gen_t1 (run with wpass=12)

| Group | Device | Type | W / L (um) or size |
|---|---|---|---|
| enable | XE1, XE2 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.5 / 0.15 |
| enable | XGCD (GC to VSS, gate ENB) | nfet_g5v0d10v5 | 2 / 0.5 |
| enable | XRPU (GC to VDD) | res_xhigh_po | 0.35 / 175 |
| stage 1 | XCA1, XCB1 (plates G, GB) | cap_mim_m3_1 | 30 x 30 (2.04 pF) |
| stage 1 | XN11, XN12 (body VDD) | nfet_01v8_lvt | 20 / 0.15 |
| stage 1 | XP11, XP12 (n-well V1) | pfet_01v8_lvt | 40 / 0.35 |
| stage 2 | XCA2, XCB2 (plates GB, G) | cap_mim_m3_1 | 30 x 30 |
| stage 2 | XN21, XN22 (p-well V1) | nfet_01v8_lvt | 20 / 0.15 |
| stage 2 | XP21, XP22 (n-well VP) | pfet_01v8_lvt | 40 / 0.35 |
| reservoir | XCVP | cap_mim_m3_1 | 30 x 30 |
| sensor | XR1, XR2 (VDD/2 divider) | res_xhigh_po | 0.35 / 75 each |
| sensor | XS (source GC, gate SG) | pfet_g5v0d10v5 | 1 / 0.5 |
| sensor | XK (SN to VSS) | res_xhigh_po | 0.35 / 3.5 |
| comparator | XCP, XCN | pfet/nfet_g5v0d10v5 | 1 / 0.5 |
| comparator | NAND with EN (XAP1/2, XAN1/2), inverter XOP/XON | 01v8 | 2, 4 / 0.15 |
| level shift | XLN1, XLN2 | nfet_g5v0d10v5 | 8 / 0.5 |
| level shift | XLP1, XLP2 (n-well VP) | pfet_g5v0d10v5 | 1 / 0.5 |
| pass | XPASS (VP to GC, n-well VP) | pfet_g5v0d10v5 | 12 / 0.5 |
| decoupling | XCGC | cap_mim_m3_1 | 70 x 70 |
| decoupling | XMGC (gate GC) | nfet_g5v0d10v5 | 5 / 4, m=1 |

Stage 2 is clocked in antiphase to stage 1, so it draws from V1 in the half period when stage 1 delivers into it. Every thin device sits between two nodes of one stage and sees about VDD. The thin nfets of stage 2 are in their own p-well at V1, and the pfets' n-wells are at the stage outputs. We did not probe the terminal voltages of every device at every corner, so the 1.95 V rule is unchecked in simulation.

## Sensor

We sense with a thick pfet whose gate is on a VDD/2 divider and whose drain feeds a 20 kOhm xhigh_po resistor. The pfet then trips at about VDD/2 + 1.5 V. That is close to its zero-temperature-coefficient point, so the trip moves by only 0.03 to 0.07 V between -40 and 125 C. Because the gate sits at VDD/2, the trip rises by only half of any rise in VDD, which is what the stage wants. It wants about VDD + 1.05 V at 1.35 V and a lower margin at 1.65 V.

Trip point above VDD (DC, `../sense.py`, SN at VDD/2):

| Sensor | ss_lv_hot | ss_lv_cold | ff_hv_cold | ff_hv_hot | ff_lv_hot | ss_hv_cold | tt |
|---|---|---|---|---|---|---|---|
| gate VDD, nfet sink W0.42 L8 (the gc-bias sensor) | 0.81 | 1.09 | 1.05 | 0.77 | 0.71 | 1.15 | 0.95 |
| same, lvt nfet diode W0.42 L0.5 in series | 1.34 | 1.71 | 1.68 | 1.29 | | | |
| gate VDD/2, resistor L5 | 0.80 | 0.92 | 0.77 | 0.69 | 0.75 | 0.84 | 0.80 |
| gate VDD/2, resistor L3.5 (used) | 0.97 | 1.05 | 0.93 | 0.91 | 0.93 | 0.98 | 0.97 |
| gate VDD/2, resistor L3 | 1.06 | 1.11 | 1.01 | 1.01 | 1.03 | 1.06 | 1.05 |

Both the lvt diode and the nfet sink gated by VDD move the trip too far. The diode adds about 0.5 V with its own negative tempco. The sink's current grows with VDD and at ff, which raises the trip at ff_hv, where it should fall. With an ideal stiff GC, vds_sw_max reaches 1.85 V at about GC = 2.83 V (ff_hv_cold) and 2.68 V (ff_hv_hot). Pae at ss_lv_hot is flat within 0.3 points from 2.25 to 2.55 V. The L3.5 sensor lands inside that window with about 0.1 V to spare.

Note that with a pass device, which can only source charge, the sensor sets GC's minimum and not its mean. The cascode's coupled charge comes back every period, so the mean sits half a ripple above the trip and the peak a full ripple above it. At ff_hv_cold, settled, gc_min is 2.51 V against a DC trip of 2.58 V, and the peak is 2.93 V.

## What was tried

| Candidate | Result |
|---|---|
| t1, pass W 30 | ss_lv_hot 1.76 V after 20 periods and 2.36 V settled, ripple 0.15 V. ff_hv_cold spikes to 2.94 V (vds_sw_max 1.92). |
| t1, pass W 12 (chosen) | ff_hv_cold stays at 1.82 V after 100 periods and 1.91 V after 200 periods. ss_lv_hot reaches 2.36 V after 200 periods. |
| t1, pass W 5 | ss_lv_hot only 1.99 V after 100 periods |
| t1, more switch width (up to 60 / 250 um) | Worse in the stage (GC 1.45 to 1.55 V at ss_lv_hot after 20 periods). The cross-coupled gates load G and GB further. |
| t2: t1 with its own plate inverters from G | The two inverter paths drifted by nearly half a period, so the plates ran in phase and the pump stalled (1.39 V) |
| t3: two-stage Dickson of lvt nfet diodes | The diodes are far too resistive at 2.44 GHz. GC reached 1.44 V at ss_lv_hot. The first try had the p-wells on the cathodes, which forward-biases them on every reverse half period. The wells belong on the anodes. |

`pump_bench.py` drives the t1 pump alone from ideal complementary clocks (60 ps edges) into 10 pF at ss_lv_hot. VP reaches 1.66 V after 4 periods and 2.52 V after 20. With 60 / 200 um switches it reaches 1.92 V after 4 periods and 3.02 V after 20.

In the stage, GB reaches only 1.17 V with the four fly caps on the driver, and G lags GB by 50 to 100 ps. This is why t1 in the stage is slower than on the bench.

## Figures, gen_t1 with wpass=12, 20 periods settled, 40 measured

Command: `python3 study.py --draft --generator tripler/gen_t1.sp --set $T1 wpass=12 --corner ...` (T1 as in run.sh).

| Corner | pout_dbm | de_pct | pae_pct | vds_sw_max | gc_avg_v | gc_max_v | gc_min_v | gc_tau_periods | pdriver_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.21 | 50.5 | 32.5 | 1.77 | 2.29 | 2.76 | 1.77 | 23.5 | 16.73 |
| tt_lv_cold | 10.77 | 51.1 | 34.3 | 1.01 | 1.69 | 1.98 | 1.45 | 23.6 | 9.97 |
| tt_lv_hot | 8.88 | 41.4 | 23.0 | 1.29 | 1.77 | 2.12 | 1.41 | 25.6 | 12.80 |
| tt_hv_cold | 14.14 | 52.3 | 36.0 | 1.90 | 2.70 | 2.96 | 2.22 | 18.4 | 21.14 |
| tt_hv_hot | 12.49 | 47.4 | 28.8 | 1.89 | 2.46 | 2.81 | 1.88 | 22.4 | 22.40 |
| ss_lv_cold | 7.73 | 30.9 | 20.2 | 0.58 | 1.48 | 1.57 | 1.40 | 11.9 | 7.68 |
| ss_lv_hot | 7.06 | 32.1 | 16.7 | 1.04 | 1.63 | 1.90 | 1.38 | 26.7 | 11.61 |
| ss_hv_cold | 14.38 | 54.0 | 37.9 | 1.84 | 2.58 | 2.97 | 2.04 | 22.5 | 20.14 |
| ss_hv_hot | 12.26 | 44.6 | 27.6 | 1.84 | 2.34 | 2.82 | 1.79 | 25.4 | 21.44 |
| ff_lv_cold | 10.92 | 51.9 | 33.2 | 1.44 | 1.98 | 2.40 | 1.58 | 21.5 | 11.93 |
| ff_lv_hot | 8.92 | 44.1 | 23.2 | 1.50 | 1.89 | 2.31 | 1.45 | 23.6 | 13.70 |
| ff_hv_cold | 13.29 | 50.5 | 32.5 | 1.95 | 2.73 | 2.97 | 2.39 | 14.3 | 21.79 |
| ff_hv_hot | 11.88 | 46.7 | 26.6 | 1.94 | 2.51 | 2.81 | 1.95 | 19.4 | 23.14 |

Settled (`--settle 200 --measure 20`):

| Corner | pae_pct | vds_sw_max | gc_avg_v | gc_max_v | gc_min_v | pdriver_mw | ideal GC, pdriver_mw |
|---|---|---|---|---|---|---|---|
| ss_lv_hot | 26.8 | 1.49 | 2.36 | 2.44 | 2.29 | 11.09 | 9.41 (vgc=2.35) |
| ff_hv_cold | 32.8 | 1.91 | 2.72 | 2.93 | 2.51 | 21.68 | 14.83 (vgc=2.6) |

After 20 periods no corner is settled, so the 13-corner rows show the ramp and not the regulated level. The lv corners are still at 1.5 to 2.0 V. Above VDD, gc_tau_periods is 12 to 27, and 53 to 67 settled at ss_lv_hot.

## Hand calculation

Each cross-coupled stage transfers charge twice a period, so a stage's output resistance is 1/(2 f C) and two stages in series give R = 2/(2 f C) = 1/(f C). With C = 2.04 pF (AC at ss_lv_hot) and f = 2.44 GHz, R = 201 Ohm. GC's load is the 70 x 70 MIM (about 11 pF), the cascode gate (about 1 pF) and VP's 2 pF through the open pass device, so C_load is about 14 pF. Then tau = R C_load = 2.8 ns, or 6.9 periods.

The pump's limit is 3 VDD = 4.05 V at 1.35 V. The 63 % point towards 2.36 V is 1.35 + 0.632 x 1.01 = 1.99 V. Reaching it takes tau ln(2.70 / (2.70 - 0.64)) = 0.27 tau, or 1.9 periods.

We measured 53 to 67 periods in the stage. On the bench with ideal clocks, VP reached 2.52 V after 20 periods into 10 pF. That fits an effective tau of 14.5 ns, which is R = 1.45 kOhm, or 7 times 1/(f C). The cause is the switches. The 40 um lvt pfet conducts 0.54 mA at 0.1 V (185 Ohm, ss_lv_hot), so its R C with the fly cap is 370 ps against a half period of 205 ps. For the 1/(f C) figure to hold, the pfets need about 250 um and the nfets about 60 um. Their gate capacitance (about 0.7 pF per pfet) then becomes comparable to the fly cap. A 4-period approach into 10 to 14 pF therefore asks for 4 pF or more per fly cap, with switches and clock drivers to match. G and GB already sag with 2 pF on each.

## Not run

- No extracted runs, no `--settle 200` at any corner other than ss_lv_hot and ff_hv_cold, and no EN-low or EN-toggle transient.
- No probe of device terminal voltages for the 1.95 V thin-oxide rule or the 5 V gate rule. With XPASS and XLP fully on at ff_hv, VP is up to 3 VDD = 4.95 V across the gate oxide.
- No larger decoupling (MOS under MIM), because the approach was already far too slow with 11 pF.
- No clock-gated tripler. With GC regulated below 2 VDD (2.6 V against 3.3 V at 1.65 V), the stage-2 input V1 would sit above GC when the pump stops. The thin stage-2 pfets would then exceed 1.95 V, and their n-wells on GC would forward-bias. This is why a series pass device was used instead.

## Files

| File | Contents |
|---|---|
| gen_t1.sp, gen_t2.sp, gen_t3.sp | candidates |
| sense_ztc.sp, sense_diode.sp | sensors for `../sense.py`, the DC trip point at chosen corners |
| pump_bench.py, pump_xc.sp | the tripler alone, ideal clocks, 10 pF load |
| ../probe.py | waveform min/max of a kept run (sets ngspice's hsa compatibility) |
| run.sh, results.txt | the runs quoted and their printed lines |
