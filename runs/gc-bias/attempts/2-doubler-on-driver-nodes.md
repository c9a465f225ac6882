# Attempt 2: a doubler whose plates are the driver's own nodes (gen_v2, gen_v3, gen_v4)

The flying capacitors hang on G and on its complement inside the driver (the driver cell's N4,
or the first-draft chain's GB), so the pump needs no plate drivers. GC is regulated by a pfet
header on the doubler's supply VS, which the sensor turns off (gen_v3, gen_v4); gen_v2 has no
regulation.

Runs (`../run.sh`, `../results.txt`, and the gen_v4 lines quoted in `../README.md`):

| candidate | corner | GC mean, V | GC range, V | approach, periods | MID peak, V | PAE, % |
|---|---|---|---|---|---|---|
| v2, driver cell (100 periods settled) | ss, 1.35 V, 125 C | 1.81 | 1.73 to 1.90 | 17.4 | 1.00 | 25.4 |
| v3, first-draft chain (200 periods settled) | ss, 1.35 V, 125 C | 2.10 | 1.99 to 2.21 | 12.7 | 1.28 | 25.6 |
| v3, first-draft chain | ff, 1.65 V, -40 C | 2.71 | 2.48 to 3.06 | 3.3 | 1.94 | 35.5 |
| v3, 20 pF | ss, 1.35 V, 125 C | 1.75 | 1.56 to 1.92 | 21.6 | 1.06 | 21.2 |
| v3, 20 pF | ff, 1.65 V, -40 C | 2.67 | 2.38 to 2.85 | 13.3 | 1.84 | 35.4 |

On the driver cell resized in `../driver` (gen_v4), the 1.26 pF on N4 slows the last inverter:
G stays at 0.35 to 0.71 V in its low half at ss, 1.35 V and the stage's supply power rises.

Why it falls short: the level is at most 2.1 V at 1.35 V, the 5 pF ripple lifts MID to 1.94 V
at ff, 1.65 V, -40 C, and 20 pF of decoupling that holds MID at 1.84 V slows the approach to
13 to 22 periods. The header saves nothing against the first-draft clamp at 1.65 V (19.0
against 18.2 mW at ff, 1.65 V, 125 C), because the plates keep swinging.
