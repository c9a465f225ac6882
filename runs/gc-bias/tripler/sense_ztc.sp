.subckt sensor GC VDD SN VSS
XR1 VDD SG VSS sky130_fd_pr__res_xhigh_po W=0.35 L={l1} mult=1 m=1
XR2 SG VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={l2} mult=1 m=1
XS SN SG GC GC sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
XK SN VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={lk} mult=1 m=1
.ends
