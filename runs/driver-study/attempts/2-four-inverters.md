# Attempt 2: four inverters, replica-biased input, fan-out of about 2 to 3

`runs/driver-study` (run.py, variants T4a to Z8 of drivers.py): the first inverter (low Vt)
biased from a diode-connected replica through 0.7 um of res_high_po, then three inverters into
the switch, the stage's cascode gate held by an ideal source.  Figures at ss, 1.35 V, 125 C:

| variant | driver | stage rows |
|---|---|---|
| W4 | 4.77 mW | all met |
| X2 | 4.71 mW | Pout 8.78 dBm at tt, 1.35 V, -40 C |
| Z3 | 4.88 mW | all met |
| Z7 | 4.85 mW | all met |
| X3, X4 | 4.54, 4.57 mW | chain stops switching at ss, 1.35 V, -40 C |

Every variant that meets the stage's rows at ss, 1.35 V, -40 C takes more than 4.7 mW before
layout, and the extraction's wiring adds to it.
