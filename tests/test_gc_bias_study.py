"""runs/gc-bias: the tran bench's reading of GC's approach, and the harness's parse of a run log."""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# runs/driver-power has a study.py too, so this one is loaded under its own name
_spec = importlib.util.spec_from_file_location("gc_bias_study", ROOT / "runs/gc-bias/study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

F0 = 2.44e9


def approach_lines() -> str:
    """The bench's own lines from GC's level to its approach time, with GC a top-level node."""
    deck = (ROOT / "runs/gc-bias/tran_study.sp").read_text()
    start = deck.index("meas tran gcmax")
    stop = deck.index('echo "gc_tau_periods')
    lines = deck[start:stop] + 'echo "gc_tau_periods = $&gctau"\n'
    return lines.replace("v(xdut.gc)", "v(gc)")


def run_rc(tmp_path, tau_periods: float) -> dict:
    # GC as an RC from 1.35 V towards 2.4 V; the window starts 20 time constants in
    period = 1 / F0
    r, c = 1e3, tau_periods * period / 1e3
    deck = f"""approach of an RC, tau {tau_periods} periods
.csparam period = {period}
Vs s 0 pwl(0 1.35 1p 2.4)
R1 s gc {r}
C1 gc 0 {c} ic=1.35
.control
let t1 = {20 * tau_periods} * period
let t2 = {30 * tau_periods} * period
tran {period / 200} $&t2 0 {period / 100} uic
{approach_lines()}
.endc
.end
"""
    (tmp_path / "rc.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))


@pytest.mark.parametrize("tau", [4.0, 4.2])
def test_approach_time_of_an_rc_is_its_time_constant(tmp_path, tau):
    # hand calculation: a single pole crosses 63.2 % of its step at t = tau
    got = run_rc(tmp_path, tau)
    assert got["gc_tau_periods"] == pytest.approx(tau, rel=0.01)


def log(**changes) -> str:
    values = {name: 1.0 for name in study.FIGURES}
    values.update(gc_avg_v=2.0, gc0_v=1.35)
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_a_full_log_is_read():
    assert study.figures(log(pout_dbm=9.5))["pout_dbm"] == 9.5


@pytest.mark.parametrize("name", ["pout_dbm", "gc_max_v", "gc_tau_periods", "points"])
def test_a_missing_figure_fails(name):
    with pytest.raises(study.StudyError, match=name):
        study.figures(log(**{name: None}))


def test_a_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="pae_pct"):
        study.figures(log(pae_pct="2x.5"))


def test_no_approach_time_stands_only_where_gc_holds_still():
    assert study.figures(log(gc_tau_periods=None, gc_avg_v=2.1, gc0_v=2.1))["gc_tau_periods"] is None
    with pytest.raises(study.StudyError):
        study.figures(log(gc_tau_periods=None, gc_avg_v=2.1, gc0_v=2.098))
