import klayout.db as db
import pytest

from gatra import kit
from gatra.tile import Group, Pin, Tile, cached, read_groups


def _leaf(layout, name="leaf"):
    tile = Tile(name, layout, ["A"], f".subckt {name} A\n.ends {name}\n")
    tile.box("Metal2", db.Box(0, 0, 1000, 400))
    tile.add_pin("A", "Metal2", db.Box(0, 0, 1000, 400))
    return tile


def test_pin_needs_metal():
    with pytest.raises(kit.KitError, match="no metal"):
        Pin("A", "GatPoly", db.Box(0, 0, 1, 1))


def test_group_axis_checked():
    with pytest.raises(kit.KitError, match="not x, y or point"):
        Group("g", ["a"], "z", 0)


def test_cache_builds_once():
    layout = kit.new_layout()
    calls = []

    def build(layout, name):
        calls.append(name)
        return _leaf(layout, name)

    first = cached(layout, "leaf_once", build)
    assert cached(layout, "leaf_once", build) is first
    assert calls == ["leaf_once"]


def test_labels_and_groups_in_gds(tmp_path):
    layout = kit.new_layout()
    leaf = _leaf(layout)
    top = Tile("top", layout, ["A"], ".subckt top A\nX1 A leaf\nX2 A leaf\n.ends top\n")
    top.place(leaf, 0, 0, name="u0")
    top.place(leaf, 2000, 0, name="u1")
    top.add_pin("A", "Metal2", db.Box(0, 0, 1000, 400))
    top.add_group(Group("pair", ["u0", "u1"], "x", 1500))
    top.add_group(Group("left", ["u0"], "x", 500))
    path = top.write_gds(tmp_path / "top.gds")

    check = db.Layout()
    check.read(str(path))
    texts = [shape.text_string for shape in check.top_cell().each_shape(check.layer(10, 25))]
    assert texts == ["A"]
    members, axes = read_groups(path)
    assert members == {"u0": ["pair", "left"], "u1": ["pair"]}
    assert axes == {"pair": ("x", 1500, "GatPoly", 2), "left": ("x", 500, "GatPoly", 1)}
    assert top.cell.shapes(kit.layer(layout, "Metal2.text")).is_empty()


def test_group_with_unknown_member_fails():
    layout = kit.new_layout()
    top = Tile("top_missing", layout, ["A"])
    with pytest.raises(kit.KitError, match="lacks: u9"):
        top.add_group(Group("pair", ["u9"], "x", 0))


def test_group_with_repeated_member_fails():
    layout = kit.new_layout()
    leaf = _leaf(layout)
    top = Tile("top_repeated", layout, ["A"])
    top.place(leaf, 0, 0, name="u0")
    top.place(leaf, 2000, 0, name="u1")
    with pytest.raises(kit.KitError, match="names u0 more than once"):
        top.add_group(Group("pair", ["u0", "u1", "u0"], "x", 1500))


def test_port_without_pin_fails(tmp_path):
    layout = kit.new_layout()
    tile = Tile("bare", layout, ["A"])
    with pytest.raises(kit.KitError, match="no pin for port A"):
        tile.write_gds(tmp_path / "bare.gds")


def test_spice_children_first_once(tmp_path):
    layout = kit.new_layout()
    leaf = _leaf(layout, "leaf_spice")
    top = Tile("top_spice", layout, ["A"], ".subckt top_spice A\nX1 A leaf_spice\n.ends top_spice\n")
    top.place(leaf, 0, 0)
    top.place(leaf, 2000, 0)
    text = top.write_spice(tmp_path / "top.spice").read_text()
    assert text.count(".subckt leaf_spice") == 1
    assert text.index(".subckt leaf_spice") < text.index(".subckt top_spice")
