"""The Magic runner fails, naming the cause, on a missing magic, a Tcl error and a missing output."""

import pytest

from wicpa import magic
from wicpa.tcl import Cell


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.run("quit -noprompt\n", tmp_path, [])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="magicrc is missing"):
        magic.magicrc()


def test_tcl_error_fails(tmp_path):
    c = Cell("broken")
    c.lines.append("no_such_command_here")
    c.save()
    with pytest.raises(magic.MagicError, match="magic failed"):
        magic.run(c.script(), tmp_path, ["broken.mag"])


def test_unknown_layer_fails(tmp_path):
    # Magic only prints this complaint; it raises no Tcl error
    c = Cell("badlayer")
    c.paint("no_such_layer_here", 0, 0, 1000, 1000)
    c.save()
    with pytest.raises(magic.MagicError, match="Unrecognized layer: no_such_layer_here"):
        magic.run(c.script(), tmp_path, ["badlayer.mag"])


def test_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty box"):
        Cell("empty").paint("metal1", 0, 0, 0, 1000)


def test_missing_output_fails(tmp_path):
    c = Cell("unsaved")
    c.paint("metal1", 0, 0, 1000, 1000)
    with pytest.raises(magic.MagicError, match="wrote no unsaved.mag"):
        magic.run(c.script(), tmp_path, ["unsaved.mag"])


def test_a_good_script_writes_its_outputs(tmp_path):
    c = Cell("good")
    c.paint("metal1", 0, 0, 1000, 1000)
    c.save(gds="good.gds")
    magic.run(c.script(), tmp_path, ["good.mag", "good.gds"])
    assert "metal1" in (tmp_path / "good.mag").read_text()


def test_use_places_a_subcell(tmp_path):
    child = Cell("child")
    child.paint("metal1", 0, 0, 1000, 1000)
    child.save()
    parent = Cell("parent")
    parent.use("child", "x1", 2000, 3000)
    parent.save()
    magic.run(child.script(), tmp_path, ["child.mag"], name="child")
    magic.run(parent.script(), tmp_path, ["parent.mag"], name="parent")
    mag = (tmp_path / "parent.mag").read_text()
    assert "use child  x1" in mag and "transform 1 0 200 0 1 300" in mag   # 2 um, 3 um in Magic's 10 nm units
