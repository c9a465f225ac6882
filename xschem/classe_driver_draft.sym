v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RFIN dir=in pinnumber=1}
T {RFIN} -55 -16 0 0 0.2 0.2 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=in pinnumber=2}
T {EN} -55 4 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VDD dir=inout pinnumber=3}
T {VDD} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=G dir=out pinnumber=4}
T {G} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=GC dir=out pinnumber=5}
T {GC} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout pinnumber=6}
T {VSS} 55 24 0 1 0.2 0.2 {}
