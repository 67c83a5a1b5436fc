import re
import subprocess
import sys

import klayout.db as db
import pytest

from gatra import kit
from gatra.checks import centroid
from gatra.tile import Group, Tile


def _gds(path, record, members):
    """A unit whose GatPoly square (centroid 50, 50) sits one level down, placed once per (name, groups, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    leaf.shapes(layout.layer(*kit.LAYERS["GatPoly"])).insert(db.Box(0, 0, 100, 100))
    unit = layout.create_cell("unit")
    unit.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    top = layout.create_cell("pair")
    for name, groups, x, y in members:
        instance = top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
        if name:
            instance.set_property(2, f"gatra_name={name}")
        if groups:
            instance.set_property(1, f"gatra_group={groups}")
    if record is not None:
        top.set_property(3, f"gatra_axis={record}")
    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(path), options)
    return path


def _pair(path, axis, corner, position):
    record = f"pair {axis} {position} GatPoly 2"
    return _gds(path, record, [("u0", "pair", 0, 0), ("u1", "pair", *corner)])


# LIMIT
@pytest.mark.parametrize("axis, corner, position, offset, passes", [
    ("x", (1000, 0), 544, 6, False),
    ("x", (1000, 0), 545, 5, True),
    ("x", (1001, 0), 545, 5.5, False),
    ("x", (1001, 0), 546, 4.5, True),
    ("y", (0, 1000), 556, 6, False),
    ("y", (0, 1000), 555, 5, True),
    ("y", (0, 1001), 556, 5.5, False),
    ("y", (0, 1001), 546, 4.5, True),
    ("point", (1000, 1000), "547,546", 5, True),
    ("point", (1000, 1001), "547,546", 5.4083, False),
    ("point", (1000, 1000), "546,546", 5.6569, False),
])
def test_limit(tmp_path, axis, corner, position, offset, passes):
    [result] = centroid.check(_pair(tmp_path / "pair.gds", axis, corner, position))
    assert result.offset_nm == pytest.approx(offset, abs=1e-4)
    assert result.passed is passes


def test_tile_records_nested(tmp_path):
    layout = kit.new_layout()
    unit = Tile("unit", layout, [])
    unit.box("GatPoly", db.Box(0, 0, 130, 400))
    pair = Tile("pair", layout, [])
    pair.place(unit, 0, 0, name="u0")
    pair.place(unit, 2001, 0, name="u1")
    pair.place(unit, 0, 3000, rotation=90, name="spare")
    pair.add_group(Group("pair", ["u0", "u1"], "x", 1065))
    pair.add_group(Group("off", ["u0", "u1"], "x", 1060))
    block = Tile("block", layout, [])
    block.place(pair, 500, 700, rotation=270, mirror=True, name="pair")
    results = centroid.check(block.write_gds(tmp_path / "block.gds"))
    assert [(result.cell, result.group, result.offset_nm, result.passed) for result in results] == [
        ("pair", "off", 5.5, False), ("pair", "pair", 0.5, True)]


# WORST FIRST
@pytest.mark.parametrize("record_order", [1, -1])
@pytest.mark.parametrize("instance_order", [1, -1])
def test_worst_first(tmp_path, capsys, record_order, instance_order):
    record = ["near x 548 GatPoly 2", "far x 543 GatPoly 2"][::record_order]
    members = [("n0", "near", 0, 0), ("n1", "near", 1000, 0), ("f0", "far", 0, 2000), ("f1", "far", 1000, 2000)]
    path = _gds(tmp_path / "two.gds", ";".join(record), members[::instance_order])
    assert [(result.group, result.offset_nm) for result in centroid.check(path)] == [("far", 7), ("near", 2)]
    assert centroid.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL   7.000 nm  group far in cell pair")
    assert lines[1].startswith("pass   2.000 nm  group near in cell pair")
    assert lines[2].startswith("centroid FAIL: 1 of 2 groups") and "worst 7.000 nm (group far" in lines[2]


# MEMBER COUNT
PAIR = [("u0", "pair", 0, 0), ("u1", "pair", 1000, 0)]


def _trio(path):
    """A group of three units whose middle one sits on the axis, and a spare unit on the axis above them."""
    layout = kit.new_layout()
    unit = Tile("unit", layout, [])
    unit.box("GatPoly", db.Box(0, 0, 130, 400))
    trio = Tile("trio", layout, [])
    for index in range(3):
        trio.place(unit, 1000 * index, 0, name=f"u{index}")
    trio.place(unit, 1000, 3000, name="spare")
    trio.add_group(Group("trio", ["u0", "u1", "u2"], "x", 1065))
    return trio.write_gds(path)


def _set_group(path, instance_name, groups):
    """Rewrites the GDS at path with the group record of one instance replaced, or deleted when groups is None."""
    layout = db.Layout()
    layout.read(str(path))
    [instance] = [instance for instance in layout.top_cell().each_inst()
                  if instance.property(2) == f"gatra_name={instance_name}"]
    if groups is None:
        instance.delete_property(1)
    else:
        instance.set_property(1, f"gatra_group={groups}")
    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(path), options)
    return path


def test_trio_as_built(tmp_path):
    [result] = centroid.check(_trio(tmp_path / "trio.gds"))
    assert (result.members, result.declared, result.offset_nm, result.passed) == (["u0", "u1", "u2"], 3, 0, True)
    assert result.line().endswith("3 members as declared")


@pytest.mark.parametrize("instance_name, groups, found", [("u1", None, 2), ("spare", "trio", 4)])
def test_on_axis_record_lost_or_gained(tmp_path, capsys, instance_name, groups, found):
    path = _set_group(_trio(tmp_path / "trio.gds"), instance_name, groups)
    [result] = centroid.check(path)
    assert (len(result.members), result.declared, result.offset_nm, result.within) == (found, 3, 0, True)
    assert result.passed is False
    assert centroid.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL   0.000 nm  group trio in cell trio")
    assert lines[0].endswith(f"{found} members found but 3 declared")
    assert lines[1].startswith("centroid FAIL: 1 of 1 group in 1 cell of 1 file fail (0 more than 5 nm off the axis, "
                               "1 with more or fewer members than declared)")


# Both groups keep their centroid at x = 550, so only the count tells.
@pytest.mark.parametrize("declared, members", [(3, PAIR), (2, PAIR + [("u2", "pair", 500, 1000)])])
def test_declared_and_found_unequal(tmp_path, capsys, declared, members):
    path = _gds(tmp_path / "count.gds", f"pair x 550 GatPoly {declared}", members)
    [result] = centroid.check(path)
    assert (len(result.members), result.declared, result.offset_nm) == (len(members), declared, 0)
    assert result.passed is False
    assert centroid.main([str(path)]) == 1
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("FAIL   0.000 nm  group pair in cell pair")
    assert line.endswith(f"{len(members)} members found but {declared} declared")


def test_miscounted_listed_ahead_of_farther_pass(tmp_path, capsys):
    members = [("n0", "near", 0, 0), ("n1", "near", 1000, 0), ("s0", "short", 0, 2000), ("s1", "short", 1000, 2000)]
    path = _gds(tmp_path / "two.gds", "near x 548 GatPoly 2;short x 550 GatPoly 3", members)
    assert [(result.group, result.passed) for result in centroid.check(path)] == [("short", False), ("near", True)]
    assert centroid.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL   0.000 nm  group short")
    assert lines[1].startswith("pass   2.000 nm  group near")
    assert lines[2].endswith("worst 2.000 nm (group near in cell pair)")


def test_off_axis_and_miscounted_both_counted(tmp_path):
    path = _gds(tmp_path / "both.gds", "pair x 540 GatPoly 3", PAIR)
    results = centroid.check(path)
    assert [(result.within, result.passed) for result in results] == [(False, False)]
    assert "(1 more than 5 nm off the axis, 1 with more or fewer members than declared)" in centroid.summary(results)


# BAD INPUT
@pytest.mark.parametrize("record, members, message", [
    ("pair x 550 GatPoly 2", [("u0", "pair", 0, 0), (None, "pair", 1000, 0)], "has no gatra_name property"),
    (None, PAIR, "group pair is named on instances but the cell has no axis record"),
    ("other x 550 GatPoly 2", PAIR, "group pair is named on instances but missing from the cell's axis record"),
    ("pair x 550 GatPoly 2;other x 550 GatPoly 2", PAIR, "group other is in the axis record but no instance"),
    (None, [("u0", None, 0, 0)], "no matched-group record in any cell"),
    ("pair x 550 Metal9 2", PAIR, "measured on 'Metal9', which is no layer of the kit"),
    ("pair x 550 Metal1 2", PAIR, "member u0 of group pair has no shape on Metal1"),
    ("pair x 550 GatPoly", PAIR, "record 'pair x 550 GatPoly', expected 'GROUP AXIS POSITION LAYER COUNT'"),
    ("pair x 550 GatPoly 2 2", PAIR, "garbled axis record 'pair x 550 GatPoly 2 2'"),
    ("pair x 550 GatPoly 0", PAIR, "member count '0', expected a positive whole number"),
    ("pair x 550 GatPoly 00", PAIR, "member count '00', expected a positive whole number"),
    ("pair x 550 GatPoly -2", PAIR, "member count '-2', expected a positive whole number"),
    ("pair x 550 GatPoly +2", PAIR, "member count '+2', expected a positive whole number"),
    ("pair x 550 GatPoly two", PAIR, "member count 'two', expected a positive whole number"),
    ("pair x 550 GatPoly 2.0", PAIR, "member count '2.0', expected a positive whole number"),
    ("pair x 550 GatPoly 2", [("u0", "pair,pair", 0, 0), ("u1", "pair", 1000, 0)], "names pair twice"),
    ("pair z 550 GatPoly 2", PAIR, "axis 'z', not x, y or point"),
    ("pair point 550 GatPoly 2", PAIR, "position '550', expected X,Y"),
    ("pair x 0.55u GatPoly 2", PAIR, "position '0.55u', expected a whole number"),
    ("pair x 550 GatPoly 2;pair y 50 GatPoly 2", PAIR, "group pair appears twice"),
    ("pair x 550 GatPoly 2", [("u0", "pair,", 0, 0), ("u1", "pair", 1000, 0)], "garbled group list 'pair,'"),
])
def test_bad_records(tmp_path, record, members, message):
    with pytest.raises(centroid.CentroidError, match=re.escape(message)):
        centroid.check(_gds(tmp_path / "bad.gds", record, members))


def test_unreadable_and_missing_gds(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(centroid.CentroidError, match="unreadable GDS"):
        centroid.check(junk)
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.check(tmp_path / "absent.gds")


# COMMAND
def test_command_exit_codes(tmp_path):
    good = _pair(tmp_path / "good.gds", "x", (1000, 0), 545)
    bad = _pair(tmp_path / "bad.gds", "x", (1000, 0), 544)
    empty = _gds(tmp_path / "empty.gds", None, [("u0", None, 0, 0)])

    def run(*paths):
        command = [sys.executable, "-m", "gatra.checks.centroid", *map(str, paths)]
        return subprocess.run(command, capture_output=True, text=True)

    passed = run(good)
    assert passed.returncode == 0 and passed.stdout.splitlines()[-1].startswith("centroid pass: 1 group in 1 cell of 1 file")
    failed = run(good, bad)
    assert failed.returncode == 1 and "FAIL   6.000 nm  group pair in cell pair" in failed.stdout
    judged = run(good, empty)
    assert judged.returncode == 2 and "pass" not in judged.stdout
    assert "no matched-group record" in judged.stderr
    assert run().returncode == 2
