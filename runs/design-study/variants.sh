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

# opened shunt MIM: its top plate lifted off DRAIN in the netlist, where the design draws one
mkdir -p "$work/open_shunt" && cp -r "$root"/{benches,signoff,xschem,wicpa,pyproject.toml} "$work/open_shunt/"
(cd "$work/open_shunt" && python3 -m wicpa.cli size --build build >/dev/null \
    && python3 -m wicpa.cli netlist classe_stage --build build >/dev/null)
if grep -q '^XCS1 DRAIN CSM ' "$work/open_shunt/build/netlist/classe_stage.spice"; then
    sed -i 's/^XCS1 DRAIN CSM /XCS1 OPEN CSM /' "$work/open_shunt/build/netlist/classe_stage.spice"
    run open_shunt
else
    echo "open_shunt: not run, the design draws no shunt MIM"
fi

# stack halved in the sizing record (switch and cascode), schematic rebuilt
mkdir -p "$work/half_stack" && cp -r "$root"/{benches,signoff,xschem,wicpa,pyproject.toml} "$work/half_stack/"
python3 - "$work/half_stack/wicpa/sizing/stage.py" <<'PY'
import re, sys
path = sys.argv[1]
text = open(path).read()
text, thin = re.subn(r"^(    thin_um: float = )(\S+)", lambda m: f"{m[1]}{float(m[2]) / 2}", text, flags=re.M)
text, cascode = re.subn(r"^(    cascode_um: float = )(\S+)", lambda m: f"{m[1]}{float(m[2]) / 2}", text, flags=re.M)
if not thin == cascode == 1:
    sys.exit("variants.sh: no thin_um or cascode_um default in stage.py")
open(path, "w").write(text)
PY
(cd "$work/half_stack" \
    && python3 -m wicpa.cli size --build build >/dev/null && python3 -m wicpa.cli schematic --build build >/dev/null \
    && python3 -m wicpa.cli netlist classe_stage --build build >/dev/null)
run half_stack
