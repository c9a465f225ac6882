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

## The attempts

| record | what was tried |
|---|---|
| `1-replica-search.md` | the replica-biased chain resized against the wiring: four searches, wider front, stronger front supply, more input power |
| `2-self-biased.md` | a self-biased first inverter with an offset resistor, a low-Vt second inverter, and a six-inverter chain |
| `3-ac-coupled.md` | an AC-coupled, self-biased second inverter, and three low-Vt inverters after the replica |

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
