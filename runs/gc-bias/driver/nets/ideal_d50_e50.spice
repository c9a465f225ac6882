* ideal G: duty 50 % at mid-swing, 50 ps edges
.subckt classe_driver RFIN EN VDD G VSS
VG G VSS pulse(0 {vdd} 0 50p 50p {50 / 100 / f0 - 50p} {1 / f0})
.ends
