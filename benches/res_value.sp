res_value: each poly resistor cell's value from P to M
* P is driven from {vdd}, M and B are grounded.  The kit's res_high_po has no voltage
* coefficient, so the value is V / I.

Va pa 0 dc {vdd}
Xa pa 0 0 res_hpo_0p35_3
Vb pb 0 dc {vdd}
Xb pb 0 0 res_hpo_0p35_200_f8

.control
set num_threads=1
op
let ra = v(pa) / -i(Va)
let rb = v(pb) / -i(Vb)
echo "r_res_hpo_0p35_3_ohm = $&ra"
echo "r_res_hpo_0p35_200_f8_ohm = $&rb"
.endc
.end
