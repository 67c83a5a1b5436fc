import re

import klayout.db as db
import pytest

from gatra import kit
from gatra.checks import rings as check
from gatra.primitives import rings
from gatra.tile import Tile

R = kit.RULES


def _layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


def _region(tile, layer):
    return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer))).merged()


def _device(layout, name, bulk):
    device = Tile(name, layout, ["B"])
    device.box("Activ", db.Box(0, 0, 3000, 1200))
    device.box("GatPoly", db.Box(1400, -200, 1600, 1400))
    device.set_bulk("B", bulk)
    return device


def _holder(layout, bulk="ptap", ports=("VSS", "VDD")):
    top = Tile("holder", layout, list(ports))
    top.place(_device(layout, f"dev_{bulk}", bulk), 0, 0, name="m1")
    top.tie("m1", {"B": "VSS" if bulk == "ptap" else "VDD"})
    return top


# DRAWING
@pytest.mark.parametrize("kind, well", [("ptap", "fill"), ("ntap", "fill"), ("ntap", "ring")])
def test_ring_is_one_loop_with_contacts_everywhere(kind, well):
    layout = _layout()
    ring = rings.guard_ring(kind, db.Box(0, 0, 4003, 2887), "VSS", clearance=500, layout=layout, well=well)
    diffusion, metal = _region(ring, "Activ"), _region(ring, "Metal1")
    assert (diffusion ^ metal).is_empty() and len(diffusion) == 1 and len(diffusion.holes()) == 1
    outer, inner = diffusion.bbox(), diffusion.holes().bbox()
    assert inner == db.Box(-500, -500, 4505, 3390)
    assert outer == inner.enlarged(rings.STRIP, rings.STRIP)

    contacts = _region(ring, "Cont")
    assert (contacts - (diffusion & metal)).is_empty()
    assert all(polygon.bbox().width() == polygon.bbox().height() == R["cont_size"] for polygon in contacts.each())
    assert contacts.space_check(R["cont_space"]).is_empty()
    assert contacts.enclosed_check(diffusion, R["cont_activ_enclosure"]).is_empty()
    corners = [db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
               db.Box(inner.right, inner.top, outer.right, outer.top)]
    assert all(not (contacts & db.Region(corner)).is_empty() for corner in corners)
    # evenly spread from corner to corner, at the pitch or a little over
    along = sorted(polygon.bbox().left for polygon in contacts.each() if polygon.bbox().bottom < inner.bottom)
    steps = [b - a for a, b in zip(along, along[1:])]
    assert rings.PITCH - R["grid"] <= min(steps) <= max(steps) <= min(steps) + R["grid"] < 2 * rings.PITCH
    assert all(value % R["grid"] == 0 for polygon in contacts.each() for point in polygon.each_point_hull()
               for value in (point.x, point.y))

    implant, nwell = _region(ring, "pSD"), _region(ring, "NWell")
    if kind == "ptap":
        assert (diffusion - implant).is_empty() and nwell.is_empty()
        assert (diffusion.sized(R["psd_enclosure"]) - implant).is_empty()
    else:
        assert implant.is_empty() and (diffusion.sized(R["nwell_enclosure_nactiv"]) - nwell).is_empty()
        assert len(nwell.holes()) == (1 if well == "ring" else 0)


@pytest.mark.parametrize("call, message", [
    (lambda layout: rings.guard_ring("xtap", db.Box(0, 0, 1000, 1000), "VSS", layout=layout), "ring kind 'xtap'"),
    (lambda layout: rings.guard_ring("ptap", db.Box(), "VSS", layout=layout), "non-empty db.Box"),
    (lambda layout: rings.guard_ring("ptap", db.Box(0, 0, 1000, 1000), "", layout=layout), "net name"),
    (lambda layout: rings.guard_ring("ptap", db.Box(0, 0, 1000, 1000), "VSS", clearance=502, layout=layout),
     "clearance=502"),
    (lambda layout: rings.guard_ring("ptap", db.Box(0, 0, 1000, 1000), "VSS", clearance="0.502u", layout=layout),
     "clearance=0.502u is off the 5 nm drawing grid"),
    (lambda layout: rings.guard_ring("ptap", db.Box(0, 0, 360, 2000), "VSS", clearance=0, layout=layout),
     "ring inside 360 x 2000 nm (box (0,0;360,2000) with clearance=0) is under the 0.37u least value of rule pSD.b"),
    (lambda layout: rings.guard_ring("ntap", db.Box(0, 0, 1000, 1000), "VDD", clearance=45, layout=layout, well="ring"),
     "under the 1.1u least value of rule NW.b"),
    (lambda layout: rings.guard_ring("ntap", db.Box(0, 0, 1000, 1000), "VDD", layout=layout, well="half"),
     "ring well 'half'"),
])
def test_ring_bad_input(call, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        call(_layout())


def test_least_inside_is_accepted():
    layout = _layout()
    rings.guard_ring("ptap", db.Box(0, 0, 370, 370), "VSS", clearance=0, layout=layout)
    rings.guard_ring("ntap", db.Box(0, 0, 1100, 1100), "VDD", clearance=0, layout=layout, well="ring")


# RECORDS
def test_guard_places_and_records(tmp_path):
    layout = _layout()
    top = _holder(layout)
    ring = rings.guard(top, ["m1"], "ptap", "VSS", clearance="0.6u", name="guard")
    assert top.instances["guard"].cell_index == ring.cell.cell_index()
    [record] = top.rings
    assert (record.name, record.kind, record.net, record.guarded) == ("guard", "ptap", "VSS", ["m1"])
    assert record.box == _region(ring, "Activ").bbox() == db.Box(-900, -1100, 3900, 2300)
    top.add_pin("VSS", "Metal1", ring.pins["VSS"][0].box)
    top.add_pin("VDD", "Metal1", ring.pins["VSS"][0].box.moved(0, -5000))
    results = check.check(top.write_gds(tmp_path / "guard.gds"))
    assert [(result.kind, result.name, result.passed) for result in results] == [("ring", "guard", True), ("tie", "m1", True)]


# The ptap-bulk device's N+ Activ reaches its box, so the n-well band needs NW.d + NW.e = 0.55u.
@pytest.mark.parametrize("bulk, holes, clearance", [("ptap", 1, "0.55u"), ("ntap", 0, "0.5u")])
def test_double_guard(bulk, holes, clearance):
    layout = _layout()
    top = _holder(layout, bulk)
    inner, outer = rings.double_guard(top, ["m1"], "VDD", "VSS", clearance=clearance)
    assert [(record.name, record.kind, record.net) for record in top.rings] == [
        ("guard_ntap", "ntap", "VDD"), ("guard_ptap", "ptap", "VSS")]
    assert len(_region(inner, "NWell").holes()) == holes
    gap = _region(outer, "Activ").holes().bbox().left - _region(inner, "Activ").bbox().left
    assert -gap == rings.RING_GAP == R["nwell_enclosure_nactiv"] + R["nwell_space_pactiv"]
    assert top.rings[1].box == _region(outer, "Activ").bbox()


@pytest.mark.parametrize("call, message", [
    (lambda top: rings.guard(top, ["m1"], "xtap", "VSS"), "ring kind 'xtap'"),
    (lambda top: rings.guard(top, ["m1"], "ptap", "B"), "ring net 'B' is no port of tile holder"),
    (lambda top: rings.guard(top, ["m9"], "ptap", "VSS"), "tile holder has no instance m9"),
    (lambda top: rings.guard(top, [], "ptap", "VSS"), "list of instance names"),
    (lambda top: rings.guard(top, "m1", "ptap", "VSS"), "list of instance names"),
    (lambda top: rings.guard(top, ["m1"], "ptap", "VSS", name="m1"), "already has an instance m1"),
    (lambda top: rings.guard(top, ["m1"], "ntap", "VDD", well="fill"), "would take in the ptap-bulk devices of m1"),
    (lambda top: rings.double_guard(top, ["m1"], "VDD", "VSS", "0.55u", gap="0.475u"),
     "under the 0.48u least value of rules NW.e + NW.f"),
    (lambda top: rings.double_guard(top, ["m1"], "VDD", "VSS", clearance="0.545u"),
     "clearance=0.545u of ring guard_ntap around m1 is under the 0.55u least value of rule NW.d"),
    (lambda top: rings.double_guard(top, ["m1"], "VDD", "SUB"), "ring net 'SUB' is no port"),
])
def test_guard_bad_input(call, message):
    top = _holder(_layout())
    with pytest.raises(kit.KitError, match=re.escape(message)):
        call(top)
    assert top.rings == [] and list(top.instances) == ["m1"]


def test_empty_instance_has_no_box():
    layout = _layout()
    top = Tile("holder", layout, ["VSS"])
    top.place(Tile("blank", layout, []), 0, 0, name="blank")
    with pytest.raises(kit.KitError, match="are empty, so the ring has no box"):
        rings.guard(top, ["blank"], "ptap", "VSS")


# A DEVICE IN ITS RINGS
@pytest.mark.parametrize("kind, double, ports, names", [
    ("nmos", False, ["D", "G", "S", "B"], ["ring"]),
    ("pmos", True, ["D", "G", "S", "B", "SUB"], ["ring_ntap", "ring_ptap"]),
])
def test_guarded_mos(tmp_path, kind, double, ports, names):
    layout = kit.new_layout()
    tile = rings.guarded_mos(kind, "1u", "0.13u", double=double, layout=layout)
    assert tile.ports == ports
    assert [record.name for record in tile.rings] == names
    assert [child.name for child in tile.children] == [f"{kind}_w1u_l0p13u_f1_notap"]
    results = check.check(tile.write_gds(tmp_path / f"{tile.name}.gds"))
    assert all(result.passed for result in results)
    assert [result.kind for result in results] == ["ring"] * len(names) + ["tie"]


# LEAST CLEARANCE
# Each least value is the one that signoff DRC passed in the grid's cells; one grid step under it failed DRC on
# the rule named here for nmos (M1.b at 0.175u, NW.d at 0.46u).
@pytest.mark.parametrize("kind, width, length, fingers, ring, well, least, rule", [
    ("nmos", "1u", "0.13u", 1, "ptap", "fill", 180, "M1.b"),
    ("nmos", "2.7u", "0.33u", 3, "ntap", "ring", 465, "NW.d"),
    ("nmos", "20u", "1u", 20, "ntap", "ring", 465, "NW.d"),
    ("pmos", "1u", "0.13u", 1, "ntap", "fill", 0, None),
    ("pmos", "2u", "1u", 2, "ntap", "ring", 860, "NW.b"),
])
def test_least_clearance_of_devices(kind, width, length, fingers, ring, well, least, rule):
    from gatra.primitives import mos

    layout = kit.new_layout()
    top = Tile("holder", layout, ["B"])
    top.place(mos.mos(kind, width, length, fingers, tap=False, layout=layout), 0, 0, name="device")
    assert rings.least_clearance(top, ["device"], ring, well) == (least, rule)


@pytest.mark.parametrize("content, ring, well, least, rule", [
    # a substrate tie inside an n-well band: NW.f + NW.e
    ("Activ+pSD", "ntap", "ring", 480, "NW.f"),
    # an n-well inside a ptap ring: NW.f against the ring's P+ diffusion
    ("NWell", "ptap", "fill", 240, "NW.f"),
    # pSD inside an ntap ring: pSD.d against its N+ diffusion
    ("pSD", "ntap", "fill", 180, "pSD.d"),
    # bare N+ Activ inside a ptap ring: its pSD reaches 30 nm inward
    ("Activ", "ptap", "fill", 210, "Act.b"),
])
def test_least_clearance_of_shapes(content, ring, well, least, rule):
    layout = _layout()
    device = Tile("content", layout, [])
    for layer in content.split("+"):
        device.box(layer, db.Box(0, 0, 2000, 2000))
    top = Tile("holder", layout, ["B"])
    top.place(device, 0, 0, name="content")
    assert rings.least_clearance(top, ["content"], ring, well) == (least, rule)


# Activ against Metal1 in both orders, then a Metal1 line over 0.3 um wide
@pytest.mark.parametrize("activ, metal, least, rule", [
    (db.Box(0, 0, 4000, 4000), db.Box(0, 0, 200, 4000), R["activ_space"], "Act.b"),
    (db.Box(100, 100, 3900, 3900), db.Box(0, 0, 200, 4000), R["metal1_space"], "M1.b"),
    (db.Box(100, 100, 3900, 3900), db.Box(0, 0, 305, 4000), R["metal1_wide_space"], "M1.e"),
])
def test_least_clearance_takes_the_greatest(activ, metal, least, rule):
    layout = _layout()
    device = Tile("content", layout, [])
    device.box("Metal2", db.Box(0, 0, 4000, 4000))  # sets the box, and no ring rule reads it
    device.box("Activ", activ)
    device.box("Metal1", metal)
    top = Tile("holder", layout, ["B"])
    top.place(device, 0, 0, name="content")
    assert rings.least_clearance(top, ["content"], "ntap", "fill") == (least, rule)


@pytest.mark.parametrize("kind, double, clearance, message", [
    ("nmos", False, "0.175u", "clearance=0.175u of ring ring around device is under the 0.18u least value of rule M1.b"),
    ("nmos", True, "0.46u", "clearance=0.46u of ring ring_ntap around device is under the 0.465u least value of rule NW.d"),
])
def test_guarded_mos_rejects_clearance_under_least(kind, double, clearance, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        rings.guarded_mos(kind, "2.7u", "0.33u", 3, double=double, clearance=clearance, layout=kit.new_layout())


def test_grid_holds_each_least_clearance():
    from gatra import tiles

    inner_ring = {("nmos", False): ("ptap", "fill"), ("nmos", True): ("ntap", "ring"),
                  ("pmos", False): ("ntap", "fill"), ("pmos", True): ("ntap", "fill")}
    at_least = set()
    for generator, arguments in tiles.GRID:
        if generator is not rings.guarded_mos or arguments["kind"] not in ("nmos", "pmos"):
            continue
        key = (arguments["kind"], arguments.get("double", False))
        tile = generator(layout=kit.new_layout(), **arguments)
        least, _ = rings.least_clearance(tile, ["device"], *inner_ring[key])
        clearance = kit.parse_value(arguments.get("clearance", "0.5u")) / 1e-9
        assert round(clearance) >= least
        if round(clearance) == least:
            at_least.add(key)
    assert at_least == set(inner_ring)
