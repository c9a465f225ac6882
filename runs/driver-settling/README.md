# Driver bias settling from its parts

The driver's bias node N1 is fed from the replica's node NB through XRB, against the input MIM
and the first inverter's gate. `hand.py` works out its time constant at tt, 1.5 V, 27 C: XRB from
the kit's model card (`wicpa.primitives.resistor.device_resistance`), the MIM from the model's
area figure, the gate from a 4.15 nm oxide, and the replica's small-signal resistance from an
operating point (a copy fed 1 uA more). Output (`output.txt`):

| part | value |
|---|---|
| XRB | 1659.8 ohm |
| replica | 160.7 ohm |
| XCIN | 0.2066 pF |
| first inverter's gate | 0.1061 pF |
| time constant | 0.569 ns, 1.39 carrier periods |

Bench `settle` (benches/settle.sp with benches/settle.py) reads 1.55 periods for N1 at tt on the
schematic (`signoff sim signoff/classe_driver.toml settle --schematic --samples 0 --corner tt`),
11 % above the hand figure, and 1.74 periods on the extracted cell (`signoff run
signoff/classe_driver.toml`). The hand figure leaves out the wiring and the junctions at N1 and NB, and the
bench's fit reads long below a few periods (`tests/test_settle.py`). The two agree well enough
to catch a factor of 2 or a node that is not the one meant.

Run: `python3 runs/driver-settling/hand.py` from the project's root, after `make setup`.
