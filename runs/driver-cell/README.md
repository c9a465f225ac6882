# The stage on the driver cell

Here the stage runs its own `tran` bench with the driver cell `classe_driver` in the loop. The
cell drives G of the extracted pair cas_400_760_gl (R and C), and the cascode gate GC is an
ideal, stiff 2.4 V source. The series C0 stack comes from the schematic. No shunt MIM is drawn,
because the pair's own charge and wiring take its place (as in `runs/pair-redraw`). We compare
the cell, as schematic and as extracted with R and C or with C only, with the first-draft chain
(its doubler removed) and with an ideal pulse on G.

At the weak corner (ss, 1.35 V, 125 C) the extracted cell with R and C gives 9.27 dBm and
26.4 % PAE, against 8.80 dBm and 22.8 % for the first-draft chain and 9.90 dBm and 30.2 % for
an ideal pulse with a 5.4 mW driver; the plan aims at 9.5 dBm and 27 %. The cell does not carry
the stage everywhere. At ss, 1.35 V, -40 C G stays at VDD with either extraction, so the switch
stays on and the stack draws 91 mW through the feed (`attempts/`). With R and C, G's duty moves
from 35 to 66 % over the corners and the stage gives only 5.14 dBm at ff, 1.35 V, 125 C. The
soft start keeps DRAIN - MID at its settled level through the start at ff, 1.65 V, -40 C, and
when the carrier returns after 20 periods DRAIN - MID peaks at 3.38 V, under 4.7 V, so the
ramp is applied at READY only.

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
the bench as read (e3b0c442, the empty text, where no driver netlist is read), so the rows
record what they ran on.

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

`run.sh` makes every file below (about 15 minutes on 6 cores):

    cd runs/driver-cell && ./run.sh

It extracts cas_400_760_gl afresh into a scratch folder (`signoff extract
signoff/primitives.toml cas_400_760_gl --to ...`), then extracts the driver cell with R and C and
with C only (`extract.txt`). It runs `stage.py` at six corners on the cell's schematic
(`tran.txt`) and the first-draft chain and the ideal pulse at ss_lv_hot (also `tran.txt`). The
start-up runs go to `startup.txt` and the carrier return to `return.txt`. Each extracted driver
is run at six corners (`tran_extracted.txt`). The run column below names the row of those files
(study, driver, corner). The tables are from the run whose driver layout had SHA-256
7d95a0922a2d1ef8 (`extract.txt`), stage netlist f592d74f and bench 75406dca. `run.sh` exits 1
because at ss_lv_cold both extractions of the cell stop on a missing figure (G never crosses
vdd/2 there).

### Stage on the driver cell

Rows marked failed stopped the harness because G never crossed vdd/2 in the window, so there is
no duty figure. The other figures are those of the `# failed` line. The ideal pulse's PAE is
36.6 % with no driver power and 30.2 % with a stated 5.4 mW (`pae_stated_pct`).

| run | Pout, dBm | DE, % | PAE, % | driver, mW | peak MID, V | peak DRAIN - MID, V | G at the port, V | duty, % | rise / fall, ps |
|---|---|---|---|---|---|---|---|---|---|
| tran cell tt | 11.00 | 46.8 | 34.0 | 8.69 | 1.40 | 2.03 | -0.070 to 1.534 | 49.0 | 50 / 51 |
| tran cell ss_lv_hot | 8.65 | 34.5 | 24.6 | 6.53 | 1.41 | 1.21 | -0.047 to 1.344 | 54.9 | 58 / 71 |
| tran cell ss_lv_cold | -5.90 | 7.6 | -3.3 | 3.98 | 1.32 | 0.45 | -0.077 to 0.929 | 32.8 | 52 / 49 |
| tran cell ff_lv_hot | 8.11 | 36.5 | 23.6 | 7.65 | 1.53 | 1.42 | -0.029 to 1.347 | 47.0 | 50 / 56 |
| tran cell ff_hv_cold | 11.87 | 53.0 | 36.8 | 11.46 | 1.45 | 2.94 | -0.058 to 1.700 | 44.1 | 40 / 38 |
| tran cell ff_hv_hot | 10.56 | 44.3 | 28.2 | 12.83 | 1.53 | 2.25 | -0.035 to 1.669 | 42.2 | 41 / 46 |
| tran draft ss_lv_hot | 8.80 | 35.4 | 22.8 | 9.69 | 1.42 | 1.25 | -0.084 to 1.409 | 52.2 | 60 / 47 |
| tran ideal ss_lv_hot | 9.90 | 38.6 | 36.6 | -0.00 | 1.44 | 1.51 | 0.000 to 1.350 | 50.0 | 12 / 12 |
| tran cell-rc tt | 9.98 | 43.6 | 30.1 | 8.62 | 1.41 | 1.69 | -0.051 to 1.408 | 45.6 | 57 / 65 |
| tran cell-rc ss_lv_hot | 9.27 | 34.6 | 26.4 | 5.66 | 1.35 | 1.39 | 0.336 to 1.304 | 66.1 | 77 / 76 |
| tran cell-rc ss_lv_cold, failed | -39.32 | 0.0 | -0.5 | 0.65 | 0.50 | 0.74 | 1.349 to 1.351 | none | 81 / 193 |
| tran cell-rc ff_lv_hot | 5.14 | 27.9 | 14.8 | 6.99 | 1.53 | 0.81 | -0.012 to 1.138 | 35.6 | 53 / 68 |
| tran cell-rc ff_hv_cold | 11.57 | 52.3 | 35.2 | 11.92 | 1.44 | 2.78 | -0.049 to 1.640 | 43.0 | 52 / 51 |
| tran cell-rc ff_hv_hot | 9.19 | 40.7 | 23.4 | 12.89 | 1.55 | 1.73 | -0.020 to 1.501 | 34.6 | 46 / 58 |
| tran cell-c tt | 10.89 | 46.5 | 32.6 | 9.78 | 1.40 | 1.98 | -0.065 to 1.524 | 48.6 | 51 / 55 |
| tran cell-c ss_lv_hot | 8.99 | 35.1 | 25.1 | 7.04 | 1.39 | 1.28 | 0.006 to 1.339 | 58.2 | 63 / 74 |
| tran cell-c ss_lv_cold, failed | -37.89 | 0.0 | -0.5 | 0.78 | 0.50 | 0.74 | 1.349 to 1.352 | none | 34 / 217 |
| tran cell-c ff_lv_hot | 7.78 | 35.9 | 21.9 | 8.43 | 1.53 | 1.31 | -0.024 to 1.320 | 45.0 | 50 / 59 |
| tran cell-c ff_hv_cold | 11.78 | 52.9 | 35.1 | 12.99 | 1.45 | 2.88 | -0.053 to 1.696 | 43.4 | 40 / 40 |
| tran cell-c ff_hv_hot | 10.28 | 43.8 | 26.3 | 14.31 | 1.53 | 2.12 | -0.030 to 1.653 | 40.1 | 41 / 48 |

The driver's power at the weak corner is 5.66 mW with R and C, 7.04 mW with C only and 6.53 mW
on the schematic, against the plan's aim of 5.4 mW and the cell's own drive_power row of
4.76 mW, which stays out of reach (`runs/driver-power`). The duty's spread over the corners
comes from the replica bias: N1 rests below the first inverter's trip point by a width ratio,
and the chain's DC gain carries that offset to G far more than the 0.3 V carrier does. The
extraction's resistances shift that balance again, to 66 % at the weak corner and 35 % at
ff, 1.35 V, 125 C. The replica's pfet of 17 um (two fingers of 8.5 um) was taken from runs of
17 and 20 um with R and C in this harness: 20 um brought ff, 1.35 V, 125 C to 7.13 dBm but left
G stuck near VDD at the weak corner (scratch runs, not kept); 21 um, the width before, left G
stuck high there in the driver's own bench.

G at the driver's output and at the far finger:

| run | G's high level, port / far finger, V | rise, port / far, ps |
|---|---|---|
| tran cell tt | 1.534 / 1.524 | 50 / 56 |
| tran cell ss_lv_hot | 1.344 / 1.337 | 58 / 64 |
| tran cell ss_lv_cold | 0.929 / 0.925 | 52 / 54 |
| tran cell ff_lv_hot | 1.347 / 1.337 | 50 / 56 |
| tran cell ff_hv_cold | 1.700 / 1.685 | 40 / 49 |
| tran cell ff_hv_hot | 1.669 / 1.655 | 41 / 48 |
| tran draft ss_lv_hot | 1.409 / 1.400 | 60 / 66 |
| tran ideal ss_lv_hot | 1.350 / 1.352 | 12 / 15 |
| tran cell-rc tt | 1.408 / 1.400 | 57 / 63 |
| tran cell-rc ss_lv_hot | 1.304 / 1.301 | 77 / 81 |
| tran cell-rc ss_lv_cold, failed | 1.351 / 1.351 | 81 / 80 |
| tran cell-rc ff_lv_hot | 1.138 / 1.115 | 53 / 56 |
| tran cell-rc ff_hv_cold | 1.640 / 1.632 | 52 / 60 |
| tran cell-rc ff_hv_hot | 1.501 / 1.480 | 46 / 51 |
| tran cell-c tt | 1.524 / 1.515 | 51 / 57 |
| tran cell-c ss_lv_hot | 1.339 / 1.334 | 63 / 69 |
| tran cell-c ss_lv_cold, failed | 1.352 / 1.352 | 34 / 35 |
| tran cell-c ff_lv_hot | 1.320 / 1.310 | 50 / 56 |
| tran cell-c ff_hv_cold | 1.696 / 1.683 | 40 / 48 |
| tran cell-c ff_hv_hot | 1.653 / 1.641 | 41 / 48 |

### Start-up, ff, 1.65 V, -40 C

EN is high and the carrier is on from t = 0. READY is low in periods 0 to 4 and rises at the
start of period 5. These runs use the cell's schematic.

| run | DRAIN, first 20 periods, V | DRAIN - MID, first 20, V | DRAIN, 60 periods, V | DRAIN - MID, 60, V |
|---|---|---|---|---|
| startup cell ff_hv_cold | 1.79 | 0.53 | 4.37 | 2.93 |
| startup cell,no-soft-start ff_hv_cold | 4.64 | 3.20 | 4.64 | 3.20 |
| startup ideal ff_hv_cold | 5.73 | 4.22 | 5.73 | 4.22 |

With its soft start the cell starts moving G about 16 periods after READY, and over 60 periods
DRAIN - MID stays at its settled level. Without the soft start it overshoots to 3.20 V. An ideal
full-swing start on this stack gives 5.73 V on DRAIN and 4.22 V across the cascode; on the bare
stack the design review's full-swing start gives 6.19 V and 4.78 V (quoted, not rerun).

### Carrier return, ff, 1.65 V, -40 C

| run | DRAIN - MID, last 10 periods before the stop, V | DRAIN after the return, V | DRAIN - MID after the return, V |
|---|---|---|---|
| return cell ff_hv_cold | 2.94 | 4.83 | 3.38 |

The carrier stops at the end of period 19 and returns at the start of period 40. READY stays
high, so the driver's supply stays up and G swings fully in the first period back. DRAIN - MID
peaks at 3.38 V, 1.32 V under 4.7 V.

### Cost

CPU seconds of each run (user plus system of `signoff sim` and its ngspice), with six runs at a
time on a shared machine.

| runs | CPU, s |
|---|---|
| tran, cell schematic, draft or ideal (60 periods) | 85 to 92 |
| startup and return (65 and 60 periods) | 86 to 103 |
| tran, cell extracted with C | 105 to 122 |
| tran, cell extracted with R and C | 327 to 359 |

## Not run

- Start-up and carrier return on the extracted cell. They use the cell's schematic only.
- Corners other than the six above, and mismatch samples.
- The bare-stack full-swing start of the design review. Its 6.19 V and 4.78 V are quoted.
- A cascode gate generator. GC is ideal in every run.
- The stage's own layout. Only the pair and the driver are extracted.
