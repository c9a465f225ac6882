mim_cap: MIM cells' capacitance and Q at 2.44 GHz, and the series stack's middle node at DC
* TOP is driven from {vdd} with an AC unit on it, BOT and B are grounded.  C and Q come from the
* cell's admittance, so the ladder's loss and the extracted wiring are in Q.

Va ta 0 dc {vdd} ac 1
Xa ta 0 mim_2x2_7p35
Vb tb 0 dc {vdd} ac 1
Xb tb 0 mb 0 mim_s2_21p435

.control
set num_threads=1
op
let mid_b = 100 * v(mb) / (v(tb) / 2)
echo "mid_mim_s2_21p435_pct = $&mid_b"

ac lin 1 2.44e9 2.44e9
let ya = -i(Va) / v(ta)
let yb = -i(Vb) / v(tb)
let ca = 1e12 * imag(ya) / (2 * pi * 2.44e9)
let cb = 1e12 * imag(yb) / (2 * pi * 2.44e9)
* The kit's cap_mim_m3_1, as signoff loads it, is a bare capacitor: 1e-30 S keeps a schematic
* run from dividing by zero
let qa = imag(ya) / (real(ya) + 1e-30)
let qb = imag(yb) / (real(yb) + 1e-30)
echo "cap_mim_2x2_7p35_pf = $&ca"
echo "cap_mim_s2_21p435_pf = $&cb"
echo "q_mim_2x2_7p35 = $&qa"
echo "q_mim_s2_21p435 = $&qb"
.endc
.end
