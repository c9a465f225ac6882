v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFIN dir=in pinnumber=1}
T {RFIN} -55 -26 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in pinnumber=2}
T {EN} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=READY dir=in pinnumber=3}
T {READY} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout pinnumber=4}
T {VDD} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=G dir=out pinnumber=5}
T {G} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout pinnumber=6}
T {VSS} 55 14 0 1 0.2 0.2 {}
