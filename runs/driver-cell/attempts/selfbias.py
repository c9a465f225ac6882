import re, sys
src, dst, L = sys.argv[1], sys.argv[2], sys.argv[3]
roff = sys.argv[4] if len(sys.argv) > 4 else None
t = open(src).read()
t = re.sub(r"^XRB N1 NB VSS sky130_fd_pr__res_high_po W=\S+ L=\S+", f"XRB N2 N1 VSS sky130_fd_pr__res_high_po W=0.35 L={L}", t, flags=re.M)
t = re.sub(r"^XPB .*\n", "", t, flags=re.M); t = re.sub(r"^XNB .*\n", "", t, flags=re.M)
t = re.sub(r"^CLW\d+ NB .*\n", "", t, flags=re.M)
if roff: t = t.replace(".ends", f"XROFF N1 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={roff} mult=1 m=1\n.ends", 1)
open(dst, "w").write(t)
