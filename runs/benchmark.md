# Simulation cost

What the sign-off of each configuration costs, counted in runs, periods and elements, with the
CPU time of one whole run. The stage's block is not laid out yet, so its extracted `tran` run
and whole sign-off are not measured here (row wicpa:todo:benchmark).

## Driver cell

`/usr/bin/time signoff run signoff/classe_driver.toml` on 8 cores, one ngspice thread a run,
twice on the layout and benches of the commit that added this file: 623.7 s user and 53.5 s
system (11.3 CPU minutes, 1 min 54 s of wall time), and, once `signoff/pending` listed its
misses, 568.4 s and 50.2 s (10.3 CPU minutes, 1 min 44 s), a run that ended SIGNOFF OPEN. The
budget for this run is 12 CPU minutes.

Elements of the netlists that the benches simulate, as signoff extracts them (capacitance only):

| cell | devices | capacitors | resistors |
|---|---|---|---|
| classe_driver | 476 | 69 | 0 |
| cas_400_760_gl | 232 | 12 | 0 |

With R and C, as `runs/driver-cell` extracts them, the driver has 476 devices, 257 capacitors
and 20,468 resistors, and the pair 232 devices, 48 capacitors and 9,199 resistors. A stage `tran`
run of 60 periods with both costs 327 to 359 CPU s, against 105 to 122 s with the driver
extracted with capacitance only (`runs/driver-cell`, Cost). The sign-off keeps capacitance only
for that reason (row wicpa:todo:driver_rc).

Runs of one sign-off, and what each costs on its own at tt (`/usr/bin/time ngspice -b run.sp`
in the run's folder, before the periods were cut to those below: drive 24.8 s for 31 periods,
ready 56.7 s for 83, hold 13.0 s for 10):

| bench | corners or samples | periods a run | time step cap |
|---|---|---|---|
| drive | 13 | 24 (15 settling, 8 measured, 1 more) | T / 100 |
| ready | 5 (row soft_start's corners) | 58 | T / 50 |
| hold | 13, and 13 again for the fault ready_tied_high | 3 | T / 100 |
| driver_rest | 13 and 20 mismatch samples | operating point | |
| driver_off | 6 | operating point | |

About 70 ngspice runs a sign-off, each of which also reads the kit's models. DRC, LVS and the
extraction of both cells take about 20 s of wall time.
