* ideal G: duty 50 % at mid-swing, 100 ps edges
.subckt classe_driver RFIN EN VDD G VSS
VG G VSS pulse(0 {vdd} 0 100p 100p {50 / 100 / f0 - 100p} {1 / f0})
.ends
