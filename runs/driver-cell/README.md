# The stage on the driver cell

Here the stage runs its own `tran` bench with the driver cell `classe_driver` in the loop. The
cell drives G of the extracted pair cas_400_760_gl (R and C), and the cascode gate GC is an
ideal, stiff 2.4 V source. The series C0 stack comes from the schematic. No shunt MIM is drawn,
because the pair's own charge and wiring take its place (as in `runs/pair-redraw`). We compare
the cell with the first-draft chain (its doubler removed) and with an ideal pulse on G.

On its schematic the cell carries the stage at tt, ss, 1.35 V, 125 C and both 1.65 V corners. It
misses the 9 dBm and 25 % PAE rows at ss, 1.35 V, -40 C (6.99 dBm) and ff, 1.35 V, 125 C
(8.48 dBm). At the weak corner it gives 9.21 dBm and 26.1 % PAE, against 8.80 dBm and 22.8 %
for the first-draft chain and 9.90 dBm and 30.2 % for an ideal pulse with a 5.4 mW driver. The
cell's new layout landed while this study ran. Extracted, it does not carry the stage. With R
and C its G swings to 0.82 V at tt, and at ss, 1.35 V, -40 C G stays at VDD with either
extraction. The soft start keeps DRAIN - MID at its settled 3.09 V during start-up at
ff, 1.65 V, -40 C. Without the soft start DRAIN - MID peaks at 3.36 V, and when the carrier
returns after a gap it peaks at 3.61 V, both well under 4.7 V.

## Harness

`stage.py` writes the stage netlist and the bench into a scratch copy of the project (benches/,
signoff/ and build/netlist/classe_stage.spice). It then runs `signoff sim
signoff/classe_stage.toml tran --schematic --samples 0 --corner CORNER -j 1` once for each
corner, up to `--jobs` (6) at a time, each under `/usr/bin/time`. The assembled stage holds:

| part | as built |
|---|---|
| driver, `--driver cell` | `build/netlist/classe_driver.spice`, READY tied to EN |
| driver, `--driver PATH` | an extracted netlist of the cell, same ports |
| driver, `--driver draft` | `classe_driver_draft` from the stage netlist, without XCP1, XCP2, XQ1 to XQ4, XK, XK2, XRPU, XGCD and XCGC |
| driver, `--driver ideal` | PULSE from 0 to vdd, 20 ps edges, 50 % duty at vdd/2, at f0; the driver's power is then 0 |
| stack | cas_400_760_gl as XSTACK, with its internal net `mid` made a port (MID) |
| GC | an ideal 2.4 V source to VSS |
| C0 | XC01, XC02, XR01 and XR02 from `build/netlist/classe_stage.spice` |

The bench is read from `benches/tran.sp` at run time and changed only by exact text
substitution. A line that is not found exactly once stops the harness. The changes are:

- `let nset = 125` becomes 20. The window stays 40 periods. With READY tied to EN, the operating
  point already has the last stage's header on, so the soft start does not run in this bench and
  20 periods settle (settle_db is at most 0.014 dB in the schematic runs below).
- The MIM units u1 and u2 (shunt stack, not drawn), u6 and u7 (the doubler) and u8 (XCGC, not
  there with an ideal GC) are dropped, with their `meas` and `if` lines. Note that u8 would read
  the source's 2.4 V as a MIM's voltage. u5 (the driver's input MIM) stays where the driver has an
  N1, so vmim_max covers C0 and that MIM.
- G's figures are added before `.endc`, at the driver's output (xdut.g) and at the switch's far
  finger. They are the least and greatest value over the window, the duty from the first rising
  crossing of vdd/2 to the next falling one, and the 20-80 % edges of G's swing in that window,
  as in bench `drive`.

The far finger is chosen from the pair's netlist. We take the resistors between pieces of G
(named G and G__...) and hang each transistor's gate area on its gate piece. Then we ground G and
inject those areas as currents. The piece with the highest voltage has the largest Elmore delay
from the port, and that is the one we probe. With the extraction used here it is
G__label3xt71, at 13.0 ohm of Elmore delay per unit of the net's gate capacitance, against
9.94 ohm for the nearest finger. Ranking by plain effective resistance would pick another finger,
because each finger's own poly (460 to 490 ohm) dominates that figure and is much the same
everywhere.

A figure that is missing, printed twice or not a finite number stops the harness. The corner's
readable figures are then printed on a `# failed` line. Each row ends with the run's CPU seconds
and `inputs`, the first hex digits of the SHA-256 of the driver netlist, the stage netlist and
the bench as read (e3b0c442, the empty text, where no driver netlist is read). Others were
editing the driver during this work, so the rows record what they ran on.

`--study startup` and `--study return` use the bench's circuit up to `.control` and a control
block of their own:

- **startup.** The bench's `Xdut` line gets a READY port, driven by a PWL source that is low
  for 5 periods and then rises in 20 ps. EN is high and the carrier is on from t = 0. The peaks of DRAIN,
  DRAIN - MID and MID are taken over the 20 periods after READY, and DRAIN's and DRAIN - MID's
  over 60. `--no-soft-start` replaces XRS by a 0 V source and removes XCM. With `--driver ideal`
  the pulse starts at READY.
- **return.** `Vrf` becomes a B source gated by a PWL at whole periods. The carrier runs for 20
  periods, stops for 20 and runs again. Peaks are taken over the 20 periods after it returns,
  and DRAIN - MID also over the last 10 periods before the stop.

Both print each period's peaks of DRAIN, DRAIN - MID and G as `# ... period` rows.

`stage.py --extract-driver FOLDER [--parasitics rc|c]` copies `signoff/classe_driver.toml` with
the cell's `parasitics` set, and runs `signoff extract` on the copy from the project root, with
`--to` and `--out` in FOLDER.

## Results

`run.sh` makes every file below (about 10 minutes on 6 cores):

    cd runs/driver-cell && ./run.sh

It extracts cas_400_760_gl afresh into a scratch folder (`signoff extract
signoff/primitives.toml cas_400_760_gl --to ...`), then extracts the driver cell with R and C and
with C only (`extract.txt`). It runs `stage.py` at six corners on the cell's schematic
(`tran.txt`) and the first-draft chain and the ideal pulse at ss_lv_hot (also `tran.txt`). The
start-up runs go to `startup.txt` and the carrier return to `return.txt`. Each extracted driver
is run at six corners (`tran_extracted.txt`). The run column below names the row of those files
(study, driver, corner). The tables are from the run whose driver layout had SHA-256
257670f8e24da595 (`extract.txt`), with driver schematic 168eb025, stage netlist f592d74f and
bench 75406dca. `run.sh` exits 1 while any corner stops on a missing figure, which the extracted
cell does now.

### Stage, driver cell schematic

| run | Pout, dBm | DE, % | PAE, % | driver, mW | peak MID, V | peak DRAIN - MID, V | vmim_max, V | settle_db |
|---|---|---|---|---|---|---|---|---|
| tran cell tt | 11.28 | 47.3 | 34.8 | 8.78 | 1.39 | 2.15 | 2.42 | 0.0004 |
| tran cell ss_lv_hot | 9.21 | 35.6 | 26.1 | 6.59 | 1.40 | 1.35 | 1.82 | 0.0013 |
| tran cell ss_lv_cold | 6.99 | 32.5 | 22.4 | 4.70 | 1.30 | 1.21 | 1.55 | 0.0136 |
| tran cell ff_lv_hot | 8.48 | 36.9 | 24.4 | 7.77 | 1.53 | 1.56 | 2.00 | 0.0005 |
| tran cell ff_hv_cold | 12.11 | 53.2 | 37.4 | 11.62 | 1.46 | 3.09 | 2.94 | 0.0001 |
| tran cell ff_hv_hot | 11.00 | 44.8 | 29.4 | 13.07 | 1.53 | 2.49 | 2.66 | 0.0000 |
| tran draft ss_lv_hot | 8.80 | 35.4 | 22.8 | 9.69 | 1.42 | 1.25 | 1.76 | 0.0121 |
| tran ideal ss_lv_hot | 9.90 | 38.6 | 36.6 (driver 0), 30.2 (5.4 mW) | 0 | 1.44 | 1.51 | 1.93 | 0.0000 |

The 30.2 % is `pae_stated_pct` of the same row, 100 (Pout - Pin) / (Pstage + 5.4 mW), where Pin
is the bench's -3 dBm. The cell's 6.59 mW at the weak corner is above its own drive_power limit
of 4.76 mW.

G at the driver's output and at the far finger (port / far):

| run | least, V | greatest, V | duty, % | rise 20-80 %, ps | fall 80-20 %, ps |
|---|---|---|---|---|---|
| tran cell tt | -0.072 / -0.069 | 1.540 / 1.531 | 51.1 / 51.5 | 50.6 / 57.0 | 51.8 / 50.8 |
| tran cell ss_lv_hot | -0.033 / -0.032 | 1.364 / 1.358 | 58.7 / 59.1 | 61.2 / 67.3 | 70.0 / 68.5 |
| tran cell ss_lv_cold | -0.054 / -0.053 | 1.175 / 1.159 | 50.3 / 50.9 | 62.5 / 65.2 | 79.6 / 76.0 |
| tran cell ff_lv_hot | -0.027 / -0.025 | 1.361 / 1.353 | 50.2 / 50.5 | 51.6 / 58.0 | 56.5 / 55.7 |
| tran cell ff_hv_cold | -0.060 / -0.057 | 1.703 / 1.688 | 46.3 / 46.6 | 40.7 / 49.5 | 38.5 / 37.7 |
| tran cell ff_hv_hot | -0.036 / -0.037 | 1.680 / 1.668 | 46.0 / 46.3 | 42.2 / 48.9 | 46.5 / 46.5 |
| tran draft ss_lv_hot | -0.084 / -0.080 | 1.409 / 1.400 | 52.2 / 52.6 | 60.4 / 66.3 | 47.2 / 46.4 |
| tran ideal ss_lv_hot | 0 / -0.002 | 1.350 / 1.352 | 50.0 / 50.4 | 12.0 / 15.4 | 12.0 / 13.3 |

The far finger adds 3 to 9 ps to the rising edge. Behind the cell or the chain it also loses
6 to 16 mV of G's high level. At
ss, 1.35 V, -40 C G reaches only 1.175 V, 87 % of VDD, and that corner gives the lowest output.
At the weak corner the cell holds G high for 59 % of the period.

### Stage, driver cell extracted

Both extractions passed LVS (`extract.txt`). Rows marked failed stopped the harness because G
never crossed vdd/2 in the window, so there is no duty figure. The other figures are those of the
`# failed` line.

| run | Pout, dBm | DE, % | PAE, % | driver, mW | G at the port, V | duty, % |
|---|---|---|---|---|---|---|
| tran cell-c tt | 11.32 | 47.4 | 34.1 | 9.71 | -0.065 to 1.536 | 51.6 |
| tran cell-c ss_lv_hot | 10.18 | 34.8 | 27.2 | 6.49 | 0.280 to 1.389 | 71.6 |
| tran cell-c ss_lv_cold, failed | -43.42 | 0.0 | -0.5 | 0.71 | 1.349 to 1.351 | none |
| tran cell-c ff_lv_hot | 8.41 | 36.9 | 23.6 | 8.50 | -0.021 to 1.352 | 49.8 |
| tran cell-c ff_hv_cold | 12.08 | 53.3 | 36.2 | 12.91 | -0.053 to 1.701 | 45.9 |
| tran cell-c ff_hv_hot | 10.92 | 44.8 | 28.3 | 14.37 | -0.031 to 1.674 | 45.2 |
| tran cell-rc tt | -16.76 | 1.8 | -7.1 | 5.55 | -0.032 to 0.817 | 9.7 |
| tran cell-rc ss_lv_hot, failed | 8.04 | 18.3 | 15.2 | 3.97 | 0.802 to 1.288 | none |
| tran cell-rc ss_lv_cold, failed | -47.37 | 0.0 | -0.5 | 0.54 | 1.349 to 1.350 | none |
| tran cell-rc ff_lv_hot | -10.76 | 3.4 | -5.2 | 5.48 | 0.012 to 0.800 | 16.1 |
| tran cell-rc ff_hv_cold | 1.33 | 19.7 | 5.7 | 8.23 | -0.017 to 0.992 | 14.3 |
| tran cell-rc ff_hv_hot | 4.97 | 26.4 | 11.6 | 10.83 | 0.027 to 1.145 | 22.0 |

At ss, 1.35 V, -40 C, with either extraction, G stays at VDD for the whole window and the stack
draws 91 mW through the feed. We reran the kept C-only deck with per-period probes added (a
scratch run, not in `run.sh`). N2 swings only from 0 to 0.90 V there, and G stays at VDD from the
third period on. With R and C the stage misses 9 dBm at every corner. We computed the same Elmore
figure on the driver's gate nets, in another R and C extraction of the same layout (`far_finger`
with net n4 and so on). N4,
which drives the last stage's 62 gate pieces, reads 269 ohm at its far piece against 24 ohm at
the nearest, and N3 reads 139 against 41 ohm. So we suspect N4's wiring, but we have not shown
it.

### Start-up, ff, 1.65 V, -40 C

EN is high and the carrier is on from t = 0. READY is low in periods 0 to 4 and rises at the
start of period 5, where period k runs from k to k + 1 carrier periods.

| run | DRAIN, first 20 periods, V | DRAIN - MID, first 20, V | DRAIN, 60 periods, V | DRAIN - MID, 60, V | G's first swing |
|---|---|---|---|---|---|
| startup cell ff_hv_cold | 1.79 | 0.53 | 4.53 | 3.09 | period 21 (0.10 V), 90 % of 1.70 V in period 29 |
| startup cell,no-soft-start ff_hv_cold | 4.81 | 3.36 | 4.81 | 3.36 | period 10 (0.95 V), 1.65 V in period 11 |
| startup ideal ff_hv_cold | 5.73 | 4.22 | 5.73 | 4.22 | period 5, full swing |
| settled, tran cell ff_hv_cold | | 3.09 | | | |

With its soft start the cell moves G about 16 periods after READY and takes about 8 more to reach
full swing. Within the first 20 periods after READY the stage has only begun to run, so those
peaks are small. Over 60 periods DRAIN - MID never exceeds its settled
3.09 V. Without the soft start DRAIN - MID overshoots to 3.36 V in period 13 and settles within
about 4 periods. An ideal full-swing start on this stack gives 5.73 V on DRAIN and 4.22 V
across the cascode. On the bare stack the design review's full-swing start gives 6.19 V and
4.78 V. We quote those figures and did not rerun them.

### Carrier return, ff, 1.65 V, -40 C

| run | DRAIN - MID, last 10 periods before the stop, V | G while stopped, V | DRAIN after the return, V | DRAIN - MID after the return, V | MID after the return, V |
|---|---|---|---|---|---|
| return cell ff_hv_cold | 3.09 | at most 0.014 | 5.07 | 3.61 | 1.56 |

The carrier stops at the end of period 19 and returns at the start of period 40. READY stays
high, so the driver's supply stays up and G swings fully in the first period back. DRAIN - MID
peaks at 3.61 V in period 41, 1.09 V under 4.7 V, and is back at 3.09 V by period 46.

### Cost

CPU seconds of each run (user plus system of `signoff sim` and its ngspice), with six runs at
a time on a shared machine. One tran run alone took 46 s.

| runs | CPU, s |
|---|---|
| tran, cell schematic, draft or ideal (60 periods) | 54 to 68 |
| startup (65 periods) | 60 to 70 |
| return (60 periods) | 56 |
| tran, cell extracted with C | 117 to 129 |
| tran, cell extracted with R and C | 201 to 221 |

## Not run

- Start-up and carrier return on the extracted cell. They use the cell's schematic only.
- Corners other than the six above, and mismatch samples.
- The bare-stack full-swing start of the design review. Its 6.19 V and 4.78 V are quoted.
- A cascode gate generator. GC is ideal in every run.
- The stage's own layout. Only the pair and the driver are extracted.
