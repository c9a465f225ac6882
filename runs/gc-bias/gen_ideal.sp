* ideal stiff cascode gate, for reference runs only
.subckt classe_gcbias CK EN VDD GC VSS
Vgc GC VSS {vgc}
.ends
