* cas_400_840 as bare devices, finger geometry as in the stage netlist
.subckt cas_400_840 D G GC S B
XM1 mid G S B sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=80
XM2 D GC mid B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=168
.ends cas_400_840
