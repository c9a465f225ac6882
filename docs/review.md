# Review table

One row for each finding of the design review of the plan (the project's "Design review of the
wicpa plan", findings R1 to R12) and for each case of the second review (the issue "Cases from a
second review of the plan", cases 1 to 3, here S1 to S3): the test or run that now holds it, or
the build-order step (architecture, section 10) where it will be held. "open" means nothing in
the project holds it yet; such items stand as rows of `signoff/pending`.

| id | finding, in short | held by |
|---|---|---|
| R1 | Sokal's infinite choke at 50 ohm cannot reach 9 dBm at ss, 1.35 V, 125 C; finite DC feed chosen | held: the finite feed is the design's network (`wicpa/sizing/finite_feed.py`, `benches/tran.sp`); Sokal's relations stay as the tested reference (`tests/test_sizing.py`). On the schematic the power rows are met at every corner, with 0.5 dB to spare at ff, 1.35 V, 125 C (`docs/design.md`) |
| R2 | Sokal's shunt C is below the stack's own drain capacitance; refusal must name both numbers | held: `wicpa.sizing.stage.size` refuses, naming both numbers, a stack whose charge exceeds the finite feed's 0.894 pF (`tests/test_stage_sizing.py`, one finger past the limit and one inside) |
| R3 | Magic's extraction holds no junction capacitance; device drain C from an ngspice run of the extracted CascodePair | held: bench pair_charge runs the extracted pairs with the kit's models at the three primitive corners, and row charge_cas_400_760 holds the stage's pair to the network's 0.894 pF (`signoff run signoff/primitives.toml`, `runs/pair-charge`); `wicpa size` takes its per-um figures |
| R4 | open_shunt_cap fails spec:vds_cascode, not spec:vds_switch | open: step 7 (fault entry); the row is fixed in `signoff/pending` as wicpa:todo:fault_open_shunt_cap |
| R5 | halved_switch_width halves the whole stack | open: the fault lands in step 7 (row wicpa:todo:fault_halved_switch_width); the schematic study of a halved stack is in `docs/design.md` |
| R6 | the feed's series resistance sits in the DC path; its drop under 3 % of VDD | held at the design current: the 3.45 nH feed's 1.76 ohm x 22.5 mA = 39.7 mV, 2.6 % of 1.5 V (`tests/test_stage_sizing.py`); at the lossless network's current it is 3.33 %, kept as a listed miss in `tests/test_sizing.py` |
| R7 | simulation budget in transient-equivalents, element caps, benchmark report | open: `benches/tran.sp` runs 165 periods at T/100 or finer, at least 16,500 points, over the 15,000-point budget (row wicpa:todo:tran_budget), because no cascode gate pump clocked from G was found that settles within four periods (`runs/gc-bias`, row wicpa:todo:classe_gcbias); the element caps and `runs/benchmark.md` come with the extracted block (step 7) |
| R8 | ngspice must run one thread | held: `[spice] init = ["set num_threads=1"]` in `signoff/primitives.toml`; `OMP_NUM_THREADS=1` in `.ci/run` and the Makefile; the test `tests/test_bench_switch_ron.py` runs ngspice with `OMP_NUM_THREADS=1` |
| R9 | a pending row under a signoff check with nothing failing fails the run | held: `signoff/pending` holds `classe_stage:spec:*` rows only while their items fail (the layout is missing), and `signoff run` checks that; unbuilt parts are `wicpa:todo:ITEM` rows; `signoff lock` passes in `.ci/run` |
| R10 | the later releases stand as open rows and hold back the first release | held: rows wicpa:todo:vga_driver and wicpa:todo:classe_diff |
| R11 | build steps were several times three hours | held: the plan's eleven steps; this change is step 2 |
| R12 | the driver's last pfet leaks from VDD in power-down; driver supply gated | held on the driver cell in CI: both of its supplies are gated by pfet headers (XHF and XH, 0.25 and 0.2 um long) and bench `driver_off` measures at most 0.10 uA at the 125 C corners, row off_current at most 2 uA (`signoff run signoff/classe_driver.toml`); the stage's own bench off is build order step 11 |
| S1 | with EN high and no carrier, G rests high and the stack draws DC | held on the stage's schematic at the 13 corners and in the 20 samples at tt (bench `rest`, rows rest_current and rest_gate, `signoff run signoff/classe_stage.toml`); failing in some mismatch samples at 1.35 V, -40 C (first-draft driver). Held on the extracted driver cell in CI: bench `driver_rest`, rows rest_gate, rest_current and their 20-sample forms, G at most 0.38 mV and the pair's drain 0.092 uA (`signoff run signoff/classe_driver.toml`) |
| S2 | the MIM capacitors see more than 5 V, and no row measures it | held on the schematic: shunt and series capacitors are two units in series with 1 Mohm ladders, `tran` prints vmim_max over every MIM unit of the block, row mim_voltage (worst 3.23 V, `signoff run signoff/classe_stage.toml`). The 5 V figure is the kit's: the SkyWater SKY130 PDK documentation, Device Details, MiM capacitors, section Spice Model Information, gives 0 to 5.0 V across the capacitor (`runs/mim-cap`). The drawn series stack is the cell mim_s2_21p435 (bench mim_cap); the stage's layout is step 6 |
| S3 | settle_db passes while the driver's self-bias still drifts | partly held: the driver cell biases its first inverter from a replica, with no feedback resistor; bench `drive` fits the time constants of N1 and of VDRV from the rest point (row settling, at most 4 periods): at most 2.64 periods on the extracted cell, but no value at ss, 1.35 V, -40 C, where the chain does not switch (row classe_driver:spec:settling). The stage's cascode gate doubler still settles in 24.6 periods (`runs/bias-settling`, row wicpa:todo:tran_budget) |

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

## The review of the plan's changes

| id | finding, in short | held by |
|---|---|---|
| C1 | the stack's drain charge exceeds the whole shunt C; a token MIM leaves open_shunt_cap uncaught | held as far as it can be: the extracted pair's charge and wiring are measured (`runs/pair-charge`), the sizing subtracts both and refuses a stack over the shunt C, and the stack was resized to 400 / 760 um (`runs/stack-study`). No MIM large enough for open_shunt_cap to fail vds_cascode leaves the power rows in reach (bare devices: about 40 % of the shunt C; with the wiring none of the sizes run), so the layout's MIM is at most the 0.044 pF left, and the fault stays listed (row wicpa:todo:fault_open_shunt_cap). The wiring's cost: with the extracted pair the stage misses pout and pae (row wicpa:todo:stack_extracted) |
| C2 | a MIM stack's middle node cannot meet the four-period rule within loss | held: the ladder sets only the middle node's DC, and the stack's own capacitors hold its AC split, so the node is exempt from the four-period rule; its time constant is the ladder's 1.29 Mohm times one unit, 1.2 us for C0 (hand calculation, `runs/mim-cap`). The cell mim_s2_21p435 holds the middle node at VDD / 2 within 3 % at the three primitive corners (row mid_mim_s2_21p435, `signoff run signoff/primitives.toml`). The long run of the middle nodes in the stage waits for the stage's layout |
| C3 | the driver's share that the PAE targets allow is one sixth, not a third | measured, not met, recorded as out of reach: row drive_power of the driver cell (at most 4.76 mW at 1.35 V, 125 C) reads 7.10 mW at ss, 7.78 at tt and 8.45 at ff, extracted (`signoff run signoff/classe_driver.toml`). The switch's gate alone takes 2.85 mW at ff from an ideal square, and the least inverter chain found from an ideal input about 4.6 mW before its input stage and wiring (`runs/driver-power`). Four attempts are in `runs/driver-study/attempts` and stand as the row's `out_of_reach`; the stage's first-draft driver takes 0.47 of the stage's DC power. Rows classe_driver:spec:drive_power and wicpa:todo:design_targets |
| C4 | the MIM unit count came from the wrong voltage | held on the schematic: two units in series for the shunt and for C0, vmim_max at most 3.23 V at every corner (`signoff run signoff/classe_stage.toml`); `MimArray` draws such stacks (cell mim_s2_21p435) |
| C5 | a 0.5 mA rest limit could not show that G rests low | held on the stage's schematic (locked rows rest_current at 10 uA and rest_gate at 50 mV, 13 corners and 20 samples) and by the same limits on the extracted driver cell in CI (`signoff run signoff/classe_driver.toml`) |


## The review of the plan's fourth revision

Rows E2 and E4 of the fourth revision's review, with where each is held. E1, E3 and E5 belong
to the cascode gate generator and the stage's move onto it (build order step 8), which are not
built yet (row wicpa:todo:classe_gcbias).

| id | finding, in short | held by |
|---|---|---|
| E2 | the first period after READY, and after the carrier returns, gives the highest drain voltage | the driver cell: until READY, N1 is held low and the last inverter's supply VDRV held at VSS, so no carrier reaches G (bench `hold`, row ready_gate, at most 50 mV at 13 corners; the planted fault ready_tied_high fails it); after READY, VDRV rises through a slow header gate and G's swing ramps up (bench `ready`, row soft_start, at least 6 periods from 10 to 90 % of the swing). In the stage with the extracted pair and a stiff 2.4 V GC at ff, 1.65 V, -40 C, DRAIN - MID stays at its settled value through the start with the soft start, peaks a little over it without, and peaks under 4.7 V when the carrier returns after 20 periods, so the ramp is applied at READY only (`runs/driver-cell`, start-up and carrier return) |
| E4 | the generator's step needed the driver's later step | the driver cell has its READY input and soft start (ports RFIN EN READY VDD G VSS); its front runs from EN alone, so the generator can start before READY; the generator itself is the next step (row wicpa:todo:classe_gcbias) |
