# Attempts at ss, 1.35 V, -40 C

At ss, 1.35 V, -40 C the driver cell does not switch G once its layout's wiring is in the
netlist: the capacitance-only extraction of the first redraw of the cell leaves G at VDD for
the whole window, so the stage's switch stays on and the stack draws DC through the feed
(`runs/driver-cell`, 91 mW). The schematic switches there. These runs look for a chain that
switches at that corner with the wiring in place. None was found, so the driver's rows g_high,
g_low, duty, rise and fall stay unmet at ss_lv_cold and are listed in `signoff/pending`.

Why this corner is hard: at ss and -40 C the thresholds are 0.89 V (pfet_01v8), 0.78 V
(nfet_01v8), 0.66 V (nfet_01v8_lvt) and 0.58 V (pfet_01v8_lvt) at 1.35 V drain bias (an
operating point of single 5 um devices). An inverter with a standard pfet and a low-Vt nfet has
its trip point inside the band where both devices are in weak inversion (0.89 + 0.66 V is more
than the 1.35 V supply), so it only switches fast with a full-swing input. The carrier arrives
at N1 with about 0.3 V of amplitude, and each stage that does not restore a full swing leaves
the next one slower.

Every run here is the driver's own `drive` bench (and `driver_rest`) on a schematic netlist
with each net's wiring capacitance from the first redraw's C-only extraction lumped to VSS
(`lumped.spice`, written by `lump.py`). On the sizes as drawn this stand-in gives 8.05 mW,
49.5 % duty and G 28 mV over VDD at ff, 1.35 V, 125 C, against 8.14 mW, 50.5 % and 34 mV from
the extraction itself, and like the extraction it does not switch at ss_lv_cold.

## Attempt 1: the replica-biased chain, resized against the wiring

`search.py` is a (1+1) search (fixed seeds 1 to 4, 70 to 80 trials of two candidates) over the
widths of the four inverters, the replica following the first inverter, for the least power at
ff, 1.35 V, 125 C with G's levels and duty held at ss_lv_cold, ss_lv_hot, tt_lv_cold and
ff_lv_hot (logs `search-1.txt` to `search-4.txt`, one line per improvement as
`ghigh/glow/duty/power` a corner). Three of the four never switched G at ss_lv_cold. The best,
search 3, left G 447 mV short of VDD with its troughs at 157 mV and 45 % duty there (P1 57.3,
N1 14.0, P2 38.9, N2 15.3, P3 68.8, N3 25.7, P4 237.2, N4 36.6 um), while ss_lv_hot held
(21 mV, 32 mV, 60 %, 6.14 mW). Widening the first inverter and its replica together (1.5 and 2
times), a front header of 200 fingers at 0.2 um, the front supply tied straight to VDD, and
3 dBm in place of -3 dBm at the input each still left ss_lv_cold without a value (scratch runs
of this harness, not kept).

## Attempt 2: a self-biased first inverter

The replica is replaced by a feedback resistor from N2 to N1 (res_high_po, 0.35 x 3 um), so
that N2 centres on the first inverter's own trip point at every corner, with an offset resistor
from N1 to VSS (res_xhigh_po, 0.35 x 30 um) for the rest state, and the second inverter made
low-Vt at the first one's ratio, as the first-draft chain does. A six-inverter chain after the
first-draft sizes (25 fF of wiring a node) was run as well. `variants.txt`: neither switches at
ss_lv_cold, and the six-inverter chain runs at 78 % duty with G's troughs at 196 mV at
tt_lv_cold. Without the offset resistor the rest state holds here but the chain does not switch
at tt_lv_cold or ss_lv_hot either.

## Attempt 3: an AC-coupled, self-biased second inverter

The second inverter is fed through a 10 um MIM and biased by its own feedback resistor, with an
offset resistor to VFRONT for the rest state, so that the first inverter's DC level no longer
reaches it (`ac2.py`). With a standard pfet the second inverter's output swings only 0.27 to
0.63 V at ss_lv_cold (its trip point lies in the weak-inversion band above); with a low-Vt pfet
it switches at more corners but G rests high at four of five corners in `driver_rest`
(`variants.txt`).

A fourth variant puts three low-Vt inverters after the replica (`front.py`): it does not switch
at ss or tt, 1.35 V.

## Files

| file | what |
|---|---|
| `bench.py` | runs the driver's benches on any driver netlist (`NET=file python3 bench.py '{}' BENCHES CORNERS`) through `signoff sim --schematic` in a scratch project |
| `lump.py` | schematic plus lumped wiring capacitance from a C-only extraction |
| `lumped.spice` | its output for the first redraw (generated; do not edit) |
| `search.py`, `search-*.txt` | attempt 1 |
| `selfbias.py`, `setdev.py`, `six.py` | attempt 2's netlists |
| `ac2.py`, `front.py` | attempt 3's netlists and the low-Vt front |
| `variants.sh`, `variants.txt` | the variants re-run at five corners; a corner with no figures is a run whose G never crossed VDD / 2 |
| `shortnets.py`, `probe2.py` | diagnosis: zero a net's extracted resistors; a node's extremes and share above 0.66 V |

Commands, from this folder after `make all`: `lump.py` was run as `python3 lump.py SCHEMATIC
EXTRACTED lumped.spice`, on the driver's schematic netlist and `signoff extract
signoff/classe_driver.toml classe_driver` of the first redraw; `search.py START SEED 70`
(80 for seeds 3 and 4) with `BASE=lumped.spice`; `./variants.sh`.
