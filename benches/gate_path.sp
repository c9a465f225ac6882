gate_path: series resistance of each cascode pair's gate nets at f0, the switch on
* One pair a net: that gate's port driven by a 1 V AC source at its DC level, the other gate held,
* DRAIN at 50 mV.  The real part of the port's impedance at f0 is the resistance in series with
* the gate's capacitance, the part that lets the far fingers follow DRAIN.  Prints
* rg_CELL_ohm (G) and rgc_CELL_ohm (GC).
.param vds = 0.05
* the stage's carrier; the primitives' corners carry no f0
.param fcarrier = 2.44e9
.param vgc = {vdd + 0.55}

Vg g 0 {vdd}
Vgc gc 0 {vgc}
Vd d 0 {vds}

* G of each pair, then GC
Xg760 d g_760 gc 0 0 cas_400_760
Vg760 g_760 0 dc {vdd} ac 1
Xc760 d g gc_760 0 0 cas_400_760
Vc760 gc_760 0 dc {vgc} ac 1
Xggl d g_gl gc 0 0 cas_400_760_gl
Vggl g_gl 0 dc {vdd} ac 1
Xcgl d g gc_gl 0 0 cas_400_760_gl
Vcgl gc_gl 0 dc {vgc} ac 1

.csparam fc = {fcarrier}
.control
ac lin 1 $&fc $&fc
let rg_760 = real(1 / (-i(Vg760)))
let rgc_760 = real(1 / (-i(Vc760)))
let rg_gl = real(1 / (-i(Vggl)))
let rgc_gl = real(1 / (-i(Vcgl)))
echo "rg_cas_400_760_ohm = $&rg_760"
echo "rgc_cas_400_760_ohm = $&rgc_760"
echo "rg_cas_400_760_gl_ohm = $&rg_gl"
echo "rgc_cas_400_760_gl_ohm = $&rgc_gl"
.endc
.end
