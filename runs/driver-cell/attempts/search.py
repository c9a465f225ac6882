import json, re, sys, random, math
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
import bench as dx
from concurrent.futures import ThreadPoolExecutor
base = open(__import__("os").environ.get("BASE", "lumped.spice")).read()
def setw(t, name, model, w, l):
    ar, pe = w*0.29/2/ max(1, w/5), 5.29
    nf = max(1, round(w / 5)); fw = w / nf
    ar, pe = fw*0.145, fw+0.29
    t, k = re.subn(rf"^({name} \S+ \S+ \S+ \S+) sky130_fd_pr__\S+ .*$", lambda m: f"{m.group(1)} sky130_fd_pr__{model} L={l} W={fw:.3f} nf=1 ad={ar:g} as={ar:g} pd={pe:g} ps={pe:g} mult={nf} m={nf}", t, flags=re.M)
    assert k == 1, name
    return t
def variant(x):
    t = base
    t = setw(t, "XP1", "pfet_01v8_lvt", x["P1"], 0.35); t = setw(t, "XN1", "nfet_01v8_lvt", x["N1"], 0.15)
    t = setw(t, "XPB", "pfet_01v8_lvt", 0.7 * x["P1"], 0.35); t = setw(t, "XNB", "nfet_01v8_lvt", x["N1"], 0.15)
    t = setw(t, "XP2", "pfet_01v8", x["P2"], 0.15); t = setw(t, "XN2", "nfet_01v8_lvt", x["N2"], 0.15)
    t = setw(t, "XP3", "pfet_01v8", x["P3"], 0.15); t = setw(t, "XN3", "nfet_01v8_lvt", x["N3"], 0.15)
    t = setw(t, "XP4", "pfet_01v8", x["P4"], 0.15); t = setw(t, "XN4", "nfet_01v8_lvt", x["N4"], 0.15)
    return t
CORNERS = ["ss_lv_cold", "ss_lv_hot", "tt_lv_cold", "ff_lv_hot"]
LIM = {"ss_lv_cold": (120, 120), "ss_lv_hot": (40, 40), "tt_lv_cold": (120, 120), "ff_lv_hot": (40, 40)}
def evaluate(x):
    r = dx.run({}, ["drive"], CORNERS, text=variant(x))
    pen, desc = 0.0, []
    for c in CORNERS:
        f = r[("drive", c)]
        if "ghigh_mv" not in f:
            pen += 10; desc.append(f"{c}:FAIL"); continue
        gh, gl, du, pw = (float(f[k]) for k in ("ghigh_mv", "glow_mv", "duty_pct", "pdrv_mw"))
        lh, ll = LIM[c]
        pen += max(0, gh - lh) / 50 + max(0, gl - ll) / 50 + max(0, 47 - du) / 5 + max(0, du - 75) / 5
        desc.append(f"{c}:{gh:.0f}/{gl:.0f}/{du:.0f}/{pw:.2f}")
    power = float(r[("drive", "ff_lv_hot")].get("pdrv_mw", 20))
    return power + 5 * pen, pen, " ".join(desc)
x0 = {"P1": 30, "N1": 15, "P2": 40, "N2": 22.5, "P3": 110, "N3": 37.5, "P4": 250, "N4": 60}
x0.update(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {})
rnd = random.Random(int(sys.argv[2]) if len(sys.argv) > 2 else 1)
iters = int(sys.argv[3]) if len(sys.argv) > 3 else 60
best = (x0, *evaluate(x0)); print("start", json.dumps(x0), best[1:], flush=True)
sigma = 0.25
for it in range(iters):
    pair = []
    for _ in range(2):
        x = {k: max(4.0 if k.startswith(("P", "N")) else 1, v * math.exp(rnd.gauss(0, sigma))) for k, v in best[0].items()}
        pair.append(x)
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(evaluate, pair))
    for x, (cost, pen, desc) in zip(pair, res):
        if cost < best[1]:
            best = (x, cost, pen, desc); sigma = min(0.4, sigma * 1.3)
            print(it, "BEST", json.dumps({k: round(v, 1) for k, v in x.items()}), round(cost, 3), round(pen, 3), desc, flush=True)
        else:
            sigma = max(0.05, sigma * 0.93)
print("final", json.dumps({k: round(v, 1) for k, v in best[0].items()}), best[1:], flush=True)
