# Switch current in the stage

The straps of the stage-size cascode pair (`cas_400_840`) are sized from the peak current
through the switch. `run.sh` takes it from the stage's schematic: it copies the project to a
scratch folder, puts a 0 V source in series with the switch's source in the built netlist, adds
three measures to the `tran` bench, and runs `signoff sim signoff/classe_stage.toml tran
--schematic --samples 0` there (13 corners, one thread each). It needs `make netlist` first.

    runs/switch-current/run.sh

Figures of that run, over the 40 measured periods:

| corner | peak (mA) | average (mA) |
|---|---|---|
| tt | 75.7 | 22.5 |
| tt_lv_cold | 53.1 | 20.3 |
| tt_lv_hot | 53.2 | 16.5 |
| tt_hv_cold | 104.7 | 27.9 |
| tt_hv_hot | 88.5 | 23.7 |
| ss_lv_cold | 47.2 | 19.0 |
| ss_lv_hot | 48.4 | 16.5 |
| ss_hv_cold | 93.8 | 30.6 |
| ss_hv_hot | 82.9 | 25.2 |
| ff_lv_cold | 57.0 | 18.0 |
| ff_lv_hot | 51.4 | 14.7 |
| ff_hv_cold | 107.6 | 23.6 |
| ff_hv_hot | 84.1 | 20.5 |

The same run printed the mean square too; its root, the RMS current, is at most 43.2 mA
(ss_hv_cold). The pair's straps
take 110 mA, just above the largest peak, against the kit's RMS density limit, so they hold
the average and RMS limits with room.
