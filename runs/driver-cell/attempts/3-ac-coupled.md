# Attempt 3: an AC-coupled, self-biased second inverter

The rows g_high, g_low, duty, rise, fall and settling of the driver cell at ss, 1.35 V, -40 C (README.md in this folder gives the setting and the files).

The second inverter is fed through a 10 um MIM and biased by its own feedback resistor, with an
offset resistor to VFRONT for the rest state, so that the first inverter's DC level no longer
reaches it (`ac2.py`). With a standard pfet the second inverter's output swings only 0.27 to
0.63 V at ss_lv_cold (its trip point lies in the weak-inversion band above); with a low-Vt pfet
it switches at more corners but G rests high at four of five corners in `driver_rest`
(`variants.txt`).

A fourth variant puts three low-Vt inverters after the replica (`front.py`): it does not switch
at ss or tt, 1.35 V.
