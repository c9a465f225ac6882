* cas_20_40: switch 4 x 5 um nfet_01v8, cascode 8 x 5 um nfet_g5v0d10v5
* written by wicpa.schematic from wicpa.cells; do not edit
.subckt cas_20_40 D G GC S B
XM1 MID G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
XM2 D GC MID B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=8
.ends cas_20_40
