.subckt sensor GC VDD SN VSS
XS SN VDD GC GC sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
XK SN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L={lk} W={wk} nf=1 m=1
.ends
