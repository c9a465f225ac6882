# wicpa

A Python library of SKY130 layout primitives for RF power amplifiers (multi-finger switch
arrays, cascode pairs, power straps, cap_mim_m3_1 arrays with series stacks, p-tap and deep
n-well guard rings and poly resistors), and the power-amplifier blocks built from them. The
first release is one laid-out class E output stage with its driver at 2.44 GHz into 50 ohm, for 2.4 GHz sensor-node transmitters on a 1.35-1.65 V
rail, -40 to 125 C, signed off over corners and mismatch after extraction. The specification is
locked in `signoff/classe_stage.limits.toml`, `signoff/classe_driver.limits.toml`,
`signoff/classe_gcbias.limits.toml` and `signoff/primitives.limits.toml`.

## What is built today

- The primitives `SwitchArray`, `PowerStrap`, `CascodePair`, `PtapRing`, `DnwRing`,
  `MimArray` and `PolyResistor` (`wicpa/primitives/`) in eighteen signed-off cells: nine switch
  arrays (one with its combs strapped to metal3; two pfet_01v8 and two low-Vt arrays), three cascode
  pairs, 40 um / 80 um, the stage's 400 um / 760 um and the same redrawn with gate lines on the
  switch (cas_400_760_gl), the first two in a p-tap ring and a deep n-well ring, two MIM
  cells, an array and a two-unit series stack with its resistor ladder, and two res_high_po
  resistors, 0.35 x 3 um straight and 0.35 x 200 um in eight segments (`docs/primitives.md`).
  The pairs' drain charge is measured on their extraction and held to the class E network's
  shunt capacitance, and `make check-rings` counts the rings around every switch array of the
  ringed cells.
- The sizing (`wicpa/sizing/`): Sokal's relations as the reference, the finite-feed network of
  the design, and the stage's sizing record (`wicpa size` writes `build/sizing/classe_stage.json`).
- The stage as an xschem schematic (`xschem/classe_stage.sch`, with its first-draft driver
  `xschem/classe_driver_draft.sch`), generated from the record by `make schematic` and netlisted
  by xschem, with the benches `tran` and `rest`. `signoff/classe_stage.toml` holds every row of the
  specification on the schematic until the layout exists. The design and its figures are in
  `docs/design.md`; the stack's sizing against its extracted charge and wiring is in
  `runs/stack-study`, where the stage's power goes with the extracted pair in `runs/loss-budget`,
  and the pair's redraw in `runs/pair-redraw`. The search for a cascode gate generator of its own
  and for a driver cell that carries the stage at every corner is in `runs/gc-bias`; neither is
  in the stage yet (rows wicpa:todo:classe_gcbias and wicpa:todo:classe_stage).

- The driver cell `classe_driver` (`xschem/classe_driver.sch`, layout from
  `wicpa/blocks/classe_driver.py`, ports RFIN EN READY VDD G VSS), signed off in CI by
  `signoff/classe_driver.toml` with benches `drive`, `hold`, `ready`, `driver_rest` and
  `driver_off`. Until READY rises no carrier reaches G, and after it G's swing ramps up over
  several carrier periods. Its run ends SIGNOFF OPEN: the power row is out of reach for an
  inverter chain into the 400 um switch (`runs/driver-power`), at ss, 1.35 V, -40 C the
  extracted chain does not switch G (`runs/driver-cell/attempts`), and G's duty falls to 40.6 %
  against 45 % at four other corners. With R and C extracted (the sign-off extracts capacitance
  only, for its cost) the chain misses its rows at more corners (`runs/driver-cell`). The stage is not on the cell yet (row wicpa:todo:classe_stage).

Everything else of the specification (the layout of the stage, the bands and power-down benches, most faults and the views) is not built yet
and stands as a row of `signoff/pending`, which CI prints. Every binding row of the stage is met on the
schematic at the 13 corners and in the 20 mismatch samples (`docs/design.md`); the rows stay
open until the layout is built and extracted. With the extracted stack in place of the bare
devices the stage misses the power and efficiency rows (`runs/stack-study`, row
wicpa:todo:stack_extracted).

## Tools it needs

Installed on the machine, used where they lie: Magic (layout, extraction), netgen (LVS),
KLayout (the kit's DRC deck), xschem, ngspice, OpenVAF, and the SKY130 kit at `$PDK_ROOT`
(`sky130A`). The project's sign-off is the machine's command `signoff`: `signoff run
signoff/NAME.toml` runs DRC, LVS, extraction and the benches on the extracted netlists at every
corner. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means what
failed is on the pending list, and is not signed off.

## Two commands

    make signoff     # the main job: install, build every layout and netlist, sign them off
    make test        # install, then the tests (pytest)

Each installs the package, KLayout's Python module and pytest on first use, in a virtual
environment under `build/venv`. `make signoff` counts the guard rings (`make check-rings`),
signs off the primitives (SIGNOFF PASS), the driver cell and the stage, whose runs end SIGNOFF
OPEN with what fails on `signoff/pending`; only SIGNOFF PASS is signed off. `.ci/run` runs the tests, builds every
layout and netlist, counts the rings, runs `signoff run` on each configuration (from a clean
clone, with an empty HOME) and prints `signoff/pending`.

## Layout of the repository

    wicpa/tech.py         rule values (nm, each with the kit's rule name) and Magic type names
    wicpa/tcl.py          Magic Tcl writer;  wicpa/magic.py  runs Magic in a run folder
    wicpa/primitives/     SwitchArray, PowerStrap, CascodePair, PtapRing, DnwRing, MimArray, PolyResistor
    wicpa/checks/         rings.py: the ring count (`make check-rings`)
    wicpa/cells.py        the primitive cells' parameters
    wicpa/schematic.py    their SPICE schematics, written apart from the layout path
    wicpa/sizing/         Sokal, finite feed, the stage's sizing record
    wicpa/blocks/         classe_stage: the schematics from the record; classe_driver: its layout
    wicpa/xschem.py       xschem schematics written from Python, netlisted in batch
    xschem/               the generated schematics and symbols (do not edit; `make schematic`)
    benches/              ngspice decks: switch_ron, stack_ron, pair_charge (with charge.py), gate_path, mim_cap, res_value, tran, rest,
                      and the driver's drive (drive.py), hold, ready (ready.py), driver_rest, driver_off
    signoff/              signoff configurations, the locked limits, pending
    docs/design.md        the design study;  docs/primitives.md  the primitive cells
    docs/review.md        the review table
    runs/                 short reports of runs, each with its command
    tests/                pytest; tests/cases own inputs, tests/fixtures files from elsewhere

`build/` holds everything built (Tcl, .mag, GDS, netlists, signoff's runs) and is never
committed.
