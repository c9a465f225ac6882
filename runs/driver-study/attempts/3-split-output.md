# Attempt 3: the last inverter's gates driven apart

`runs/driver-study` (variants S1 to S4, and 32 sizes in a search of the same topology): the last
inverter's pfet and nfet gates driven by separate predrivers, skewed so that one device turns
off before the other turns on, to remove the crowbar current of the largest stage.

Figures at ss, 1.35 V, 125 C: 3.0 to 4.1 mW, but at ss, 1.35 V, -40 C every size left G above
1.2 V (the nfet's predriver, weak on purpose, does not lift its gate in half a period), and at
ss, 1.35 V, 125 C the drain efficiency fell to 13 to 37 %.

What bounds all three: in the stage at ss, 1.35 V, 125 C the switch's gate alone takes 2.43 mW
from an ideal 50 ps square drive, Miller charge included (`CORNERS=ss_lv_hot python3 run.py
IDEAL` in runs/driver-study). A chain that drives it with a fan-out F adds about 1/(F - 1) of
that, a third at F = 4, and the replica and first inverter stand at about 0.4 mW: some 3.6 mW
before crowbar current and wiring, under the 4.76 mW budget.  But no chain with a fan-out over
about 2.5 found here still switches G at ss, 1.35 V, -40 C, so the budget is not shown out of
reach; it is unmet.
