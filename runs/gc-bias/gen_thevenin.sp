* reference only: an ideal source stepping from VDD to {vgc} at the start, through {rs} ohm, with
* {sdec} um of MIM decoupling on GC; what a generator's output resistance and decoupling must be
.subckt classe_gcbias CK EN VDD GC VSS
Vgc GS VSS pwl(0 {vstart} 10p {vgc})
Rs GS GC {rs}
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 W={sdec} L={sdec} MF=1 m=1
.ends
