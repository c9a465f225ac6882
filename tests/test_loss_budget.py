"""runs/loss-budget: the stage's power budget from its log, and MID's junction charge."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs" / "loss-budget"))
import budget  # noqa: E402
import mid_charge  # noqa: E402
import pair_variants as variants  # noqa: E402


def flows(**changes):
    # 20 mW from Vpa, all of it in the switch
    values = {key: 0.0 for key in budget.FLOWS + budget.FIGURES}
    values.update(p_vpa=0.02, p_switch=0.02)
    values.update(changes)
    return values


def write_log(path: Path, values: dict, solver: str = "Using KLU as Direct Linear Solver") -> Path:
    path.write_text(solver + "\n" + "".join(f"{key} = {value}\n" for key, value in values.items()))
    return path


@pytest.mark.parametrize("switch, fails", [(0.02 * 1.029, False), (0.02 * 1.031, True),
                                           (0.02 * 0.971, False), (0.02 * 0.969, True)])
def test_parts_must_add_up_within_three_percent(switch, fails):
    results = {"ss_lv_hot": flows(p_switch=switch)}
    if fails:
        with pytest.raises(budget.BudgetError):
            budget.table(results)
    else:
        assert "ss_lv_hot: parts" in budget.table(results)


def test_driver_parts_come_from_the_boundary_flows():
    # 10 mW from VDD: 0.5 mW into G, 0.3 mW into the bias of which 0.1 mW reaches GC
    values = flows(p_vdd=0.01, p_pair_g=0.0005, p_bias_g=0.0002, p_bias_gb=0.0001, p_pair_gc=0.0001)
    shares = budget.parts(values)
    assert shares["driver chain"] == pytest.approx(0.0092)
    assert shares["cascode gate bias"] == pytest.approx(0.0002)


def test_load_at_f0_from_the_amplitude():
    # 0.8 V at f0 across 50 ohm: 0.64 / 100 = 6.4 mW; the rest of 7 mW is at the harmonics
    shares = budget.parts(flows(amp1=0.8, p_load=0.007))
    assert shares["load at f0"] == pytest.approx(6.4e-3)
    assert shares["load at harmonics"] == pytest.approx(0.6e-3)


def test_a_good_log_is_read(tmp_path):
    values = flows(pout_dbm=8.1)
    assert budget.read_log(write_log(tmp_path / "run.log", values))["pout_dbm"] == 8.1


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("garble", ["drop", "$&m_pd", "nan", ""])
def test_a_garbled_figure_fails_and_is_not_read_as_zero(tmp_path, garble):
    values = flows()
    if garble == "drop":
        del values["p_pair_d"]
    else:
        values["p_pair_d"] = garble
    with pytest.raises(budget.BudgetError):
        budget.read_log(write_log(tmp_path / "run.log", values))


def test_a_log_without_klu_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_log(write_log(tmp_path / "run.log", flows(), solver="Using SPARSE 1.3 as Direct Linear Solver"))


def test_largest_loss_in_both_orders():
    first = {"switch": 2.0, "driver chain": 3.0, "load at f0": 9.0}
    second = {"switch": 3.0, "driver chain": 2.0, "load at f0": 9.0}
    assert budget.largest_loss(first) == "driver chain"
    assert budget.largest_loss(second) == "switch"


def test_a_device_terminal_without_wiring_fails():
    # the gate node G__a hangs on nothing but the device
    pair = budget.read_pair(".subckt p D G GC S B\nR1 mid mid__a 1\nX0 mid__a G__a S B "
                            "sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends p\n", "p")
    with pytest.raises(budget.BudgetError):
        budget.pair_control(pair)


def test_terminal_current_from_its_resistors():
    # 2 ohm and 4 ohm from the node to mid: 0.5 S and 0.25 S
    pair = budget.read_pair(".subckt p D G GC S B\nR1 mid mid__a 2\nR2 mid mid__a 4\nX0 mid__a G S B "
                            "sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends p\n", "p")
    lines = budget.terminal_current(pair, "mid__a", {"mid__a": [("mid", 0.75)]})
    assert lines[-1] == "let ic = ic + (v(xdut.mid) - v(xdut.xstack.mid__a)) * 0.75"
    assert pair.conductance[("mid", "mid__a")] == pytest.approx(0.75)


def test_junction_charge_of_a_linear_junction():
    # mj = 0: Q = C dV
    assert mid_charge.junction_charge(1e-15, 0.7, 0.0, 0.2, 1.2) == pytest.approx(1e-15)


def test_junction_charge_against_a_sum():
    c0, pb, mj, low, high = 2e-15, 0.6, 0.44, 0.1, 1.3
    steps = 20000
    width = (high - low) / steps
    total = sum(c0 * (1 + (low + (k + 0.5) * width) / pb) ** -mj * width for k in range(steps))
    assert mid_charge.junction_charge(c0, pb, mj, low, high) == pytest.approx(total, rel=1e-6)


def test_mid_variant_removes_only_capacitors_on_mid():
    text = ("C1 mid__a B 1f\nC2 D__a mid 2f\nC3 D__a GC__b 3f\nR1 mid mid__a 1\n")
    kept = variants.variant_pair(text, {}, "mid")
    assert "C3" in kept and "C1" not in kept and "C2" not in kept and "R1" in kept
    with pytest.raises(variants.VariantError):
        variants.variant_pair("C3 D__a GC__b 3f\n", {}, "mid")


def test_a_node_shared_by_two_devices_fails():
    # the wiring's current into G__a could not be split between X0 and X1
    pair = budget.read_pair(".subckt p D G GC S B\nR1 G G__a 1\nR2 mid mid__a 1\nR3 mid mid__b 1\n"
                            "X0 mid__a G__a S B sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                            "X1 mid__b G__a S B sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends p\n", "p")
    with pytest.raises(budget.BudgetError):
        budget.pair_control(pair)
