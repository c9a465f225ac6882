.subckt sensor GC VDD SN VSS
XD GC GC SR SR sky130_fd_pr__nfet_01v8_lvt L={ld} W={wd} nf=1 m=1
XS SN VDD SR SR sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
XK SN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L={lk} W={wk} nf=1 m=1
.ends
