# Attempt 3: a tripler with a series pass device (tripler/gen_t1)

Two cross-coupled stages on the first-draft chain's G and GB charge a reservoir VP towards
3 VDD, and a thick pfet passes VP to GC while the VDD/2-referenced sensor sees GC below its
trip point. The pump is never gated, so no thin device of the second stage sees more than VDD.
Flying capacitors 2.04 pF, decoupling 11 pF. Details, 13-corner figures and the hand
calculation are in `../tripler/README.md`.

| corner (200 periods settled) | GC mean, V | GC range, V | approach, periods | MID peak, V | PAE, % | VDD power, mW |
|---|---|---|---|---|---|---|
| ss, 1.35 V, 125 C | 2.36 | 2.29 to 2.44 | 66.8 | 1.49 | 26.8 | 11.1 |
| ff, 1.65 V, -40 C | 2.72 | 2.51 to 2.93 | 14.3 | 1.91 | 32.8 | 21.7 |

Why it falls short: it reaches the level, but the pump alone behaves like 1.45 kohm, seven times
1/(f C), because a 40 um lvt pfet (185 ohm) with 2.04 pF is 370 ps against a 205 ps half period.
A four-period approach into 10 to 14 pF needs 4 pF or more a flying capacitor with about 250 um
pfets, whose gates load G and GB beyond what the chain gives (GB already reaches only 1.17 V
with four 2 pF capacitors on the chain). A series pass device only sources charge, so the
sensor sets GC's minimum and the peak sits a full ripple above it: MID 1.91 V at ff, 1.65 V,
-40 C. It costs 1.7 to 6.9 mW more on VDD than an ideal GC.
