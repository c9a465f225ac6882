# Stack study: the switch within the class E shunt capacitance

The class E network allows 0.894 pF of shunt capacitance at DRAIN (50 ohm, 2.44 GHz, finite
feed). The cascode pair takes part of it with its own drain charge, its extracted wiring takes
more, and a drawn MIM would take the rest. Two more things were asked of the stack: its
on-resistance has to carry the power and efficiency rows at ss, 1.35 V, 125 C and ff, 1.35 V,
125 C, and a drawn MIM was to be large enough that the planted fault open_shunt_cap (the MIM
opened) drives the cascode past the 5.0 V of row vds_cascode. This study runs the stage's `tran`
bench on scratch copies of the project with other stack sizes, with the shunt MIM opened, with
lumped stand-ins for the wiring, and with the extracted pair in place of the bare devices.

## What the pair takes

`runs/pair-charge` measures the drain charge of the extracted pairs over 0 to 3.6 VDD with the
switch off and the cascode gate at VDD + 0.55 V. At ss, 1.35 V, 125 C, the largest corner, the
bare devices take 0.885 fF per um of cascode and the wiring of the drawn pair another 0.233
fF/um (`benches/pair_charge.sp` on cas_400_760). So 800 um of cascode all but fills the network
on its own. The previous 840 um cascode took 0.908 pF, more than the whole shunt C, before any MIM.
`runs/wiring-study` shows that 5 um fingers in 4 sub-arrays with metal3 straps give the lowest
product of on-resistance and charge; narrower fingers nearly double the wiring's charge.

## Stack size against the rows, bare devices

`bare.txt` (sweep.py with the wiring's charge left out of the sizing, so that the MIM takes
the network's remainder): the widths change, the MIM fills the rest, and the same MIM is then
opened at ff, 1.65 V, -40 C, where it drives the cascode hardest.

| switch / cascode (um) | MIM share | Pout ss_lv_hot (dBm) | PAE ss_lv_hot (%) | Pout ff_lv_hot (dBm) | vds_cascode, MIM opened (V) |
|---|---|---|---|---|---|
| 400 / 840 | 18 % | 9.61 | 26.6 | 9.50 | 4.44 |
| 400 / 700 | 31 % | 9.38 | 26.1 | 9.30 | 4.90 |
| 400 / 600 | 41 % | 9.08 | 25.0 | 9.08 | 5.25 |
| 300 / 840 | 18 % | 9.06 | 26.2 | 9.08 | 4.34 |
| 300 / 700 | 31 % | 8.88 | 26.0 | 8.91 | 4.82 |
| 300 / 600 | 41 % | 8.61 | 25.0 | 8.71 | 5.18 |

With bare devices, the fault is caught from about 40 % of MIM, at 600 um of cascode, where the
rows are at their limits (PAE 24.99 % against 25). The narrower switch saves driver power (the
taper now scales with it) but loses more output than it saves.

## With the wiring

`wiring.txt` adds lumped stand-ins for the extracted wiring: its charge at DRAIN (0.203 fF/um)
and its DC resistance (2.07 ohm at 840 um, scaled by the cascode's width) at the cascode's
drain. From 400 / 600 down to 400 / 400 (27 % to 52 % of MIM), Pout at ss, 1.35 V, 125 C falls
from 8.63 to 7.37 dBm, and the opened MIM never drives the cascode past 4.28 V. The series
resistance damps the drain's overshoot, so no MIM that leaves the rows in reach makes
open_shunt_cap fail vds_cascode.

`extracted.txt` puts the extracted pair itself in the stage (three corners each; one run takes
about 25 minutes, so these are not part of CI). Its rows are in the order of this table:

| stack | MIM | Pout ss_lv_hot (dBm) | DE / PAE ss_lv_hot (%) | Pout ff_lv_hot (dBm) | MID, ff_hv_cold (V) |
|---|---|---|---|---|---|
| bare 400 / 840 (for reference) | 0.153 pF | 9.61 | 41.0 / 26.6 | 9.50 | 1.89 |
| extracted cas_400_840 | 0.156 pF | 7.82 | 31.6 / 18.9 | 7.71 | 2.17 |
| extracted cas_400_800, li gate straps | none | 7.74 | 31.4 / 18.7 | 7.99 | 2.26 |
| extracted cas_400_800, gate lines | none | 8.25 | 34.3 / 20.8 | 8.62 | 1.96 |
| extracted cas_400_760, gate lines (drawn) | none | 8.13 | 33.8 / 20.4 | 8.61 | 1.96 |

The extraction costs close to 2 dB, far more than its DC resistance. `loss/` traces it to the
cascode's gate net: the li strip over each poly gate strap runs 33 um across a sub-array, and
the cascode gates far from the rails follow DRAIN (1.51 to 2.56 V) instead of holding at GC.
Shorting GC's resistors gets back 1.2 of 2.1 dB in that testbench; no other net gets back more
than 0.3 dB. The pair now draws a metal2 line over each of the cascode's gate straps, tied to
the li at every gate through an mcon, a metal1 pad and a via1 between the metal1 fingers
(`SwitchArray(gate_lines=True)`). That got back 0.5 dB and brought MID under 2 V, but the
extracted stack still misses pout, pae and vds_switch (1.96 V against 1.95 V).

## The point drawn

Switch 400 um and cascode 760 um (80 and 152 fingers of 5 um, 4 sub-arrays, straps on metal1 to
metal3 for 110 mA, gate lines on the cascode): cell cas_400_760. Its extracted charge is 0.850 pF
at ss, 1.35 V, 125 C, 0.044 pF under the network's; 760 rather than the 800 um that would just
fit leaves that room for the guard rings and the block's wiring. The schematic draws a 0.221 pF
shunt MIM, the network's total less the bare stack, because the schematic has no wiring; in the
laid-out stage the wiring takes 0.177 pF of that, and the MIM left is at most 0.044 pF. We drew
no larger MIM for these reasons:

- Any MIM that fits beside this stack is smaller than the pair's own charge moves over the
  corners (0.813 to 0.850 pF).
- A MIM large enough for open_shunt_cap to be caught on the bare devices (about 40 %) costs the
  power and efficiency rows, and with the wiring it is not caught at any size we ran. The
  design is not made weaker so that a fault is caught. The fault stays listed in
  `signoff/pending`.

Other levers that were looked at:

- The cascode gate: its clamp holds GC at VDD plus about 0.77 V, and MID already peaks at
  1.93 V at ff, 1.65 V, -40 C against the row's 1.95 V, so a higher GC is not open to us
  without a bias that does not track VDD.
- The finite feed's q: the network's shunt C, 0.685 / (omega R), does not depend on it.
- The finger width and straps: `runs/wiring-study`.

## Commands

From the project's root, after `make layout netlist` (`sweep.py` uses `python3`, `xschem` and
`signoff sim`; each point is a scratch copy under /tmp; with `--extracted` it draws no shunt MIM,
as the laid-out stage will have at most 0.044 pF of it):

    python3 runs/stack-study/sweep.py --set wiring_f_per_um=0.0 --thin 400 300 --cascode 840 700 600
    python3 runs/stack-study/sweep.py --wiring --thin 400 350 300 --cascode 600 550 500
    signoff extract signoff/primitives.toml cas_400_760
    python3 runs/stack-study/sweep.py --extracted cas_400_760 --thin 400 --cascode 760 \
        --corner ss_lv_hot ff_lv_hot ff_hv_cold --open-corner

The runs of cas_400_840 and cas_400_800 used cells drawn during this study (the first with li gate
straps only); neither is in `wicpa/cells.py` now. `bare.txt` and `wiring.txt` were run with the
earlier sizing figures (0.878 and 0.203 fF/um); the sweep's stand-ins keep those.
