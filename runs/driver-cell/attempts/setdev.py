import re, sys, json
src, dst = sys.argv[1], sys.argv[2]
ch = json.loads(sys.argv[3])
t = open(src).read()
for name, (model, w, n, l) in ch.items():
    ar, pe = w*0.29/2, w+0.29
    t, k = re.subn(rf"^({name} \S+ \S+ \S+ \S+) sky130_fd_pr__\S+ .*$", lambda m: f"{m.group(1)} sky130_fd_pr__{model} L={l} W={w} nf=1 ad={ar:g} as={ar:g} pd={pe:g} ps={pe:g} mult={n} m={n}", t, flags=re.M)
    assert k == 1, name
open(dst, "w").write(t)
