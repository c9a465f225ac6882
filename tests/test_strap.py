"""PowerStrap: width from current, limits and drawing."""

import re

import pytest

from wicpa import tech
from wicpa.primitives import PowerStrap, SizeError

STACK = ("metal1", "metal2", "metal3")


def _painted(tcl, layer):
    """Boxes painted with LAYER, in nm."""
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint (\S+)\n", tcl)
    return [tuple(round(float(v) * 1000) for v in b[:4]) for b in boxes if b[4] == layer]


def test_two_equal_layers_split_the_current():
    # metal1 and metal2 are both 0.125 ohm/sq, so 28 mA splits 14 + 14 mA.
    # 14 mA / 2.8 mA/um = 5.0 um.  The via1 rows it needs are far narrower (0.64 um).
    strap = PowerStrap(28, ("metal1", "metal2"))
    assert strap.shares == {"metal1": 0.5, "metal2": 0.5}
    assert strap.width_nm == strap.density_width_nm == 5000


def test_three_layers_share_by_sheet_conductance():
    # conductances 1/0.125 + 1/0.125 + 1/0.047 = 8 + 8 + 21.277 = 37.277 per ohm
    # metal3 takes 21.277 / 37.277 = 0.571, metal1 and metal2 0.215 each.
    # 28 mA: metal3 0.571 x 28 = 15.98 mA / 6.8 mA/um = 2.350 um, metal1 and metal2
    # 0.215 x 28 = 6.01 mA / 2.8 mA/um = 2.146 um.  metal3 binds, 2.355 um on the grid.
    strap = PowerStrap(28, STACK)
    assert strap.shares["metal3"] == pytest.approx(0.571, abs=5e-4)
    assert strap.width_nm == 2355


def test_via_cuts_set_the_width():
    # 4 mA on metal2 + metal3 over 2 um: metal3 takes 21.277 / 29.277 = 0.727, 2.907 mA,
    # and via2 at 0.48 mA a cut needs ceil(6.06) = 7 cuts.
    # Along 2 um: area 2000 - 2 x 45 inset = 1910 nm, less 2 x 40 border = 1830 nm,
    # floor((1830 + 200) / 400) = 5 cuts a row, so 2 rows.
    # Width: 2 x 200 + 200 + 2 x 40 + 2 x 45 = 770 nm.  Density alone gives 0.43 um.
    strap = PowerStrap(4, ("metal2", "metal3"), length_um=2)
    assert strap.density_width_nm == 430
    assert strap.width_nm == 770
    assert strap.cuts("metal2") == 2 * 5


@pytest.mark.parametrize("current_ma", [0, -1])
def test_no_current_refused(current_ma):
    with pytest.raises(SizeError, match="above 0 mA"):
        PowerStrap(current_ma)


@pytest.mark.parametrize("kw, least", [
    (dict(current_ma=1, layers=("metal3",)), 0.3),   # m3.1
    (dict(current_ma=28), 5.0),                       # density
])
def test_width_one_grid_step_short(kw, least):
    assert PowerStrap(**kw, width_um=least).width_nm == round(least * 1000)
    with pytest.raises(SizeError, match=f"under the {least} um"):
        PowerStrap(**kw, width_um=least - 0.005)


@pytest.mark.parametrize("layers, says", [
    (("metal1", "nokit_m9"), "'nokit_m9' does not exist"),
    (("metal1", "metal3"), "must be adjacent"),
    (("metal2", "metal1"), "must be adjacent"),
    ((), "at least one layer"),
])
def test_bad_layers_refused(layers, says):
    with pytest.raises(SizeError, match=says):
        PowerStrap(10, layers)


def test_temperature_above_the_stated_90_c():
    assert PowerStrap(10, temp_c=90.0)
    with pytest.raises(SizeError, match="Tj = 90 C"):
        PowerStrap(10, temp_c=90.5)


def test_missing_density_fails(monkeypatch):
    table = {k: v for k, v in tech.CURRENT_DENSITY_MA_UM.items() if k != "metal2"}
    monkeypatch.setattr(tech, "CURRENT_DENSITY_MA_UM", table)
    with pytest.raises(SizeError, match="no average current density for metal2"):
        PowerStrap(10)


def test_missing_via_current_fails(monkeypatch):
    table = {k: v for k, v in tech.VIA_CURRENT_MA.items() if k != "via1"}
    monkeypatch.setattr(tech, "VIA_CURRENT_MA", table)
    with pytest.raises(SizeError, match="no current limit for via1"):
        PowerStrap(10)


# greatest of density, rules and vias, in each order
@pytest.mark.parametrize("kw, width, why", [
    (dict(current_ma=28), 5000, "current density"),
    # 0.05 mA a layer needs 20 nm, and one via1 row 150 + 2 x 55 + 2 x 30 = 320 nm
    (dict(current_ma=0.1), 320, "width rules"),
    (dict(current_ma=4, layers=("metal2", "metal3"), length_um=2), 770, "via cut"),
])
def test_binding_limit(kw, width, why):
    assert PowerStrap(**kw).width_nm == width
    with pytest.raises(SizeError, match=why):
        PowerStrap(**kw, width_um=(width - 5) / 1000)


def test_metal1_binds_once_its_density_is_lowered(monkeypatch):
    # metal1 at 1.4 mA/um: 0.215 x 28 = 6.01 mA / 1.4 = 4.292 um, over metal3's 2.350 um
    table = dict(tech.CURRENT_DENSITY_MA_UM, metal1={"average": 1.4, "rms": 6.1})
    monkeypatch.setattr(tech, "CURRENT_DENSITY_MA_UM", table)
    assert PowerStrap(28, STACK).width_nm == 4295


def test_via_level_that_binds(monkeypatch):
    # 4 mA on three layers over 2 um.  via1 carries 0.785 x 4 = 3.14 mA, 11 cuts at
    # 0.29 mA; 6 a row fit (floor((2000 - 60 - 110 + 170) / 320)), so 2 rows and
    # 2 x 320 - 170 + 110 + 60 = 640 nm.  via2 carries 2.28 mA, 5 cuts, 1 row of 5: 370 nm.
    assert PowerStrap(4, STACK, length_um=2).width_nm == 640

    # via2 at 0.1 mA a cut needs 23 cuts, 5 rows: 5 x 400 - 200 + 80 + 90 = 1970 nm
    monkeypatch.setattr(tech, "VIA_CURRENT_MA", dict(tech.VIA_CURRENT_MA, via2=0.1))
    assert PowerStrap(4, STACK, length_um=2).width_nm == 1970


def test_draw_paints_each_layer_once_with_inset_vias():
    strap = PowerStrap(28, STACK)
    tcl = strap.draw("strap").script()
    box = (0, 0, strap.length_nm, strap.width_nm)
    for layer in STACK:
        assert _painted(tcl, layer) == [box]
    for layer in STACK[:-1]:
        inset = tech.VIAS[layer]["inset"]
        assert _painted(tcl, tech.VIAS[layer]["type"]) == [
            (inset, inset, box[2] - inset, box[3] - inset)]
    assert _painted(tcl, "via3") == []
    assert re.findall(r"label (\S+) c (\S+)\n\s*port make 1", tcl) == [("P", "metal3")]
