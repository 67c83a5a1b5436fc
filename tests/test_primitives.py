import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from gatra import kit, spice
from gatra.primitives import caps, mos, pairs, resistors, rings


def _count(tile, layer):
    return len(db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer))).merged())


def test_mos_fingers_width_pins():
    layout = kit.new_layout()
    tile = mos.mos("nmos", "2u", "0.5u", 4, layout=layout)
    assert tile.name == "nmos_w2u_l0p5u_f4"
    assert tile.ports == ["D", "G", "S", "B"]
    assert [pin.layer for port in "DGS" for pin in tile.pins[port]] == ["Metal2"] * 3
    assert "XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=4 m=1" in tile.spice
    channel = db.Region(tile.cell.begin_shapes_rec(kit.layer(layout, "GatPoly"))) & \
        db.Region(tile.cell.begin_shapes_rec(kit.layer(layout, "Activ")))
    assert len(channel.merged()) == 4
    assert sum(box.height() for box in (polygon.bbox() for polygon in channel.merged().each())) == 2000


def test_mos_same_call_same_tile():
    layout = kit.new_layout()
    assert mos.mos("pmos", "1u", "1u", 1, layout=layout) is mos.mos("pmos", "1u", "1u", 1, layout=layout)


def test_mos_bad_inputs():
    with pytest.raises(kit.KitError, match="not one of nmos, pmos"):
        mos.mos("nfet", "1u", "1u", 1)
    with pytest.raises(kit.KitError, match="garbled value '2x'"):
        mos.mos("nmos", "2x", "1u", 1)
    with pytest.raises(kit.KitError, match="must be a string"):
        mos.mos("nmos", 2e-6, "1u", 1)
    with pytest.raises(kit.KitError, match="does not split into 3 fingers"):
        mos.mos("nmos", "1u", "1u", 3)
    with pytest.raises(kit.KitError, match="fingers must be"):
        mos.mos("nmos", "1u", "1u", 0)
    with pytest.raises(TypeError):
        mos.mos("nmos", "1u")


def test_abba_pair_order_and_groups():
    layout = kit.new_layout()
    tile = pairs.abba_pair("nmos", "4u", "1u", 4, dummies=1, layout=layout)
    assert tile.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    order = sorted(tile.instances, key=lambda name: tile.instances[name].trans.disp.x)
    assert order == ["X0", "A0", "B0", "B1", "A1", "X1"]
    groups = {group.name: group for group in tile.groups}
    for name in "AB":
        xs = [tile.instances[member].trans.disp.x for member in groups[name].members]
        assert sum(xs) / 2 + tile.children[0].bbox.center().x == pytest.approx(groups[name].position, abs=5)
    with pytest.raises(kit.KitError, match="even number of fingers"):
        pairs.abba_pair("nmos", "4u", "1u", 3, layout=layout)


@pytest.mark.parametrize("ratio, outputs", [(1, 2), (2, 4), (4, 8)])
def test_mirror_units(ratio, outputs):
    layout = kit.new_layout()
    tile = pairs.mirror("nmos", ratio, "1u", "1u", 1, dummies=2, layout=layout)
    assert tile.ports == ["IN", "OUT", "S", "B"]
    assert len(re.findall(r"^XO\d+ OUT IN S B", tile.spice, re.M)) == outputs
    assert len(re.findall(r"^XR\d+ IN IN S B", tile.spice, re.M)) == 2
    assert len(re.findall(r"^XX\d+ S S S B", tile.spice, re.M)) == 4
    assert tile.name == f"mirror_nmos_r{ratio}_w1u_l1u_f1_d2"


def test_mirror_bad_ratio():
    with pytest.raises(kit.KitError, match="ratio"):
        pairs.mirror("nmos", 0, "1u", "1u")


def test_guard_ring_closed_loop():
    layout = kit.new_layout()
    ring = rings.guard_ring("ptap", db.Box(0, 0, 4000, 3000), "VSS", layout=layout)
    diffusion = db.Region(ring.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).merged()
    assert len(diffusion) == 1 and len(diffusion.holes()) == 1
    assert ring.ports == ["VSS"]
    with pytest.raises(kit.KitError, match="ring kind"):
        rings.guard_ring("xtap", db.Box(0, 0, 1, 1), "VSS", layout=layout)


def test_mim_pins():
    layout = kit.new_layout()
    tile = caps.mim("5.8u", "5.8u", down="Metal3", layout=layout)
    assert tile.ports == ["PLUS", "MINUS"]
    assert [pin.layer for pin in tile.pins["PLUS"]] == ["TopMetal1", "Metal3"]
    assert [pin.layer for pin in tile.pins["MINUS"]] == ["Metal5", "Metal3"]
    assert "cap_cmim w=5.8u l=5.8u" in tile.spice
    with pytest.raises(kit.KitError, match="MIM.a"):
        caps.mim("1u", "5u", layout=layout)


def test_resistor_segments_and_pins():
    layout = kit.new_layout()
    tile = resistors.resistor("rhigh", "0.5u", "60u", 3, layout=layout)
    assert tile.ports == ["PLUS", "MINUS", "B"]
    assert len(re.findall(r"^XR\d+ \S+ \S+ B rhigh w=0.5u l=20u", tile.spice, re.M)) == 3
    assert _count(tile, "PolyRes") == 3
    with pytest.raises(kit.KitError, match="does not split into 7 segments"):
        resistors.resistor("rhigh", "0.5u", "60u", 7, layout=layout)
    with pytest.raises(kit.KitError, match="gap"):
        resistors.resistor("rppd", "0.5u", "6u", 2, gap="0.5u", layout=layout)


def test_megohm_rhigh_length():
    # 2 MOhm at 1360 ohm/sq over the electrical width of 0.42 um: 617.6 um
    assert resistors.squares("rhigh", 2e6) == pytest.approx(617650, abs=10)
    # 100 kOhm at 260 ohm/sq over 0.512 um: 196.9 um
    assert resistors.squares("rppd", 1e5) == pytest.approx(196920, abs=10)


def test_megohm_rhigh_length_against_the_kit_model(tmp_path):
    length = resistors.squares("rhigh", 2e6)
    spice.spiceinit(tmp_path)
    (tmp_path / "deck.sp").write_text(
        "rhigh of 2 MOhm\n.lib cornerRES.lib res_typ\n"
        f"XR1 a 0 0 rhigh w=0.5u l={length / 1000}u b=0 m=1\nV1 a 0 1\n"
        ".control\nop\nprint -1/i(V1)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=60)
    ohms = float(re.search(r"-1/i\(v1\) = (\S+)", result.stdout).group(1))
    # the heads add rzspec/w of contact resistance, under 0.1 %
    assert ohms == pytest.approx(2e6, rel=0.01)


# DRAWING GRID

def _off_grid(tile):
    """Layers with a vertex off the 5 nm grid."""
    bad = set()
    for name in kit.LAYERS:
        if name.endswith(".text"):
            continue
        for polygon in db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, name))).each():
            if any(point.x % 5 or point.y % 5 for point in polygon.each_point_hull()):
                bad.add(name)
    return bad


@pytest.mark.parametrize("length", ["0.133u", "0.137u", "0.5003u"])
def test_mos_length_off_grid_fails(length):
    with pytest.raises(kit.KitError, match=rf"length={re.escape(length)} is off the 5 nm drawing grid"):
        mos.mos("nmos", "1u", length, 1, layout=kit.new_layout())


def test_mos_width_off_grid_fails():
    with pytest.raises(kit.KitError, match=r"width=1.003u is off the 5 nm drawing grid"):
        mos.mos("nmos", "1.003u", "1u", 1, layout=kit.new_layout())


def test_mos_length_under_gat_a_fails():
    with pytest.raises(kit.KitError, match=r"length=0.125u is under the 0.13u least value of rule Gat.a"):
        mos.mos("nmos", "1u", "0.125u", 1, layout=kit.new_layout())


def test_mos_finger_under_act_a_fails():
    with pytest.raises(kit.KitError, match=r"width=0.28u .* rule Act.a"):
        mos.mos("nmos", "0.28u", "1u", 2, layout=kit.new_layout())


@pytest.mark.parametrize("kind, length", [("nmos", "0.13u"), ("nmos", "0.135u"), ("pmos", "0.145u"), ("pmos", "0.505u")])
def test_mos_odd_length_on_grid(kind, length):
    tile = mos.mos(kind, "1u", length, 1, layout=kit.new_layout())
    assert _off_grid(tile) == set()
    assert f"l={length}" in tile.spice


def test_pairs_odd_length_on_grid():
    layout = kit.new_layout()
    assert _off_grid(pairs.abba_pair("nmos", "2u", "0.135u", 2, dummies=1, layout=layout)) == set()
    assert _off_grid(pairs.mirror("pmos", 3, "1u", "0.145u", dummies=1, layout=layout)) == set()
    assert _off_grid(pairs.common_centroid("nmos", "4u", "0.135u", 4, layout=layout)) == set()


def test_ring_around_off_grid_box_grows_outward():
    layout = kit.new_layout()
    box = db.Box(0, 0, 3373, 2117)
    ring = rings.guard_ring("ptap", box, "VSS", clearance=500, layout=layout)
    assert _off_grid(ring) == set()
    hole = db.Region(ring.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).merged().holes().bbox()
    assert hole == db.Box(-500, -500, 3875, 2620)
    with pytest.raises(kit.KitError, match="clearance"):
        rings.guard_ring("ptap", box, "VSS", clearance=502, layout=layout)


# COMMON CENTROID

def test_common_centroid_rows_and_groups():
    layout = kit.new_layout()
    tile = pairs.common_centroid("nmos", "4u", "0.5u", 4, rows=2, dummies=1, layout=layout)
    assert tile.name == "cc_nmos_w4u_l0p5u_f4_r2_d1"
    assert tile.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    rows = {}
    for name, instance in tile.instances.items():
        rows.setdefault(instance.trans.disp.y, []).append((instance.trans.disp.x, name[0]))
    assert ["".join(label for _, label in sorted(row)) for _, row in sorted(rows.items())] == ["XABBAX", "XBAABX"]
    assert len(re.findall(r"^XA\d+ DA GA S B nmos_w1u_l0p5u_f1_notap$", tile.spice, re.M)) == 4
    for group in tile.groups:
        assert group.axis == "point"
        boxes = [tile.instances[member].bbox() for member in group.members]
        assert sum(box.center().x for box in boxes) / len(boxes) == pytest.approx(group.position.x, abs=5)


@pytest.mark.parametrize("rows, fingers, message", [(3, 6, "even number of rows"), (0, 4, "even number of rows"),
                                                     (2, 6, "does not split into the 4 units")])
def test_common_centroid_bad_sizes(rows, fingers, message):
    with pytest.raises(kit.KitError, match=message):
        pairs.common_centroid("nmos", "6u", "0.5u", fingers, rows=rows, layout=kit.new_layout())


def test_grid_matches_tiles_configuration():
    import tomllib

    from gatra import tiles

    configuration = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "tiles.toml").read_text())
    names = [tile.name for tile in tiles.build(kit.new_layout())]
    assert len(names) == len(set(names))
    assert sorted(configuration["library"]["cells"]) == sorted(names)
