* driver chosen_w8: {"XP2": {"w": 4.375, "n": 8}, "XP4": {"n": 32}, "XN4": {"n": 6}, "XH": {"n": 240}}
.subckt classe_driver RFIN EN VDD G VSS
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=2 m=2
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
+ mult=2 m=2
XH VDRV ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=240 m=240
XCV VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=40 m=40
XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XRB N1 NB VSS sky130_fd_pr__res_high_po W=0.35 L=0.7 mult=1 m=1
XPB NB NB VDRV VDRV sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.5 nf=1 ad=1.5225 as=1.5225 pd=10.79 ps=10.79 nrd=0.027619 nrs=0.027619 sa=0 sb=0 sd=0
+ mult=2 m=2
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.5 nf=1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0
+ mult=2 m=2
XP1 N2 N1 VDRV VDRV sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=6 m=6
XN1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.5 nf=1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0
+ mult=2 m=2
XP2 N3 N2 VDRV VDRV sky130_fd_pr__pfet_01v8 L=0.15 W=4.375 nf=1 ad=0.634375 as=0.634375 pd=4.665 ps=4.665 nrd=0.0662857 nrs=0.0662857 sa=0 sb=0 sd=0
+ mult=8 m=8
XN2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.75 nf=1 ad=0.54375 as=0.54375 pd=4.04 ps=4.04 nrd=0.0773333 nrs=0.0773333 sa=0 sb=0 sd=0
+ mult=4 m=4
XP3 N4 N3 VDRV VDRV sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=16 m=16
XN3 N4 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6.25 nf=1 ad=0.90625 as=0.90625 pd=6.54 ps=6.54 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0
+ mult=4 m=4
XP4 G N4 VDRV VDRV sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=32 m=32
XN4 G N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
+ mult=6 m=6
XGD G ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=2 m=2
.ends
