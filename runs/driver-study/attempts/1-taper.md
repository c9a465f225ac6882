# Attempt 1: six inverters tapering by about 1.7

The first-draft driver (now `xschem/classe_driver_draft.sch`, still the stage's): a self-biased
low-Vt first inverter, a skewed second one and four standard inverters (50/25 to 250/125 um)
into the 400 um switch and the cascode gate's pump capacitors.

Figure: 10.1 mW at ss, 1.35 V, 125 C (`signoff run signoff/classe_stage.toml`, tran, pdriver_mw,
pump included), 0.47 of the stage's DC power against the budget of one sixth (4.76 mW). In a
driver-only deck at that corner the chain took 9.17 mW, of which 6.9 mW stayed with the switch
removed: the last inverter is nearly as large as the switch.
