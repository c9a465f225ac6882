# Driver cell in the stage: a change that holds pout at every corner

The chosen driver keeps the cell's topology: the replica-biased input, four inverters and the
header. Four arrays change. The header is twice as wide, so VDRV sags less under drive. The
last inverter's nfet is halved and its pfet cut by a fifth, so G stays high longer and the
crowbar current drops. The second inverter's pfet gets one more finger. With the ideal cascode
gate at 2.1 V the stage meets pout >= 9.3 dBm, drain efficiency >= 30 % and PAE >= 25 % at
all 13 corners on the schematic. The driver also takes less power than the cell as drawn: 4.98,
5.60 and 6.14 mW at ss, tt and ff, 1.35 V, 125 C, against 5.33, 5.84 and 6.38 mW.

| instance | model | finger um | fingers, cell | fingers, chosen | L um |
|---|---|---|---|---|---|
| XH | pfet_01v8 | 5.0 | 120 | 240 | 0.25 |
| XP2 | pfet_01v8 | 5.0 | 6 | 7 | 0.15 |
| XP4 | pfet_01v8 | 5.0 | 40 | 32 | 0.15 |
| XN4 | nfet_01v8_lvt | 5.0 | 12 | 6 | 0.15 |

The other arrays, XCIN and XRB keep the sizes in `wicpa/sizing/driver.py`. The replica and the
first inverter are untouched, so N1 rests under the first inverter's trip point by the same
width ratio as before. Bench `rest` (EN high, no carrier) puts G at 0.39 mV at most (ff, 1.65 V,
125 C) and the drain's rest current at 1.63 uA at most.

## Results at the 13 corners

`./run.sh` writes `results.txt`. The rows here are `../study.py --generator ../gen_ideal.sp --set
vgc=2.1 --driver-netlist nets/chosen.spice --corner ...`, four corners a call. G's figures come
from the bench copy `../tran_study.sp`, which prints G's minimum, maximum and duty at vdd / 2.

| corner | pout dBm | DE % | PAE % | vds_sw_max V | pdriver mW | G min / max V | G duty % |
|---|---|---|---|---|---|---|---|
| tt | 12.04 | 52.4 | 41.4 | 1.214 | 6.91 | -0.06 / 1.54 | 57 |
| tt_lv_cold | 10.64 | 52.4 | 41.4 | 1.134 | 4.64 | -0.06 / 1.31 | 59 |
| tt_lv_hot | 10.21 | 44.1 | 34.0 | 1.263 | 5.60 | -0.01 / 1.38 | 62 |
| tt_hv_cold | 13.43 | 58.2 | 46.5 | 1.164 | 8.50 | -0.07 / 1.70 | 54 |
| tt_hv_hot | 12.26 | 48.6 | 37.0 | 1.308 | 9.55 | -0.04 / 1.69 | 54 |
| ss_lv_cold | 10.05 | 46.6 | 37.4 | 1.067 | 3.97 | 0.04 / 1.26 | 62 |
| ss_lv_hot | 10.37 | 40.3 | 32.5 | 1.185 | 4.98 | 0.11 / 1.38 | 68 |
| ss_hv_cold | 13.85 | 55.5 | 46.0 | 1.106 | 7.86 | -0.07 / 1.71 | 58 |
| ss_hv_hot | 12.28 | 44.3 | 34.9 | 1.244 | 8.84 | -0.04 / 1.69 | 58 |
| ff_lv_cold | 10.47 | 53.8 | 41.0 | 1.194 | 5.22 | -0.06 / 1.35 | 56 |
| ff_lv_hot | 9.55 | 44.6 | 32.3 | 1.329 | 6.14 | -0.02 / 1.37 | 56 |
| ff_hv_cold | 12.62 | 58.3 | 43.6 | 1.217 | 9.38 | -0.06 / 1.70 | 50 |
| ff_hv_hot | 11.69 | 49.6 | 35.5 | 1.365 | 10.47 | -0.03 / 1.68 | 52 |

The cell as drawn gives 5.28 dBm at ss_lv_cold, 9.18 at tt_lv_cold and 8.92 at ff_lv_hot in the
same runs, and 9.37 and 9.39 dBm at tt and ss, 1.35 V, 125 C.

## How we got there

An ideal square on G (`nets/ideal_*.spice`, no driver power) shows what the stage wants. At
ff, 1.35 V, 125 C it gives 9.19 dBm at 45 % duty and 50 ps edges, 9.69 at 50 %, 10.05 at 55 %
and 10.27 at 60 %. With 100 ps edges, 50 % gives 9.14 and 55 % gives 9.64. So a G that stays
high a little longer than half the period lets the edges be slower, and that is cheaper than
sharp edges.

| step (`nets/`) | ss_lv_cold | tt_lv_cold | ss_lv_hot | ff_lv_hot | pdriver ff_lv_hot |
|---|---|---|---|---|---|
| cell | 5.28 | 9.18 | 9.39 | 8.92 | 6.38 mW |
| header360 (XH x 3) | 8.62 | 9.99 | 9.44 | 8.92 | 6.76 mW |
| header360_p4x50 (and XP4 50) | 10.41 | 10.88 | 9.92 | 9.18 | 7.10 mW |
| header360_n4x8 (and XN4 8) | 9.22 | 10.47 | 9.97 | 9.30 | 6.58 mW |
| chosen | 10.05 | 10.64 | 10.37 | 9.55 | 6.14 mW |

The header is worth 60 to 70 mV on VDRV under drive (1.28 V mean at ff_lv_hot with 120
fingers) and brings ss_lv_cold back from the stall, but does nothing at ff_lv_hot. What moves
ff_lv_hot is G's duty: a smaller XN4 slows G's fall and lengthens its high time, and a larger
XN4 (16 fingers, `header360_p4x50_n4x16`) cost 0.27 dB. Scaling the chain up, as in the earlier runs, pushes the duty the
wrong way.

Two (1+1) searches of the finger counts (`search.py`, logs `search-a.txt` and `search-b.txt`)
looked for the least power at ff_lv_hot with pout, DE and PAE held with margin at ss_lv_cold,
ss_lv_hot, tt_lv_hot and ff_lv_hot. The first search also halved the first inverter and its
replica together (r = 1), which cuts the class-A current at rest (1.19 mA at ff_lv_hot, about
1.6 mW). It reached 5.06 mW (`half_front`), but that driver passes at ss_lv_cold with G stuck
between 0.67 and 1.33 V (96 % duty). The stage then runs as a driven resistor and still prints
12 dBm at 46 % DE. The second search therefore also holds G under 0.2 V low, over 1.2 V high
and its duty between 45 and 75 %. Its best was the chosen sizes with a 227-finger header, and
240 fingers were taken for the netlist. No feasible point with the half-size front end was
found.

A six-inverter chain on the half-size front end, tapering by about 2 from 10/5 to 130/25 um
(`six_inverters`), lost ss_lv_cold (1.68 dBm, G reached only 1.01 V) and took 5.64 mW at
ff_lv_hot. A second inverter that copies the first one's devices (low-Vt pfet, 0.35 um) was
tried on the same front end (`copy_second_x1` to `x3`). At the first inverter's width G stayed
between 0.76 and 1.35 V at ss_lv_cold and ff_lv_hot gave 8.55 dBm. At two and three times that
width G stuck high at ss_lv_cold, tt_lv_cold and ss_lv_hot.

## Margin and its limits

The chosen point is narrow in the second inverter's pfet. With 6 fingers (`chosen_p2_6`) ss_lv_cold
falls to 7.45 dBm and ff_lv_hot to 9.29. With 8 fingers (`chosen_p2_8`) pout holds, but G
no longer falls below 0.52 V at ss_lv_cold (81 % duty). N2 has slow edges because the first
inverter's pfet is low-Vt and 0.35 um long. The second inverter, a standard pfet over a low-Vt nfet, has a
trip point that does not follow N2's centre over process and temperature, so G's duty at
ss, 1.35 V, -40 C moves by 10 to 20 points a finger (51, 62 and 81 % at 6, 7 and 8 fingers). A drawn cell adds wiring capacitance on N2 (the
cell's extraction put about 16 fF there), which is of the same order as one finger of XP2. We
expect the extracted cell to land elsewhere on this slope, so the chosen sizes need a run on
the extracted cell before they are taken.

The driver still misses the drive_power row (4.76 mW at 1.35 V, 125 C). The figures here are
the stage's pdriver on the schematic, not the driver's own drive bench.

## Not run

- The driver's own benches (duty, rise, fall, settling, off current, rest with mismatch) on the
  chosen sizes. The header's off current at 240 fingers was not run. It was 0.0041 uA at 120.
- Layout, extraction and the extracted stack (`--extracted`).
- The real cascode gate generators. Every figure here uses the ideal 2.1 V source.
- Monte Carlo samples, and pin other than -3 dBm.

## The chosen sizes on the extracted cell

The cell's layout needs an even number of fingers, so XP2 was drawn as 8 fingers of 4.375 um
(35 um, as 7 of 5 um; the stage's figures with `nets/chosen_w8.spice` match those of
`nets/chosen.spice` within 0.05 dB at ss and tt, 1.35 V, -40 C, ss and ff, 1.35 V, 125 C). In a
scratch copy with those sizes in `wicpa/sizing/driver.py`, `make schematic netlist layout` and
`signoff run signoff/classe_driver.toml` gave DRC, LVS and extraction clean (15,096 um2) and the
figures in `extracted.txt`. Settling now holds at every corner (1.28 to 2.73 periods) and the
power is lower (4.81, 6.25 and 6.95 mW at ss, tt and ff, 1.35 V, 125 C, against 5.43, 6.57 and
7.19), but the extracted chain still does not switch at ss, 1.35 V, -40 C, and at ss, 1.35 V,
125 C G now falls only to 0.60 V (0.28 V before) with an 85 % duty, and the falls at ss, 1.65 V,
125 C and tt, 1.35 V, 125 C are 82.5 and 81.5 ps against 80. The halved last nfet has too
little margin once the wiring is on N4 and G, so the change is not taken into the cell.

## Files

| file | content |
|---|---|
| `drivers.py` | writes `nets/NAME.spice` from the cell's size table and a JSON list of changes |
| `wave.py` | G and chain waveforms of a kept run (levels, duty, 10-90 % edges) |
| `search.py` | the finger search |
| `variants.txt` | the size changes of each netlist in `nets/` |
| `extracted.txt` | the driver's own bench on the extracted cell with the chosen sizes |
| `run.sh`, `results.txt` | the runs quoted above and their printed lines |
