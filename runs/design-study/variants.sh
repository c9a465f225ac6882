#!/usr/bin/env bash
# The stage's schematic with the shunt MIM opened and with the stack halved, in a scratch copy of
# the project: tran at the corners given (default: every corner), no mismatch samples.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
corners=("$@")
args=(); for corner in "${corners[@]}"; do args+=(--corner "$corner"); done

# signoff sim exits non-zero where a row is missed, which these variants are expected to do
run() {
    local name=$1
    (cd "$work/$name" && signoff sim signoff/classe_stage.toml tran --schematic --samples 0 ${args[@]+"${args[@]}"} || true) \
        | grep '^tran ' | sed "s/^tran /$name /"
}

# opened shunt MIM: its top plate lifted off DRAIN in the netlist
mkdir -p "$work/open_shunt" && cp -r "$root"/{benches,signoff,xschem,wicpa,pyproject.toml} "$work/open_shunt/"
(cd "$work/open_shunt" && python3 -m wicpa.cli size --build build >/dev/null \
    && python3 -m wicpa.cli netlist classe_stage --build build >/dev/null \
    && sed -i 's/^XCS1 DRAIN CSM /XCS1 OPEN CSM /' build/netlist/classe_stage.spice)
run open_shunt

# stack halved in the sizing record (thin 200 um, cascode 420 um), MIM resized, schematic rebuilt
mkdir -p "$work/half_stack" && cp -r "$root"/{benches,signoff,xschem,wicpa,pyproject.toml} "$work/half_stack/"
(cd "$work/half_stack" \
    && sed -i 's/^    thin_um: float = 400.0 /    thin_um: float = 200.0 /; s/^    cascode_um: float = 840.0 /    cascode_um: float = 420.0 /' wicpa/sizing/stage.py \
    && python3 -m wicpa.cli size --build build >/dev/null && python3 -m wicpa.cli schematic --build build >/dev/null \
    && python3 -m wicpa.cli netlist classe_stage --build build >/dev/null)
run half_stack
