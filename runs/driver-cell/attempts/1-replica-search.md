# Attempt 1: the replica-biased chain, resized against the wiring

The rows g_high, g_low, duty, rise, fall and settling of the driver cell at ss, 1.35 V, -40 C (README.md in this folder gives the setting and the files).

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
