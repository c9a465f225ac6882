"""runs/driver-cell/stage.py: its reading of run logs, its changes to the tran bench and its far finger."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("driver_cell_stage", ROOT / "runs/driver-cell/stage.py")
stage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stage)

BENCH = (ROOT / "benches/tran.sp").read_text()


def log(**changes) -> str:
    values = {name: "1.5" for name in stage.TRAN}
    values.update(changes)
    lines = ["Note: no compatibility mode selected!", "idd                 =  -4.0e-03 from=  1e-08 to=  2e-08"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


# run logs

def test_a_full_log_reads():
    found = stage.figures(log(pout_dbm="9.65"), stage.TRAN)
    assert found["pout_dbm"] == 9.65
    assert set(found) == set(stage.TRAN)


@pytest.mark.parametrize("value", [None, "$&pout_dbm", "nan", "inf", "", "9.6.5"])
def test_a_missing_or_garbled_figure_fails(value):
    with pytest.raises(stage.StudyError, match="pout_dbm"):
        stage.figures(log(pout_dbm=value), stage.TRAN)


def test_a_figure_printed_twice_fails():
    with pytest.raises(stage.StudyError, match="de_pct"):
        stage.figures(log() + "de_pct = 40\n", stage.TRAN)


def test_period_rows_are_not_figures():
    text = log() + "period 4 drain 1.65 vcas 0.0017 gmax 4.2e-05\n"
    assert stage.figures(text, stage.TRAN)["pout_dbm"] == 1.5
    assert stage.period_rows(text) == [(4, 1.65, 0.0017, 4.2e-05)]


def test_cpu_time_is_user_plus_system():
    assert stage.cpu_seconds("45.45 0.38\n") == pytest.approx(45.83)
    with pytest.raises(stage.StudyError):
        stage.cpu_seconds("Command terminated by signal 9\n")


def test_pae_with_the_stated_driver():
    # hand calculation: 10 dBm out, -3 dBm in, 20 mW stage + 5.4 mW driver
    pae = stage.stated_pae({"pout_dbm": 10.0, "pstage_mw": 20.0}, -3.0)
    assert pae == pytest.approx(100 * (10 - 0.501187) / 25.4, rel=1e-5)


# the tran bench

def test_the_product_bench_is_changed_where_it_must_be():
    deck = stage.tran_deck(BENCH, "G__label3xt71", driver_n1=True)
    assert "let nset = 20\n" in deck and "let nset = 125" not in deck
    assert "let t2 = (nset + 40) * period\n" in deck
    for gone in ("xdrv.pa", "xdrv.pb", "xdut.csm", "m6 > vmim", "m7 > vmim", "let u8"):
        assert gone not in deck
    assert "let u5 = abs(v(rfin) - v(xdut.xdrv.n1))" in deck
    assert "let vmim = m3\n" in deck
    assert "v(xdut.xstack.g__label3xt71)" in deck
    assert deck.index('echo "gfar_fall_ps') < deck.index("\n.endc\n")


def test_without_the_drivers_n1_its_unit_goes_too():
    deck = stage.tran_deck(BENCH, "G__x", driver_n1=False)
    assert "xdrv.n1" not in deck and "m5" not in deck
    assert "let u3 = abs(v(drain) - v(xdut.c0m))" in deck


@pytest.mark.parametrize("old", ["let nset = 125\n", "let u6 = abs(v(xdut.g) - v(xdut.xdrv.pa))\n",
                                 "meas tran m7 max u7 from=$&t1 to=$&t2\n", "if m6 > vmim\n", "\n.endc\n"])
def test_a_bench_without_an_expected_line_fails(old):
    assert old in BENCH
    with pytest.raises(stage.StudyError):
        stage.tran_deck(BENCH.replace(old, "\n* changed\n"), "G__x", driver_n1=True)


def test_the_start_up_and_carrier_return_benches_need_their_lines():
    assert "Vready ready 0 pwl" in stage.startup_deck(BENCH)
    assert "Brf rfs 0 v =" in stage.return_deck(BENCH)
    with pytest.raises(stage.StudyError, match="instance"):
        stage.startup_deck(BENCH.replace("Xdut rfin en vddp drain out 0 classe_stage", "Xdut rfin en vddp drain out 0 stage"))
    with pytest.raises(stage.StudyError, match="carrier"):
        stage.return_deck(BENCH.replace("Vrf rfs 0 sin(0 {vs} {f0})", "Vrf rfs 0 sin(0 {vs} {f0} 0)"))


# netlists

DRIVER = """.subckt classe_driver RFIN EN READY VDD G VSS
XRS HG OFF VSS sky130_fd_pr__res_high_po W=0.35 L=1 mult=1 m=1
XCM HG VDRV sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XH VDRV HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=5 nf=1
+ mult=160 m=160
.ends
"""


def test_the_soft_start_removed():
    body = stage.cell_driver(DRIVER, soft_start=False)
    assert "VRS HG OFF 0\n" in body and "XCM" not in body and "XRS" not in body
    assert "+ mult=160 m=160" in body


def test_a_driver_without_its_soft_start_parts_fails():
    with pytest.raises(stage.StudyError, match="XCM"):
        stage.cell_driver(DRIVER.replace("XCM", "XCX"), soft_start=False)
    with pytest.raises(stage.StudyError, match="port list"):
        stage.cell_driver(DRIVER.replace(" READY", ""), soft_start=True)


def pair(first_ohm: float, second_ohm: float, swap: bool) -> str:
    """A gate net with a strap to two fingers, A at FIRST_OHM and B at SECOND_OHM from the strap."""
    fingers = [f"Rw2 G__n1 G__xtA {first_ohm}", f"Rw3 G__n1 G__xtB {second_ohm}"]
    devices = ["X0 mid G__xtA S B sky130_fd_pr__nfet_01v8 w=5 l=0.15",
               "X1 mid G__xtB S B sky130_fd_pr__nfet_01v8 w=5 l=0.15"]
    if swap:
        fingers.reverse()
        devices.reverse()
    lines = [".subckt cas_400_760_gl D G GC S B", "Rw0 G G__n1 2.0", "Rw1 GC GC__n1 1.0"]
    lines += fingers + devices + ["Cw0 G__xtA S 1e-15", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("far_ohm, near_ohm, far", [(30.0, 10.0, "G__xtA"), (10.0, 30.0, "G__xtB")])
def test_the_far_finger_is_the_slower_one_in_either_order(swap, far_ohm, near_ohm, far):
    got, slow, fast = stage.far_finger(pair(far_ohm, near_ohm, swap))
    assert got == far
    # hand calculation: equal fingers share the 2 ohm strap, so each sees 1 ohm of it and its own half
    assert slow == pytest.approx(2.0 + max(far_ohm, near_ohm) / 2)
    assert fast == pytest.approx(2.0 + min(far_ohm, near_ohm) / 2)


def test_a_mesh_solves_as_a_dense_network_does():
    # a loop: port to a at 1 ohm, port to b at 3 ohm, a to b at 2 ohm, unit currents at a and b
    conductance = {"G": {"a": 1.0, "b": 1 / 3}, "a": {"G": 1.0, "b": 0.5}, "b": {"G": 1 / 3, "a": 0.5}}
    volts = stage.elmore(conductance, {"a": 1.0, "b": 1.0}, "G")
    # hand calculation: 1.5 va - 0.5 vb = 1 and -0.5 va + (1/3 + 1/2) vb = 1
    assert volts["a"] == pytest.approx(4 / 3)
    assert volts["b"] == pytest.approx(2.0)


def test_a_finger_cut_off_from_the_port_fails():
    text = pair(10.0, 30.0, False).replace("Rw3 G__n1 G__xtB", "Rw3 G__n9 G__xtB")
    with pytest.raises(stage.StudyError):
        stage.far_finger(text)


CONFIG = '''[[cell]]
name = "classe_driver"
layout = "build/gds/classe_driver.gds"
parasitics = "c"

[[cell]]
name = "cas_400_760"
parasitics = "c"
'''


def test_only_the_driver_cell_gets_resistance():
    config = stage.driver_config(CONFIG, "rc")
    assert config.count('parasitics = "rc"') == 1
    assert config.index('parasitics = "rc"') < config.index('name = "cas_400_760"')


def test_a_driver_cell_without_its_parasitics_line_fails():
    with pytest.raises(stage.StudyError, match="driver configuration"):
        stage.driver_config(CONFIG.replace('layout = "build/gds/classe_driver.gds"\nparasitics = "c"\n',
                                           'layout = "build/gds/classe_driver.gds"\n'), "rc")
