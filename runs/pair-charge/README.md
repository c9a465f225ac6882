# Drain charge of the extracted cascode pairs

The class E network allows 0.894 pF of shunt capacitance at DRAIN, and the stack takes part
of it. Magic's extraction of a pair holds the wiring's capacitance but no junction
capacitance, so we get the device charge by simulating the extracted pair with the kit's
models. This repeats the measurement in `runs/drain-charge` on the cells cas_40_80 and
cas_400_760 instead of bare devices.

The bench `benches/pair_charge.sp` holds the switch off (G = S = B = 0), the cascode gate GC
at VDD + 0.55 V, and ramps DRAIN from 0 to 3.6 VDD in 1 ns, each pair from its own source.
Next to each pair are the same devices with no wiring (the kit's nfet_01v8 and
nfet_g5v0d10v5, 5 um fingers with ad = as = 0.725 um2 and pd = ps = 5.29 um a finger, as in
`runs/drain-charge`). The deck writes each ramp source's current and the drain voltage against
time to `charge_<name>.txt`. `benches/charge.py` integrates the current with trapezoids and
divides the charge by the drain's rise in the same file, so the ramp's top never has to be
passed separately. It prints these figures:

| figure | meaning |
|---|---|
| cdrain_cas_X_pf | extracted pair, Q / (3.6 VDD) |
| cdrain_bare_X_pf | the same devices with no wiring |
| cwiring_cas_X_pf | pair less its bare devices |
| cdrain_cas_X_per_um_ff | pair per um of cascode width (80 and 760 um) |

The script fails, naming the file, on a missing folder, a folder with no charge files, a
garbled line, fewer than 3 points, time that does not increase, no voltage column, or a
charge that is not positive. It then prints no figure at all. `tests/test_pair_charge.py`
checks it on a constant current into a linear capacitor, runs the deck with the cells and
devices replaced by linear capacitors of known value, and feeds it each bad input.

## Running

    runs/pair-charge/run.sh

This runs `signoff sim signoff/primitives.toml pair_charge` on the extracted rc netlists
(ngspice 45, one thread) and prints each corner's figures from
`build/signoff/primitives.sim.pair_charge/spec/pair_charge/<corner>/post.log`.

## Results

The cells as now drawn: cas_40_80 and the stage's pair cas_400_760 (400 um switch under 760 um
of cascode, 4 sub-arrays, straps to metal3, metal2 lines over the cascode's gate straps).

| corner | cell | extracted pair | bare devices | wiring | pair per um |
|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | cas_40_80 | 85.6 fF | 67.7 fF | 17.9 fF | 1.071 fF/um |
| tt, 1.5 V, 27 C | cas_400_760 | 0.825 pF | 0.646 pF | 0.180 pF | 1.086 fF/um |
| ss_lv_hot, 1.35 V, 125 C | cas_40_80 | 88.3 fF | 70.5 fF | 17.8 fF | 1.104 fF/um |
| ss_lv_hot, 1.35 V, 125 C | cas_400_760 | 0.850 pF | 0.673 pF | 0.177 pF | 1.118 fF/um |
| ff_hv_cold, 1.65 V, -40 C | cas_40_80 | 84.3 fF | 66.1 fF | 18.2 fF | 1.053 fF/um |
| ff_hv_cold, 1.65 V, -40 C | cas_400_760 | 0.813 pF | 0.630 pF | 0.183 pF | 1.070 fF/um |

The largest charge is at ss_lv_hot for both pairs. There the bare devices take 0.885 fF per um
of cascode and the wiring 0.233 fF/um; `wicpa size` takes both figures (`DRAIN_CHARGE_F_PER_UM`
and `WIRING_F_PER_UM` in `wicpa/sizing/stage.py`). The bare figures agree with
`runs/drain-charge` (0.882 fF/um at the same corner) to within 0.4 %. The wiring is largest at
ff_hv_cold, but varies by only 4 % between corners, because the netlist holds the same wiring
capacitors at every corner: the corners' cap setting does not move them.

The first run of this bench, on the earlier cas_400_840 (840 um of cascode, li gate straps
only), gave 0.908 pF at ss_lv_hot: more than the network's 0.894 pF with no MIM at all. Its
wiring, 0.170 pF, was mostly coupling on D: 79 fF to MID, 57 fF to GC and 43 fF to B. The
cascode's metal2 gate lines, added after `runs/stack-study/loss`, raised the wiring of an 800 um
pair from 0.163 to 0.185 pF at ss_lv_hot. Row charge_cas_400_760 of `signoff/primitives.toml` holds the stage's
pair to the network's 0.894 pF.

The extracted cascode drains hold 0.7 um2 of diffusion a finger against the reference's
0.725 um2. With ad = 0.7 on the reference's cascode, a run of the ss_lv_hot deck on
cas_400_840 gave 2.8 fF less for its bare devices, so the wiring figures are low by about that
much.
