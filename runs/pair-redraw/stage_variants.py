"""The extracted pair in the stage at one corner, with parts of its wiring taken out in turn:
which parasitic costs the stage its output."""

import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "runs" / "stack-study"))
import sweep  # noqa: E402

# name: (nets whose resistors are scaled, net pairs whose capacitors are dropped ("*" all), scale)
VARIANTS = {
    "extracted": ((), ()),
    "no_R": (("*",), ()),
    "no_C": ((), ("*",)),
    "short_GC": (("GC",), ()),
    "short_G": (("G",), ()),
    "short_S_B": (("S", "B"), ()),
    "short_S": (("S",), ()),
    "short_B": (("B",), ()),
    "short_D": (("D",), ()),
    "short_mid": (("mid",), ()),
    "no_C_mid": ((), ("mid",)),
    "no_C_D_mid": ((), (("D", "mid"),)),
    "no_C_GC_mid": ((), (("GC", "mid"),)),
    "S_x0.5": (("S",), (), 0.5),
    "S_B_x0.5": (("S", "B"), (), 0.5),
    "G_x0.5": (("G",), (), 0.5),
}


def net(node):
    return node.split("__")[0]


def variant(text, nets, caps, scale=1e-6):
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("R") and len(f) >= 4 and ("*" in nets or net(f[1]) in nets):
            f[3] = f"{float(f[3]) * scale:.6g}"
            line = " ".join(f)
        elif f and f[0].startswith("C") and len(f) >= 4:
            a, b = net(f[1]), net(f[2])
            if "*" in caps or any(c in (a, b) for c in caps if isinstance(c, str)) or \
                    any({a, b} == set(c) for c in caps if isinstance(c, tuple)):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def run(base: Path, name: str, corner: str) -> dict:
    work = base.parent / name
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(base, work, symlinks=True)
    netlist = work / "build/netlist/classe_stage.spice"
    text = netlist.read_text()
    head, pair = text.split("\n.subckt cas_", 1)
    netlist.write_text(head + "\n" + variant(".subckt cas_" + pair, *VARIANTS[name]))
    return sweep.simulate(work, [corner])[corner]


def main():
    cell, corner = sys.argv[1], sys.argv[2]
    names = sys.argv[3:] or list(VARIANTS)
    scratch = Path(tempfile.mkdtemp(prefix="stage-variants."))
    base = scratch / "base"
    sweep.copy_project(base)
    stage = base / "wicpa/sizing/stage.py"
    text, count = re.subn(r"^(    shunt_units: int = )\d+", r"\g<1>0", stage.read_text(), flags=re.M)
    if count != 1:
        sys.exit("stage_variants: no default shunt_units")
    stage.write_text(text)
    sweep.build(base, False, False, cell)
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda n: run(base, n, corner), names))
    print(f"# {cell} at {corner}, no shunt MIM; " + " ".join(sweep.FIGURES))
    for name, values in zip(names, results):
        print(f"{name:14s} " + " ".join(values.get(f, "nan") for f in sweep.FIGURES), flush=True)
    print(f"# scratch: {scratch}")


if __name__ == "__main__":
    main()
