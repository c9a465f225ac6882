# Review table

One row for each finding of the design review of the plan (the project's "Design review of the
wicpa plan", findings R1 to R12) and for each case of the second review (the issue "Cases from a
second review of the plan", cases 1 to 3, here S1 to S3): the test or run that now holds it, or
the build-order step (architecture, section 10) where it will be held. "open" means nothing in
the project holds it yet; such items stand as rows of `signoff/pending`.

| id | finding, in short | held by |
|---|---|---|
| R1 | Sokal's infinite choke at 50 ohm cannot reach 9 dBm at ss, 1.35 V, 125 C; finite DC feed chosen | open: step 2 (sizing, design study) |
| R2 | Sokal's shunt C is below the stack's own drain capacitance; refusal must name both numbers | open: step 2 (sizing test) |
| R3 | Magic's extraction holds no junction capacitance; device drain C from an ngspice run of the extracted CascodePair | open: step 4 |
| R4 | open_shunt_cap fails spec:vds_cascode, not spec:vds_switch | open: step 7 (fault entry); the row is fixed in `signoff/pending` as wicpa:todo:fault_open_shunt_cap |
| R5 | halved_switch_width halves the whole stack | open: step 7; row wicpa:todo:fault_halved_switch_width |
| R6 | the feed's series resistance sits in the DC path; its drop under 3 % of VDD | open: step 2 (sizing test) |
| R7 | simulation budget in transient-equivalents, element caps, benchmark report | open: steps 2 and 7 |
| R8 | ngspice must run one thread | held: `[spice] init = ["set num_threads=1"]` in `signoff/primitives.toml`; `OMP_NUM_THREADS=1` in `.ci/run` and the Makefile; the test `tests/test_bench_switch_ron.py` runs ngspice with `OMP_NUM_THREADS=1` |
| R9 | a pending row under a signoff check with nothing failing fails the run | held: `signoff/pending` holds no row under a signoff check (no `classe_stage:*` row while that configuration does not exist); unbuilt parts are `wicpa:todo:ITEM` rows; `signoff lock` passes in `.ci/run` |
| R10 | the later releases stand as open rows and hold back the first release | held: rows wicpa:todo:vga_driver and wicpa:todo:classe_diff |
| R11 | build steps were several times three hours | held: the plan's eleven steps; this is step 1 |
| R12 | the driver's last pfet leaks from VDD in power-down; driver supply gated | open: steps 2, 5 and 8 (bench off) |
| S1 | with EN high and no carrier, G rests high and the stack draws DC | holds for the plan: see below; open: the driver (steps 2 and 5), row wicpa:todo:rest_current |
| S2 | the MIM capacitors see more than 5 V, and no row measures it | holds for the plan: see below; open: row wicpa:todo:mim_voltage (steps 2 and 4) |
| S3 | settle_db passes while the driver's self-bias still drifts | holds for the plan: see below; open: row wicpa:todo:bias_settling (steps 2 and 5) |

## The second review's cases, as they hold for the plan

Each was run as one short ngspice deck on the plan's numbers (no stage exists yet); the decks,
commands and every figure are in `runs/review2/README.md`.

- S1. A chain whose first inverter is self-biased and whose later stages are DC-coupled rests
  its output on a few millivolts: with equal skew in every stage, G rested high at tt, ss and ff,
  -40 to 125 C, 1.65 V, and a 400 um / 800 um stack drew 25-57 mA with no carrier (the
  cascode, gate at VDD, limits it below the case's 150 mA). A second stage skewed strong-p,
  weak-n held G below 1 mV with 49-222 mV margin. Rule for the driver: G rests low with EN high
  and no carrier, at every corner and mismatch sample, shown by a bench of supply current in
  that state.
- S2. With an ideal switch in the plan's load network, the series capacitor C0 (between DRAIN
  and OUT) peaked at 10.3 V (1.35 V) and 12.5 V (1.65 V); it carries VDD plus Q R times the load
  current, so no stage that meets the power row keeps it under 5 V at Q = 5. The shunt MIM
  peaked at 5.65 V at 1.65 V and 4.62 V at 1.35 V. The 5 V range is the case's figure; it was
  not checked here against the kit's documents. Rule: the tran bench prints the peak voltage
  across each MIM unit, held to 5 V at every corner; units stack in series, with the middle
  node's DC defined, where it is exceeded.
- S3. A self-biased inverter (500 kohm, about 1 pF) under drive settled with a time constant
  of 117 ns (hand calculation) and 125-129 ns (fit to the deck's window means), about 300
  carrier periods; a window of 20 settling and 40 measured periods saw 5.6 % of the input's
  drift between its halves. Rule: every bias time constant under drive within four carrier
  periods, or settling of five of the slowest, confirmed by one long run at the worst corner;
  settle_db alone does not set the settling time.
