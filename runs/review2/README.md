# Second review of the plan: three cases, one short run each

Issue "Cases from a second review of the plan". No stage exists, so the decks use the plan's numbers
(wicpa architecture, section 1): 50 ohm, 2.44 GHz, Csh 0.89 pF, Lfeed 2.39 nH + 1.22 ohm, L0 =
Q R/omega = 16.3 nH + 8.33 ohm (Q 5, Rs = omega L/30). Kit models: combined `sky130.lib.spice`.
Each figure: the deck named, run here as `OMP_NUM_THREADS=1 ngspice -b DECK` (ngspice 45, one
thread). The ff deck also prints the kit's BSIM4 warnings and leaves `bsim4v5.out` (deleted).

## Case 1: EN high, no carrier: G rests high and the stack conducts - HOLDS (less current)
Decks `case1_chain_{tt,ss,ff}.sp` (circuit `case1_chain.cir`): 1.65 V, `op` at -40, 27, 125 C and
a `dc` sweep of an offset at stage 2's input. Chain a: n/p 4/8, 20/40, 100/200 um, l 0.15, stage 1
self-biased by 500 kohm, input 1 pF from 50 ohm at 0 V. Chain b (fix): stage 2 skewed to 5/80 um
(weak n, strong p: it rests high, G low; the opposite skew puts G high in three stages).
Each G drives nfet_01v8 400/0.15 under nfet_g5v0d10v5 800/0.5 (gate at VDD), fed from 1.65 V
through 2.39 nH + 1.22 ohm. vflip: offset at stage 2's input that takes G
through VDD/2 (negative: G already high). In chain b, v(G) <= 0.35 mV and I <= 6.5 uA (125 C).

| corner, T | v(n1) V | v(G) a V | I stack a mA | vflip a mV | vflip b mV |
|---|---|---|---|---|---|
| tt -40 | 0.745 | 1.546 | 56.7 | -5.4 | +55 |
| tt 27 | 0.783 | 1.612 | 50.8 | -9.6 | +96 |
| tt 125 | 0.834 | 1.618 | 44.2 | -16.9 | +167 |
| ss -40 | 0.733 | 1.649 | 49.7 | -10.0 | +49 |
| ss 27 | 0.772 | 1.648 | 44.8 | -12.5 | +77 |
| ss 125 | 0.824 | 1.646 | 39.3 | -16.8 | +135 |
| ff -40 | 0.753 | 0.927 | 25.2 | -1.2 | +72 |
| ff 27 | 0.790 | 1.205 | 50.9 | -5.0 | +124 |
| ff 125 | 0.838 | 1.285 | 44.1 | -8.0 | +222 |

Verdict: holds. With p/n = 2 in every stage the later stages rest on their own thresholds and a
few mV decide G: G rests high at all nine points (1.2-17 mV from flipping); the stack draws
25-57 mA DC (40-94 mW) with no carrier. Not the case's "perhaps 150 mA": the cascode, gate at
VDD, limits it. The flip offsets are of the order of mismatch (the kit's model cards give
sigma(Vth) = 3.36 and 5.86 mV um / sqrt(W L), nfet/pfet_01v8: 4.3 and 5.3 mV in stage 1; read,
no Monte Carlo run). The skewed stage 2 holds G low everywhere with 49-222 mV margin. An odd
count alone does not fix it. Not run: 1.35 V, mismatch samples, the skewed chain with a carrier.

## Case 2: both MIMs see more than 5 V - HOLDS for C0; shunt at 1.65 V only
Deck `case2_loadnet.sp`: ideal switch (`sw`, Ron 2 ohm, 50 % square drive), DRAIN -- C0 -- OUT --
L0 -- Rs0 -- 50 ohm, so C0 is across DRAIN-OUT; 60 periods at T/200, figures over periods 40-60
(same to 4 digits over 50-60). "res": C0 = 1/(omega^2 L0) = 0.261 pF, series-resonant at f0, as in
Grebennikov and Jaeger's parallel-circuit class E. "sok": Sokal's C0 = 0.388 pF, for comparison.

| C0, VPA | peak v(DRAIN) V (shunt MIM) | peak abs v(DRAIN)-v(OUT) V (C0) | Pout dBm | drain eff % |
|---|---|---|---|---|
| res, 1.65 V | 5.65 | 12.53 | 16.5 | 70.3 |
| res, 1.35 V | 4.62 | 10.25 | 14.7 | 70.3 |
| sok, 1.65 V | 7.84 | 7.21 | 14.5 | 43.6 |
| sok, 1.35 V | 6.42 | 5.90 | 12.8 | 43.6 |

Verdict, against the issue's 5 V for cap_mim_m3_1 (not checked in the kit's documents here): C0
exceeds it in every run. It holds the DC drain voltage plus the load current times Q R:
V_C0 = VDD + Q sqrt(2 Pout R), at 9 dBm (the spec's floor) and 1.35 V already 1.35 + 4.46 = 5.8 V
(hand calculation): no stage meeting pout keeps C0 under 5 V at Q = 5. The shunt MIM exceeds 5 V
at 1.65 V (5.65 V, 3.4 VDD), not at 1.35 V (4.62 V), with the resonant C0 (Sokal's detuned C0:
6.4-7.8 V); DRAIN - MID <= 5.0 V (spec) allows DRAIN 5 V + v(MID). Not run: the stack, corners.

## Case 3: settled passes while the driver's self-bias drifts - HOLDS
Deck `case3_selfbias.sp`: inverter 10/20 um, l 0.15, 500 kohm feedback, 1 pF from a 50 ohm
source, 0.4 V open-circuit amplitude, 50 fF load (assumed next gate), tt, 27 C, 1.5 V; starts
from `op` (no uic); 4880 periods (2 us), max step T/20, window means over 20 periods.

| periods | mean v(in) mV | mean v(out) mV | output duty % (one period) |
|---|---|---|---|
| op, no carrier | 706.0 | 706.0 | - |
| 0-20 | 704.9 | 604.2 | 43.3 |
| 20-40 | 703.5 | 615.3 | 43.6 |
| 40-60 | 702.2 | 619.5 | 43.8 |
| 1000-1020 | 683.3 | 679.3 | 47.1 |
| 4860-4880 (end) | 682.3 | 683.3 | 47.2 |

Time constant: R C = 500 kohm x about 1.05 pF = 0.53 us, divided by 1 + A_eff with A_eff =
-d mean v(out) / d mean v(in) = 3.5 (0-20 and end rows): 117 ns (hand calculation). An exponential through
the deck's window means at 0-1000 periods gives 125-129 ns, about 305 periods. Total drift:
-23.7 mV at the input, +3.9 points of duty. A 20 settle + 40 measured window opens with 6 % of it
done; between its halves (20-40, 40-60) move 1.3 of 23.7 mV (5.6 %) and 0.2 of 3.9 duty points.
Verdict: holds. settle_db sees about 1/17 of whatever the full drift does to Pout, and passes
while the window measures a duty (43.6-43.8 %) the driver leaves for 47.2 %. Its effect on Pout
was not run (no stage). Settling 5 tau takes about 1500 periods, far past the 15,000-point budget.
