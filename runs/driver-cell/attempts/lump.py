import re, sys, json, collections
# schematic (no nrd) + per-net wiring caps from a C-only extraction, scaled; size changes by mult
sch, ext, out = sys.argv[1], sys.argv[2], sys.argv[3]
ch = json.loads(sys.argv[4]) if len(sys.argv) > 4 else {}
t = open(sch).read()
t = re.sub(r"\n\+", " ", t); t = re.sub(r" nrd=\S+ nrs=\S+", "", t)
for name, n in ch.items():
    t, k = re.subn(rf"^({name} .*?)mult=\d+ m=\d+", lambda m: f"{m.group(1)}mult={n} m={n}", t, flags=re.M)
    assert k == 1, name
caps = collections.Counter()
for line in open(ext):
    if line.startswith("C"):
        w = line.split(); a, b, c = w[1], w[2], float(w[3])
        for n in (a, b):
            caps[n.split("__")[0].upper()] += c
lines = [f"CLW{i} {n} VSS {c:.4g}\n" for i, (n, c) in enumerate(caps.items()) if n not in ("VSS", "VDD")]
t = t.replace(".ends", "".join(lines) + ".ends", 1)
open(out, "w").write(t)
print({k: round(v*1e15,1) for k, v in caps.items()})
