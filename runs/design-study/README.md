# Design-study runs of the class E stage

Two sets of runs back the figures in `docs/design.md`.

`gate.csv` was written by `python3 runs/design-study/study.py gate ss_lv_hot,ff_hv_cold 3`. Its
deck `ideal_drive.sp` holds the stack with its gate driven by a 30 ps-edged square wave and its
cascode gate at a fixed voltage. The load network is the finite feed of 2.387 nH, a resonant L0
and C0 at Q 2.5, and 50 ohm, all from before the final choices. It sweeps the cascode width
(800 to 3,000 um), the drawn shunt MIM (0, 0.2, 0.45 pF) and the cascode gate (VDD, VDD + 0.55 V,
VDD + 1.05 V). The thin switch is 400 um. It shows the gain from a cascode gate above VDD, and
what a stack outside the shunt-C bound would give.

`variants.txt` was written by `runs/design-study/variants.sh`, with no arguments, on the drawn
design (400 um switch, 760 um cascode, 0.221 pF shunt MIM on the schematic). It copies the
project into a scratch folder twice: once with the shunt MIM's top plate lifted off DRAIN in the
netlist, and once with the stack halved in the sizing record (200 um switch, 380 um cascode, MIM
redrawn by the sizing). It then runs the `tran` bench on each schematic at every corner with
`signoff sim`, and prints every figure that signoff reports. Where the design draws no shunt MIM
it says so and runs only the halved stack.
