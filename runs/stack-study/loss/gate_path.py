#!/usr/bin/env python3
"""Resistance from the G and GC ports of the extracted cas_400_840 to every gate finger."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build/extracted/cas_400_840.spice"


def net_of(node: str) -> str:
    return node.split("__")[0]


def read(path: Path):
    resistors, gates = [], {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("R"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("X"):
            gates[fields[2]] = fields[-3]
    return resistors, gates


def transfer_matrix(resistors, port: str, net: str, scale: float = 1.0):
    # conductance matrix of the net with its port grounded, inverted
    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if net_of(a) == net} - {port})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if net_of(a) != net:
            continue
        g = 1.0 / (value * scale)
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += g
                if y in index:
                    conductance[index[x], index[y]] -= g
    return index, np.linalg.inv(conductance)


def main() -> None:
    resistors, gates = read(NETLIST)
    print("net fingers r_min r_median r_max r_all_shorted r_eff")
    for port in ("G", "GC"):
        index, transfer = transfer_matrix(resistors, port, port)
        fingers = [index[g] for g in gates if net_of(g) == port]
        own = np.array([transfer[i, i] for i in fingers])
        block = transfer[np.ix_(fingers, fingers)]
        # all fingers tied together, and the series part of the distributed gate at low frequency
        shorted = 1.0 / np.linalg.inv(block).sum()
        effective = block.mean()
        print(f"{port} {len(fingers)} {own.min():.1f} {np.median(own):.1f} {own.max():.1f} {shorted:.2f} {effective:.2f}")
        if "-v" in sys.argv:
            names = [g for g in gates if net_of(g) == port]
            for name, value in sorted(zip(names, own), key=lambda item: item[1]):
                print(f"  {name} {value:.1f}")


def spice_check(port: str, far: str, near: str, folder: Path) -> None:
    # same figures from ngspice: the net's resistors alone, port grounded, 1 A into one finger at a time
    resistors, _ = read(NETLIST)
    lines = [f"{port} net of cas_400_840, resistance to two fingers"]
    for number, (a, b, value) in enumerate(resistors):
        if net_of(a) == port:
            lines.append(f"R{number} {'0' if a == port else a} {'0' if b == port else b} {value}")
    lines += [f"Ifar 0 {far} 1", f"Inear 0 {near} 0", ".control", "set num_threads=1", "op",
              f"echo far {far} $&v({far})", "alter Ifar dc=0", "alter Inear dc=1", "op",
              f"echo near {near} $&v({near})", ".endc", ".end"]
    deck = folder / f"gate_path_{port}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith(("far ", "near "))))


if __name__ == "__main__":
    main()
    if "--spice" in sys.argv:
        folder = Path("/tmp/wicpa-loss/gate_path")
        folder.mkdir(parents=True, exist_ok=True)
        spice_check("GC", "GC__label4xt147", "GC__label4xt85", folder)
        spice_check("G", "G__label3xt70", "G__label3xt41", folder)
