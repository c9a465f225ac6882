# Driver at the crossings

The locked corners pair ss with high resistors and capacitors and ff with low. `run.sh` runs the
driver's benches `drive`, `driver_rest` and `settle` on the extracted driver and pair
(`crossings.toml`, outside CI) with each process at the opposite extreme, and tt both ways.
Output: `output.txt`.

| corner | drive | rest: G, pair's drain | settle |
|---|---|---|---|
| tt (reference) | 8.31 mW, duty 51.1 %, edges 62 / 45 ps | 0.0001 mV, 0.0007 uA | 1.74 periods |
| ss, 1.35 V, -40 C, R and C low | G does not switch | 0.0000 mV, 0.0004 uA | 5.91 periods |
| ss, 1.35 V, 125 C, R and C low | 5.26 mW, duty 72.1 %, edges 89 / 59 ps, G's low 359 mV | 0.0048 mV, 0.017 uA | 2.25 periods |
| ff, 1.35 V, 125 C, R and C high | 7.21 mW, duty 50.0 %, edges 62 / 50 ps | 0.148 mV, 0.070 uA | 2.31 periods |
| ff, 1.65 V, -40 C, R and C high | 11.3 mW, duty 46.3 %, edges 50 / 33 ps | 0.0000 mV, 0.0005 uA | 1.91 periods |
| tt, 1.35 V, -40 C, R and C high | 4.86 mW, duty 52.6 %, edges 74 / 63 ps, G's high 208 mV under VDD | 0.0000 mV, 0.0004 uA | 0.74 periods |
| tt, 1.35 V, 125 C, R and C low | 6.55 mW, duty 52.4 %, edges 67 / 55 ps | 0.028 mV, 0.032 uA | 1.64 periods |

G rests low at every crossing. The crossings show nothing that the locked corners do not: the
extracted chain stops at ss, 1.35 V, -40 C with either resistor and capacitor extreme, as it
does at the locked corner, and at ss, 1.35 V, 125 C it leaves G 0.28 to 0.36 V above VSS. These cases are not added as corners of the driver's configuration, because the
driver is not mended yet; they stood in row wicpa:todo:classe_driver then (since the driver cell's own rows in signoff/pending).
