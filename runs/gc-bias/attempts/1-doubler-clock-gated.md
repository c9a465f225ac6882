# Attempt 1: a doubler on its own plate drivers, clock gated by a sensor (gen_v1, gen_v5)

A cross-coupled doubler (two lvt nfets restoring the top plates, two lvt pfets passing the
higher plate to GC) whose plates are driven by inverters from two NAND gates. The NANDs take G
and its local complement, and the sensor's output, so the pump stops while GC is above the
sensor's trip point. Decoupling 5.0 pF of MIM, flying capacitors 1.26 pF.

Runs (`../run.sh`, `../results.txt`; schematic stack, the driver cell as drawn):

| corner | GC mean, V | GC range, V | approach, periods | PAE, % | VDD power, mW |
|---|---|---|---|---|---|
| ss, 1.35 V, 125 C (200 periods settled) | 1.92 | 1.83 to 2.00 | 23.4 | 25.0 | 7.7 |
| ss, 1.35 V, -40 C (200 periods settled) | 1.64 | 1.55 to 1.69 | 7.4 | 11.4 | 4.2 |
| ff, 1.65 V, -40 C | 2.55 | 2.30 to 2.98 | 5.0 | 39.0 | 11.2 |

With the driver sizes of `../driver/README.md` and the VDD/2 sensor (gen_v5, 150 periods
settled) GC reached only 1.47 V at ss, 1.35 V, 125 C: the NAND inputs load G, whose pull-down
was halved there, and G stays at 0.13 V or more with a 69 % duty.

Why it falls short: the plate drivers cost 2.4 mW at 1.35 V, more than the GC power budget of
the plan, and the doubler settles at about 2 VDD less 0.7 V because its top plates do not return
to VDD within a half period. The approach is 5 to 23 periods against four.
