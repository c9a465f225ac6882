#!/usr/bin/env bash
# One long tran at the corner given (default ss_lv_cold): the deck of the last
# `signoff run signoff/classe_stage.toml` run there, with 400 settling periods and the cascode
# gate's mean and the output power printed for every 40-period window.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
corner="${1:-ss_lv_cold}"
source_run="$root/build/signoff/classe_stage/spec/tran/$corner"
[ -f "$source_run/run.sp" ] || { echo "no $source_run/run.sp: run signoff run signoff/classe_stage.toml first" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$source_run"/run.sp "$source_run"/cells.spice "$work/"
# signoff runs ngspice in its HSPICE-compatible mode
echo "set ngbehavior=hsa" > "$work/.spiceinit"
python3 - "$work/run.sp" <<'PY'
import re, sys
path = sys.argv[1]
text = open(path).read()
text, count = re.subn(r"^let nset = \d+$", "let nset = 400", text, flags=re.M)
if count != 1:
    raise SystemExit("the deck has no 'let nset' line")
windows = ""
for start in range(0, 440, 40):
    windows += (f"let ta{start} = {start} * period\nlet tb{start} = {start + 40} * period\n"
                f"meas tran g{start} avg v(xdut.gc) from=$&ta{start} to=$&tb{start}\n"
                f"meas tran c{start} integ c1 from=$&ta{start} to=$&tb{start}\n"
                f"meas tran s{start} integ s1 from=$&ta{start} to=$&tb{start}\n"
                f"let p{start} = 10 * log10((sqrt(c{start}^2 + s{start}^2) / (20 * period))^2 / (2 * rload) / 1e-3)\n"
                f"echo \"window {start} gc_v = $&g{start} pout_dbm = $&p{start}\"\n")
text = text.replace('echo "pout_dbm = $&pout_dbm"', windows + 'echo "pout_dbm = $&pout_dbm"', 1)
open(path, "w").write(text)
PY
(cd "$work" && OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1) | grep '^window'
