"""SwitchArray: parameter limits and a hand count of one small array's geometry."""

import re

import pytest

from wicpa import tech
from wicpa.primitives import SizeError, SwitchArray


@pytest.mark.parametrize("kw, says", [
    (dict(device="nfet_01v8", w_um=5, l_um=0.15, nf=0), "at least 1 finger"),
    (dict(device="nfet_01v8", w_um=5, l_um=0.15, nf=3), "even nf"),
    (dict(device="nfet_01v8", w_um=0.419, l_um=0.15, nf=2), "diff/tap.2"),
    (dict(device="nfet_01v8", w_um=0.415, l_um=0.15, nf=2), "diff/tap.2"),
    (dict(device="nfet_01v8", w_um=5, l_um=0.15, nf=2, comb_um=0.135), "m1.1"),
    (dict(device="nfet_g5v0d10v5", w_um=0.419, l_um=0.5, nf=2), "diff/tap.2"),
    (dict(device="nfet_01v8", w_um=5, l_um=0.149, nf=2), "poly.1a"),
    (dict(device="nfet_01v8", w_um=5, l_um=0.145, nf=2), "poly.1a"),
    (dict(device="nfet_g5v0d10v5", w_um=5, l_um=0.499, nf=2), "poly.13"),
    (dict(device="nfet_01v8", w_um=5.0025, l_um=0.15, nf=2), "grid"),
    (dict(device="nfet_01v8", w_um=5, l_um=0.1525, nf=2), "grid"),
    (dict(device="nokit", w_um=5, l_um=0.15, nf=2), "unknown device"),
])
def test_refused_just_past_each_limit(kw, says):
    with pytest.raises(SizeError, match=says):
        SwitchArray(**kw)


@pytest.mark.parametrize("device, l_um", [("nfet_01v8", 0.15), ("nfet_g5v0d10v5", 0.5)])
def test_smallest_legal_size_builds(device, l_um):
    tcl = SwitchArray(device, 0.42, l_um, 2).draw("smallest").script()
    assert tcl.count(f"paint {tech.DEVICES[device]['fet']}\n") == 2


def _painted(tcl, layer):
    """Boxes painted with LAYER, in nm."""
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\n\s*paint (\S+)\n", tcl)
    return [tuple(round(float(v) * 1000) for v in b[:4]) for b in boxes if b[4] == layer]


def test_hand_count_of_a_small_array():
    # nfet_01v8, 4 fingers of 1 um: 5 diffusion strips (S D S D S).
    # Contacts a strip: 1 um less 2 x 60 nm enclosure (licon.5c) = 880 nm holds
    # floor((880 + 170) / 340) = 3 contacts of 170 nm at 170 nm spacing.
    # li of a strip: 3 x 170 + 2 x 170 + 2 x 80 = 1010 nm, which holds
    # floor((1010 + 190) / 360) = 3 mcons.  Poly contacts: one a finger on each strap.
    tcl = SwitchArray("nfet_01v8", 1.0, 0.15, 4).draw("hand").script()
    assert len(_painted(tcl, "nfet")) == 4
    assert len(_painted(tcl, "ndc")) == 5 * 3
    assert len(_painted(tcl, "pc")) == 2 * 4
    # mcons: 5 strips x 3, two on each gate strap's li (one a rail), and the body strip's
    tap_x = [b for b in _painted(tcl, "psubdiff")][0]
    body_mcons = (tap_x[2] - tap_x[0] - 2 * 120 - 2 * 60 + 190) // 360
    assert len(_painted(tcl, "mcon")) == 5 * 3 + 2 * 2 + body_mcons
    # two poly straps (top and bottom), both spanning all four gates
    gates = _painted(tcl, "nfet")
    straps = [b for b in _painted(tcl, "poly") if b[2] - b[0] > 1000]
    assert len(straps) == 2
    assert {s[1] > 1000 for s in straps} == {True, False}      # one above, one below the diffusion
    for s in straps:
        assert s[0] <= gates[0][0] and s[2] >= gates[-1][2]
    # gate pitch: l + 2 x 55 (licon.11) + 170 (licon.1) = 430 nm
    assert [g[0] for g in gates] == [285, 715, 1145, 1575]
    assert all(g[2] - g[0] == 150 and (g[1], g[3]) == (0, 1000) for g in gates)


def test_ports_are_on_metal1_in_order():
    tcl = SwitchArray("nfet_g5v0d10v5", 5, 0.5, 4).draw("ports").script()
    assert re.findall(r"label (\S+) c metal1\n\s*port make (\d)", tcl) == [
        ("D", "1"), ("G", "2"), ("S", "3"), ("B", "4")]


def test_nfet_without_tap_draws_no_body_strip():
    tcl = SwitchArray("nfet_01v8", 1.0, 0.15, 2, tap="none").draw("untapped").script()
    assert not _painted(tcl, tech.DEVICES["nfet_01v8"]["tap"])
    assert "port make" in tcl and "label B " not in tcl


def test_pfet_without_tap_draws_its_well_and_no_body_port():
    tcl = SwitchArray("pfet_01v8", 1.0, 0.15, 2, tap="none").draw("untapped").script()
    assert not _painted(tcl, tech.DEVICES["pfet_01v8"]["tap"])
    assert _painted(tcl, tech.DEVICES["pfet_01v8"]["well"])
    assert "label B " not in tcl
