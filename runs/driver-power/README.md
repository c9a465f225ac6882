# Driver power: where it goes and how low an inverter chain can go

The driver cell's row drive_power holds the driver to 4.76 mW at 1.35 V, 125 C at tt, ss and ff
(one sixth of the stage's 28.6 mW at the design targets). The drawn cell takes 5.43, 6.57 and
7.19 mW there (`signoff run signoff/classe_driver.toml` at 1489db0). This study asks how much of
that any inverter chain must spend on the stage-size pair cas_400_760, and finds that the least
chain found from an ideal square input already takes about 4.6 mW at ff, 1.35 V, 125 C before
its input stage, replica and wiring are added. The row is recorded as out of reach
(`runs/driver-study/attempts/4-lower-bound.md`).

Every deck here is the driver's `drive` bench (the pair in the stage's load network, its cascode
gate at vdd + 0.75 V) with the pair extracted as the driver's configuration extracts it
(capacitance only), into a folder of its own (Commands, below). Runs go to `build/driver-power/`.

## The switch's gate alone

`ideal.py` drives G from an ideal 50 ps square and takes the charge the source delivers
(`ideal.txt`). At 1.35 V that is 2.61 to 2.85 mW, 2.85 mW at ff, 125 C, and 4.1 to 4.4 mW at
1.65 V. `hand.py` builds the same figure at ff, 1.35 V, 125 C from the kit's model card (oxide
4.148 nm, overlaps 0.254 fF/um a side, threshold 0.619 V from an operating point), the pair's
extracted capacitance on G and MID's 1.175 V swing in that run (`hand.txt`):

| charge | pC |
|---|---|
| channel, Cox W L (VDD - Vth) | 0.365 |
| overlaps, (Cgso + Cgdo) W VDD | 0.274 |
| Miller, (Cgdo W + wiring to MID) x MID's swing | 0.137 |
| wiring to B, S and GC, x VDD | 0.052 |
| power, VDD Q f0 | 2.73 mW |

The simulation gives 2.85 mW, 4 % more. So 60 % of the row's budget goes into the switch's gate
before the driver has charged any node of its own.

## What G's high level is worth

`gswing.py` runs the committed stage (the `runs/driver-study` harness, bare devices, the cascode
gate from a source) with an ideal drive whose high level falls short of VDD (`gswing.txt`):

| G short of VDD | Pout ss, 1.35 V, 125 C | Pout ff, 1.35 V, 125 C |
|---|---|---|
| 0 | 10.30 dBm | 9.95 dBm |
| 150 mV | 9.54 dBm | 9.53 dBm |
| 300 mV | 7.65 dBm | 8.63 dBm |

A driver that saves power by leaving G short of VDD costs the stage far more than it saves, so the
searches below hold G within 60 mV of VDD at the three 1.35 V, 125 C corners and within 150 mV
elsewhere.

## Where the drawn design's power goes

`study.py` writes a driver from a list of sizes, each stage fed through its own 0 V source, and
runs the drive bench. The replica and the first inverter of the drawn design (variant Z7, with
lumped wiring from its extraction, `variants/z7.json`) take 0.52 and 0.58 mW at ff, 1.35 V,
125 C, the second and third inverters 0.70 and 1.73 mW, the last 3.45 mW; 6.98 mW in all against
7.19 mW extracted (`python3 study.py variants/z7.json drive tt_lv_hot,ss_lv_hot,ff_lv_hot`,
`z7.txt`; p0 is the replica, p1 to p4 the inverters).

## The least chain from an ideal input

`bound.py` replaces the replica, the input capacitor and the first inverter by an ideal 30 ps
square and searches the sizes of the rest (a (1+1) evolution search, fixed seeds, 150 trials of
four corners each) for the least power at ff, 1.35 V, 125 C with duty, edges and G's level held
with small margins (duty 48 to 77 %, rise 140 ps, fall 75 ps) at ss, 1.35 V, -40 C and 125 C,
ff, 1.35 V, 125 C and ff, 1.65 V, 125 C. No wiring is added.

| search | chain (pfet / nfet um, standard pfet, low-Vt nfet) | ff, 1.35 V, 125 C |
|---|---|---|
| b6, four inverters | 11.2 / 5.1, 14.5 / 8.0, 30.7 / 18.9, 100.5 / 33.7 | 4.55 mW |
| b7, three inverters | 21.3 / 5.6, 30.7 / 22.6, 113.0 / 42.6 | 4.61 mW |
| b5, four inverters, G within 60 mV at every corner (an earlier bound.py) | 8.1 / 3.1, 20.6 / 8.5, 45.1 / 19.7, 104 / 37.6 | 4.81 mW |

The searches settle near 4.6 mW, with ss, 1.35 V, 125 C setting the last stage (G's level and
the fall) and ss, 1.35 V, -40 C the fan-out. `fanout.py` shows why (`fanout.txt`): five
inverters of a uniform fan-out of 3 from standard pfets do not swing rail to rail at ss, 1.35 V,
-40 C, and a fan-out of 4 from either pfet does not switch at all, where a fan-out of 2 does.
The search does not hold G's low level: b7 leaves G at 291 mV at ss, 1.35 V, 125 C, so its figure
flatters it. The real driver adds its replica and first inverter, at least 0.3 mW at ff, 1.35 V,
125 C in every variant run here, and wiring on G and the last stage's input, about 0.2 mW for
30 fF and 20 fF.
That is about 5.1 mW against the row's 4.76 mW. Logs: `bound-b5.txt`, `bound-b6.txt`,
`bound-b7.txt`.

## Real input stages on the least chain

`variants/front.json` puts a replica-biased first inverter (and in M a second low-Vt inverter)
in front of the b5 chain (`python3 study.py variants/front.json
drive ...` with NODES=1 SETTLE=20 MEASURE=10 STEP=100; `front.txt`). They take 5.1 to 5.5 mW at
ff, 1.35 V, 125 C, and at ss, 1.35 V, -40 C G sticks high: the chain's first standard-pfet
inverter trips far below the low-Vt inverter's output centre at that corner, and the pulses
shrink to nothing. Searches of whole drivers in scratch runs (not kept) found none that met
every corner.

## Not done here

No chain was laid out or extracted. The searches are local (fixed seeds, 150 trials); they do
not prove that no chain meets the row, only that none near these sizes does. Other kinds of
driver were not simulated: a resonant gate needs an inductor, which the specification keeps off
the block, and stepwise or bootstrapped gate drives were not tried.

## Commands

From the project's root, after `make all` and

    signoff extract signoff/classe_driver.toml cas_400_760 --to build/driver-power/extracted

in `runs/driver-power`:

    python3 ideal.py > ideal.txt
    python3 hand.py 1.175 > hand.txt          # MID's swing at ff_lv_hot from ideal.txt
    python3 gswing.py > gswing.txt
    python3 fanout.py > fanout.txt
    TAG=b6 SEED=6 ITER=150 python3 bound.py "$(cat variants/bound-b6.json)" > bound-b6.txt
    TAG=b7 SEED=7 ITER=150 python3 bound.py "$(cat variants/bound-b7.json)" > bound-b7.txt
    NODES=1 SETTLE=20 MEASURE=10 STEP=100 python3 study.py variants/front.json drive \
        ss_lv_cold,ff_lv_hot,ss_lv_hot,tt_lv_cold,ff_hv_hot > front.txt
