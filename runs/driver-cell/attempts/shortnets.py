import re, sys
src, dst, nets = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
out = []
for line in open(src):
    if line.startswith("R"):
        w = line.split()
        a, b = w[1].split("__")[0], w[2].split("__")[0]
        if a in nets and b in nets:
            w[3] = "1e-3"; line = " ".join(w) + "\n"
    out.append(line)
open(dst, "w").writelines(out)
