# Driver at the crossings

The locked corners pair ss with high resistors and capacitors and ff with low. `run.sh` runs the
driver's benches `drive`, `driver_rest` and `settle` on the extracted driver and pair
(`crossings.toml`, outside CI) with each process at the opposite extreme, and tt both ways.
Output: `output.txt`.

| corner | drive | rest: G, pair's drain | settle |
|---|---|---|---|
| tt (reference) | 8.02 mW, duty 54.1 %, edges 63 / 44 ps | 0.0001 mV, 0.0007 uA | 1.59 periods |
| ss, 1.35 V, -40 C, R and C low | G does not switch | 0.0000 mV, 0.0004 uA | 4.21 periods |
| ss, 1.35 V, 125 C, R and C low | G does not switch | 0.0048 mV, 0.017 uA | 5.00 periods |
| ff, 1.35 V, 125 C, R and C high | 6.89 mW, duty 54.1 %, edges 64 / 49 ps | 0.149 mV, 0.070 uA | 2.03 periods |
| ff, 1.65 V, -40 C, R and C high | 10.6 mW, duty 48.5 %, edges 51 / 33 ps | 0.0000 mV, 0.0005 uA | 1.75 periods |
| tt, 1.35 V, -40 C, R and C high | 4.29 mW, duty 71.3 %, edges 99 / 66 ps, G's low 435 mV | 0.0000 mV, 0.0004 uA | 0.82 periods |
| tt, 1.35 V, 125 C, R and C low | 6.30 mW, duty 59.1 %, edges 72 / 55 ps | 0.028 mV, 0.032 uA | 1.53 periods |

G rests low at every crossing. The crossings show nothing that the locked corners do not: the
extracted chain fails at ss, 1.35 V with either resistor and capacitor extreme, as it does at
the locked ss, 1.35 V corners, and tt, 1.35 V, -40 C leaves G 0.4 to 0.5 V above VSS at either
extreme. These cases are not added as corners of the driver's configuration, because the
driver is not mended yet; they stand in row wicpa:todo:classe_driver.
