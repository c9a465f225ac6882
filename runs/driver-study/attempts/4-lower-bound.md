# Attempt 4: the least inverter chain from an ideal input, and the analysis of the budget

`runs/driver-power`. The switch's gate alone takes 2.85 mW at ff, 1.35 V, 125 C from an ideal
50 ps square (2.61 to 2.85 mW at the 1.35 V corners; 2.73 mW in a hand calculation from the model card, the
pair's wiring and MID's swing). The stage needs G within about 60 mV of VDD at 1.35 V, 125 C: an
ideal drive 150 mV short loses 0.4 to 0.8 dB there.

A search of four- and three-inverter chains from an ideal 30 ps square (no replica, no input
stage, no wiring), holding duty, edges and G's level with small margins at ss, 1.35 V, -40 C and
125 C, ff, 1.35 V, 125 C and ff, 1.65 V, 125 C, found nothing under about 4.6 mW at ff, 1.35 V,
125 C. ss, 1.35 V, -40 C bounds the fan-out (a uniform fan-out of 3 from standard pfets does not
switch there, 4 from any pfet does not), and ss, 1.35 V, 125 C the last stage. The real driver
adds at least 0.3 mW of replica and input stage and about 0.2 mW of wiring at that corner: about
5.1 mW against the row's 4.76 mW. The same chains behind a real replica-biased input took 5.1 to
5.5 mW and stuck at ss, 1.35 V, -40 C.

Best figure of the drawn cell: 5.43 mW at ss, 6.57 mW at tt and 7.19 mW at ff, 1.35 V, 125 C
(`signoff run signoff/classe_driver.toml`). The budget is out of reach for a CMOS inverter chain
into the 400 um switch. What would move it lies outside the driver: a narrower thin switch (less
gate charge), a gate drive that returns charge (resonant or stepwise, not tried), or a larger
share of the stage's power.
