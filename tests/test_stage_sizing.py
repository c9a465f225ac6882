"""The stage's sizing record: shunt MIM rule, record file, schematic and netlist sizes."""

import json
import re
from math import ceil, floor
from pathlib import Path

import pytest

from wicpa import tech
from wicpa.blocks import classe_stage
from wicpa.sizing import SizingError, stage
from wicpa.xschem import netlist, netlist_devices

ROOT = Path(__file__).parents[1]


def test_schematic_mim_stands_in_for_the_wiring():
    record = stage.size()
    shunt = record["shunt"]
    # 0.685 / (2 pi 2.44e9 x 50) = 0.8936 pF; 0.885 fF/um x 760 um = 0.6726 pF of devices and
    # 0.233 fF/um x 760 um = 0.1771 pF of wiring; the schematic's MIM 0.8936 - 0.6726 = 0.2210 pF,
    # 24.7 % of the total; 0.2210 - 0.1771 = 0.0439 pF left beside the layout's wiring
    assert shunt["total_f"] == pytest.approx(0.8936e-12, rel=1e-3)
    assert shunt["device_f"] == pytest.approx(0.6726e-12, rel=1e-3)
    assert shunt["wiring_f"] == pytest.approx(0.1771e-12, rel=1e-3)
    assert shunt["mim_f"] == pytest.approx(0.2210e-12, rel=2e-3)
    assert shunt["mim_share"] == pytest.approx(0.247, abs=1e-3)
    assert shunt["layout_mim_f"] == pytest.approx(0.0439e-12, rel=2e-2)
    # two units in series, each twice the MIM: sqrt(0.4420 pF / 2 fF) - 0.15 = 14.72 um
    assert record["devices"]["XCS1"]["W"] == pytest.approx(14.72, abs=0.01)
    assert shunt["drawn_f"] == pytest.approx(shunt["mim_f"], rel=2e-3)


def test_no_shunt_mim_when_none_is_asked():
    record = stage.size(stage.StageSpec(shunt_units=0))
    assert record["shunt"]["mim_f"] == 0 and record["shunt"]["mim_share"] == 0
    assert not {"XCS1", "XCS2", "XRS1", "XRS2"} & set(record["devices"])


def test_series_arm_is_detuned_by_x0():
    record = stage.size()
    # omega L0 = Q R = 2 x 50 = 100 ohm; C0 takes 100 + 40 = 140 ohm: 1 / (1.5331e10 x 140) = 0.4659 pF
    assert record["c0"]["target_f"] == pytest.approx(0.4659e-12, rel=1e-3)
    assert record["c0"]["drawn_f"] == pytest.approx(0.4659e-12, rel=2e-3)
    # a resonant arm, x0 = 0: 1 / (1.5331e10 x 100) = 0.6523 pF
    assert stage.size(stage.StageSpec(x0_ohm=0))["c0"]["target_f"] == pytest.approx(0.6523e-12, rel=1e-3)


def test_feed_below_the_network_value_is_refused():
    # the network's feed: 0.732 x 50 / 1.5331e10 = 2.387 nH
    assert stage.size(stage.StageSpec(lfeed_h=2.388e-9))
    with pytest.raises(SizingError, match="2.387 nH"):
        stage.size(stage.StageSpec(lfeed_h=2.38e-9))


def test_cascode_whose_charge_exceeds_the_shunt_c_is_refused():
    total = stage.size()["shunt"]["total_f"]
    finger = stage.StageSpec().finger_um
    per_um = stage.DRAIN_CHARGE_F_PER_UM + stage.WIRING_F_PER_UM
    # the widest cascode that fits, in whole fingers, and one finger more
    fits = floor(total / per_um / finger) * finger
    too_wide = fits + finger
    assert stage.size(stage.StageSpec(cascode_um=fits, thin_um=fits / 2 - (fits / 2) % finger))
    with pytest.raises(SizingError) as refused:
        stage.size(stage.StageSpec(cascode_um=too_wide))
    said = str(refused.value)
    assert f"{stage.DRAIN_CHARGE_F_PER_UM * too_wide * 1e12:.3f} pF" in said
    assert f"{stage.WIRING_F_PER_UM * too_wide * 1e12:.3f} pF" in said
    assert f"{total * 1e12:.3f} pF" in said


def test_wiring_counts_against_the_shunt_c():
    spec = stage.StageSpec()
    room = stage.size(spec)["shunt"]["layout_mim_f"]
    # the wiring per um that takes exactly the MIM's room, and a little more
    per_um = spec.wiring_f_per_um + room / spec.cascode_um
    with pytest.raises(SizingError, match="wiring"):
        stage.size(stage.StageSpec(wiring_f_per_um=per_um * 1.001))
    assert stage.size(stage.StageSpec(wiring_f_per_um=per_um * 0.99))


def test_mim_unit_under_the_kit_minimum_is_refused():
    side_f = tech.MIM_F_PER_UM2 * (tech.MIM_MIN_NM / 1000 + tech.MIM_DW_UM) ** 2
    with pytest.raises(SizingError, match="capm.1"):
        stage.mim_side_um(side_f * 0.99)
    assert stage.mim_side_um(side_f * 1.01) >= tech.MIM_MIN_NM / 1000


def test_width_that_is_not_whole_fingers_is_refused():
    with pytest.raises(SizingError, match="whole number"):
        stage.size(stage.StageSpec(thin_um=402.5))


def test_feed_drop_at_the_design_current_under_three_percent():
    record = stage.size()
    # Rs = 1.5331e10 x 3.45 nH / 30 = 1.7631 ohm; 22.5 mA x 1.7631 ohm = 39.7 mV, 2.6 % of 1.5 V
    assert record["offblock"]["rs_feed_ohm"] == pytest.approx(1.7631, rel=1e-3)
    assert record["feed_drop_v"] == pytest.approx(0.0225 * 1.7631, rel=1e-3)
    assert record["feed_drop_v"] < 0.03 * record["spec"]["vdd_v"]


def test_missing_record_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing record"):
        stage.read(tmp_path / "classe_stage.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "classe_stage.json"
    path.write_text('{"cell": "classe_stage", "devices": {')
    with pytest.raises(SizingError, match="not JSON"):
        stage.read(path)
    path.write_text(json.dumps({"cell": "classe_stage", "devices": {}}))
    with pytest.raises(SizingError, match="no 'offblock'"):
        stage.read(path)


def test_committed_schematics_equal_the_generator():
    written = classe_stage.schematics(stage.size(), ROOT)
    for relative, text in written.items():
        assert (ROOT / relative).read_text() == text, f"{relative} is stale: run `make schematic`"


def test_netlist_sizes_equal_the_record(tmp_path):
    record = stage.size()
    out = netlist(ROOT / "xschem/classe_stage.sch", tmp_path / "classe_stage.spice", tmp_path / "run", root=ROOT)
    text = out.read_text()
    found = {**netlist_devices(text, cell="classe_stage"), **netlist_devices(text, cell="classe_driver_draft")}
    for name, params in record["devices"].items():
        line = found[name]
        assert line["model"] == f"sky130_fd_pr__{params['model']}", name
        for key, value in params.items():
            if key == "model":
                continue
            assert float(line[key]) == pytest.approx(float(value)), f"{name} {key}"
        if "mult" in params:
            assert float(line["m"]) == pytest.approx(float(params["mult"])), f"{name} m"
    assert set(found) == set(record["devices"]) | {"XDRV"}


def test_driver_netlist_sizes_equal_the_record(tmp_path):
    record = stage.size()
    out = netlist(ROOT / "xschem/classe_driver.sch", tmp_path / "classe_driver.spice", tmp_path / "run", root=ROOT)
    found = netlist_devices(out.read_text(), cell="classe_driver")
    assert set(found) == set(record["driver"])
    for name, params in record["driver"].items():
        line = found[name]
        assert line["model"] == f"sky130_fd_pr__{params['model']}", name
        for key, value in params.items():
            if key not in ("model", "mult"):
                assert float(line[key]) == pytest.approx(float(value)), f"{name} {key}"
        if "mult" in params:
            assert float(line["m"]) == pytest.approx(float(params["mult"])), f"{name} m"


def bench_params(name: str) -> dict:
    text = (ROOT / "benches" / name).read_text()
    return {key: value for key, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def test_tran_bench_takes_the_record_off_block_values():
    record = stage.size()
    params = bench_params("tran.sp")
    assert float(params["q"]) == pytest.approx(record["spec"]["q"])
    assert float(params["lfeed"].rstrip("n")) * 1e-9 == pytest.approx(record["offblock"]["lfeed_h"])
    assert float(params["pin_dbm"]) == pytest.approx(record["pin"]["dbm"])
    rest = (ROOT / "benches/rest.sp").read_text()
    assert f"Lf pa drain {record['offblock']['lfeed_h'] * 1e9:g}n" in rest


def test_size_command_writes_the_record_and_refuses_a_bad_spec(tmp_path, capsys):
    from wicpa import cli
    assert cli.main(["size", "--build", str(tmp_path)]) == 0
    record = stage.read(tmp_path / "sizing/classe_stage.json")
    assert record["devices"] == stage.size()["devices"]
    shunt = record["shunt"]
    said = capsys.readouterr().out
    assert f"MIM {shunt['mim_f'] * 1e12:.3f} pF ({100 * shunt['mim_share']:.0f} % of it)" in said
    assert f"wiring takes {shunt['wiring_f'] * 1e12:.3f} pF" in said
    assert f"leaving {shunt['layout_mim_f'] * 1e12:.3f} pF" in said
    assert cli.main(["size", "--build", str(tmp_path / "bad"), "--q", "0"]) == 1
    assert "Q must be above 0" in capsys.readouterr().err
