# Bias settling under drive

The slowest bias node under drive is the cascode gate GC. Its doubler charges 5.0 pF of
decoupling from VDD, where the operating point leaves it, to 0.5 to 1.2 V above VDD. The first
stage's self-bias settles in about 2 carrier periods and the input coupling in 0.1 (hand
calculations in `docs/design.md`). `long_run.sh` reruns the `tran` deck of the last sign-off run
at one corner with 400 settling periods. It prints the gate's mean and the output power over
each 40-period window.

Run here as `runs/bias-settling/long_run.sh ss_lv_cold` (ss, 1.35 V, -40 C, where the settled
row had the least margin), on the schematic with `nset` still at 100 in its deck:

| window (periods) | GC mean V | Pout dBm |
|---|---|---|
| 0-40 | 1.50934 | 6.373 |
| 40-80 | 1.80030 | 10.433 |
| 80-120 | 1.88965 | 10.905 |
| 120-160 | 1.90751 | 10.990 |
| 160-200 | 1.91080 | 11.006 |
| 200-240 | 1.91139 | 11.009 |
| 240-280 | 1.91150 | 11.009 |
| 400-440 | 1.91154 | 11.009 |

Worked from these means, with 1.91152 V as the final value and windows 40 periods apart: the
gate's distance from it goes 0.11122, 0.02187, 0.00401, 0.00072 V. That gives time constants
of 40 / ln(0.11122 / 0.02187) = 24.6, then 23.6 and 23.3 periods. The first window, still
charging from VDD, is faster in volts but is not exponential. The slowest time constant is
therefore 24.6 periods, far over the four periods that the plan allows without extra settling.
So `benches/tran.sp` settles for 125 periods, five of these, before its 40 measured periods.
Between windows 120-160 and 160-200 the output moved 0.016 dB, and after 200 periods under
0.001 dB. The middle nodes of the MIM ladders were not printed in this run.
