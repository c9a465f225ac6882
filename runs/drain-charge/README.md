# Drain charge of the bare stack

The class E network allows 0.894 pF of shunt capacitance at 50 ohm (finite feed, 2.44 GHz).
The stack takes part of it: with the switch off, its drain is charged from 0 to 3.6 VDD, and
with the cascode gate above VDD the middle node MID follows up to about a threshold below the
gate. `drain_charge.sp` ramps DRAIN of a 400 um nfet_01v8 / 800 um nfet_g5v0d10v5 stack (5 um
fingers, drain and source strips shared, l 0.15 and 0.5 um) and integrates the charge it draws.

Run here with `runs/drain-charge/run.sh` (ngspice 45, one thread, the kit's combined models):

| corner | cascode gate | charge over 0 to 3.6 VDD | per um of cascode |
|---|---|---|---|
| tt, 1.5 V, 27 C | 1.5 V | 0.542 pF | 0.677 fF/um |
| tt, 1.5 V, 27 C | 2.05 V | 0.678 pF | 0.847 fF/um |
| ss, 1.35 V, 125 C | 1.35 V | 0.555 pF | 0.693 fF/um |
| ss, 1.35 V, 125 C | 1.9 V | 0.706 pF | 0.882 fF/um |
| ff, 1.65 V, -40 C | 1.65 V | 0.538 pF | 0.673 fF/um |
| ff, 1.65 V, -40 C | 2.2 V | 0.661 pF | 0.826 fF/um |

The sizing takes the largest figure with the gate above VDD, 0.882 fF/um
(`DRAIN_CHARGE_F_PER_UM` in `wicpa/sizing/stage.py`), because the stage's cascode gate sits
0.5 to 0.8 V above VDD. These are the bare devices' figures from the models; the extracted
CascodePair replaces them once it exists (build order steps 3 and 4). The deck's arithmetic is
checked on a linear 0.5 pF capacitor in `tests/test_drain_charge.py`.
