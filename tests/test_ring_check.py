import re

import klayout.db as db
import pytest

from gatra import kit
from gatra.checks import rings as check
from gatra.primitives import mos, rings
from gatra.tile import Shield, Tap, Tile

STRIP = rings.STRIP


def _layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


def _device(layout, name="dev", bulk="ptap", tap=False):
    """A stand-in device: a gate over diffusion, with a bulk record and, with tap, a tap strip of its own."""
    device = Tile(name, layout, ["B"])
    device.box("Activ", db.Box(0, 0, 2000, 1000))
    device.box("GatPoly", db.Box(900, -200, 1100, 1200))
    device.set_bulk("B", bulk)
    strip = db.Box(0, -1000, 2000, -1000 + STRIP)
    if tap:
        rings.tap_strip(device, bulk, strip)
        if bulk == "ntap":
            device.box("NWell", strip.enlarged(300, 300))
        device.add_tap(Tap(bulk, "B", strip))
    device.add_pin("B", "Metal1", strip)
    return device


def _top(layout, ports=("VSS", "VDD")):
    top = Tile("top", layout, list(ports))
    for index, port in enumerate(ports):
        pin = db.Box(-9000, -9000 + 1000 * index, -8000, -8600 + 1000 * index)
        top.box("Metal1", pin)
        top.add_pin(port, "Metal1", pin)
    return top


def _edit(tile, layer, cut):
    """Removes cut from the tile cell's own shapes on layer."""
    shapes = tile.shapes(layer)
    region = db.Region(shapes) - db.Region(cut)
    shapes.clear()
    shapes.insert(region)


def _drop_contacts(tile, box):
    shapes = tile.shapes("Cont")
    kept = [shape.box for shape in shapes.each() if not box.contains(shape.box.center())]
    shapes.clear()
    for kept_box in kept:
        shapes.insert(kept_box)


def _ringed(tmp_path, kind="ptap", net="VSS", tie="VSS", bulk="ptap", name="ringed.gds", clearance="0.5u"):
    layout = _layout()
    top = _top(layout)
    top.place(_device(layout, bulk=bulk), 0, 0, name="m1")
    top.tie("m1", {"B": tie})
    ring = rings.guard(top, ["m1"], kind, net, clearance, name="guard")
    _join(top, net, ring)
    return layout, top, ring


def _outer(ring):
    return db.Region(ring.shapes("Activ")).bbox()


def _join(top, net, ring):
    """Moves the port's pin, and so its label, onto the ring."""
    top.pins[net] = []
    top.add_pin(net, "Metal1", ring.pins[net][0].box)


def _run(path, capsys):
    code = check.main([str(path)])
    return code, capsys.readouterr().out.splitlines()


# RINGS
def test_closed_ring_passes(tmp_path, capsys):
    _, top, ring = _ringed(tmp_path)
    code, lines = _run(top.write_gds(tmp_path / "closed.gds"), capsys)
    assert code == 0
    assert lines[0].startswith("pass ring guard in cell top") and "contacts on every side and corner" in lines[0]
    assert lines[1].startswith("pass tie m1 in cell top") and "by ring guard (ptap VSS)" in lines[1]
    assert lines[2] == "rings pass: 1 ring, 0 shields, 1 tie in 1 file"


@pytest.mark.parametrize("layer, label", [("Activ", "diffusion"), ("Metal1", "Metal1")])
def test_gap_of_one_grid_step_fails(tmp_path, capsys, layer, label):
    _, top, ring = _ringed(tmp_path)
    outer = _outer(ring)
    assert outer == db.Box(-800, -1000, 2800, 2000)
    _edit(ring, layer, db.Box(outer.left, 500, outer.left + STRIP, 505))
    code, lines = _run(top.write_gds(tmp_path / "gap.gds"), capsys)
    assert code == 1
    assert lines[0].startswith("FAIL ring guard in cell top")
    assert lines[0].endswith(f"{label} open on the left side, 5 nm at y=500..505")
    # an open ring still ties what it surrounds
    assert lines[1].startswith("pass tie m1")


def test_side_bare_of_contacts_fails(tmp_path, capsys):
    _, top, ring = _ringed(tmp_path)
    outer = _outer(ring)
    _drop_contacts(ring, db.Box(outer.right - STRIP, outer.bottom + STRIP, outer.right, outer.top - STRIP))
    code, lines = _run(top.write_gds(tmp_path / "bare.gds"), capsys)
    assert code == 1
    assert lines[0].endswith("): no contact on the right side")


def test_corner_without_contact_fails(tmp_path, capsys):
    _, top, ring = _ringed(tmp_path)
    outer = _outer(ring)
    _drop_contacts(ring, db.Box(outer.right - STRIP, outer.top - STRIP, outer.right, outer.top))
    code, lines = _run(top.write_gds(tmp_path / "corner.gds"), capsys)
    assert code == 1 and lines[0].endswith("): no contact in the top-right corner")


def test_contact_off_metal_does_not_count(tmp_path, capsys):
    _, top, ring = _ringed(tmp_path)
    outer = _outer(ring)
    _edit(ring, "Metal1", db.Box(outer.left, outer.bottom, outer.left + 230, outer.bottom + 230))
    code, lines = _run(top.write_gds(tmp_path / "off.gds"), capsys)
    assert code == 1
    assert lines[0].endswith("): no contact in the bottom-left corner")


@pytest.mark.parametrize("kind, layer, message", [
    ("ptap", "NWell", "diffusion lies in NWell"),
    ("ptap", "pSD", "diffusion is not all in pSD"),
    ("ntap", "NWell", "diffusion is not all in NWell"),
    ("ntap", "pSD", "diffusion lies in pSD"),
])
def test_ring_kind_layers(tmp_path, capsys, kind, layer, message):
    _, top, ring = _ringed(tmp_path, kind=kind, tie="VSS" if kind == "ptap" else "VDD",
                           net="VSS" if kind == "ptap" else "VDD", bulk=kind)
    outer = _outer(ring)
    patch = db.Box(outer.left - 400, 1000, outer.left + STRIP + 400, 1600)
    if (kind, layer) in (("ptap", "NWell"), ("ntap", "pSD")):
        top.box(layer, patch)
    else:
        _edit(ring, layer, patch)
    code, lines = _run(top.write_gds(tmp_path / "kind.gds"), capsys)
    assert code == 1 and message in lines[0]


def test_ring_metal_on_other_net_fails(tmp_path, capsys):
    _, top, ring = _ringed(tmp_path)
    outer = _outer(ring)
    top.pins["VSS"], top.pins["VDD"] = top.pins["VDD"], top.pins["VSS"]
    code, lines = _run(top.write_gds(tmp_path / "net.gds"), capsys)
    assert code == 1 and "its Metal1 is on net VDD, not VSS" in lines[0]


def test_guarded_instance_outside_hole_fails(tmp_path, capsys):
    layout = _layout()
    top = _top(layout)
    device = _device(layout)
    top.place(device, 0, 0, name="m1")
    top.place(device, 20000, 0, name="m2")
    top.tie("m1", {"B": "VSS"})
    top.tie("m2", {"B": "VSS"})
    rings.guard(top, ["m1"], "ptap", "VSS", name="guard")
    top.rings[0].guarded.append("m2")
    top.add_ring(top.rings.pop())
    code, lines = _run(top.write_gds(tmp_path / "outside.gds"), capsys)
    assert code == 1
    assert "guarded instance m2 reaches outside the diffusion loop" in lines[0]
    assert [line.split(" (")[0] for line in lines[1:3]] == ["FAIL tie m2 in cell top", "pass tie m1 in cell top"]


# WORST FIRST
@pytest.mark.parametrize("order", [1, -1])
def test_larger_gap_first(tmp_path, capsys, order):
    layout = _layout()
    top = _top(layout)
    device = _device(layout)
    made = []
    for index, name in enumerate(["narrow", "wide"][::order]):
        top.place(device, 20000 * index, 0, name=f"m{index}")
        top.tie(f"m{index}", {"B": "VSS"})
        made.append((name, rings.guard(top, [f"m{index}"], "ptap", "VSS", name=name)))
    for name, ring in made:
        width = 5 if name == "narrow" else 10
        _edit(ring, "Activ", db.Box(_outer(ring).left, 500, _outer(ring).left + STRIP, 500 + width))
    results = check.check(top.write_gds(tmp_path / "two.gds"))
    assert [(result.name, result.gap) for result in results if result.kind == "ring"] == [("wide", 10), ("narrow", 5)]
    code, lines = _run(tmp_path / "two.gds", capsys)
    assert lines[0].startswith("FAIL ring wide") and lines[1].startswith("FAIL ring narrow")
    assert lines[-1].startswith("rings FAIL: 2 of 4 items fail") and lines[-1].endswith("worst ring wide in cell top")


# TIES
def test_device_with_own_tap_passes(tmp_path, capsys):
    layout = _layout()
    top = _top(layout)
    top.place(_device(layout, tap=True), 0, 0, name="m1")
    top.tie("m1", {"B": "VSS"})
    code, lines = _run(top.write_gds(tmp_path / "tap.gds"), capsys)
    assert code == 0 and "tie m1 in cell top" in lines[0] and lines[0].endswith("by its own ptap tap of B")


def test_device_without_tap_or_ring_fails(tmp_path, capsys):
    layout = _layout()
    top = _top(layout)
    top.place(_device(layout), 0, 0, name="r2b")
    top.tie("r2b", {"B": "VSS"})
    code, lines = _run(top.write_gds(tmp_path / "untied.gds"), capsys)
    assert code == 1
    assert lines[0].startswith("FAIL tie r2b in cell top")
    assert "bulk B (ptap, net VSS) has no tap in its own tile or the tiles above and no ptap ring" in lines[0]


def test_tap_record_without_drawn_tap_fails(tmp_path, capsys):
    layout = _layout()
    device = _device(layout, tap=True)
    _edit(device, "Activ", db.Box(0, -1000, 2000, -1000 + STRIP))
    top = _top(layout)
    top.place(device, 0, 0, name="m1")
    top.tie("m1", {"B": "VSS"})
    code, lines = _run(top.write_gds(tmp_path / "tapless.gds"), capsys)
    assert code == 1 and "its tap record of B at 0,-1000,2000,-700 has no contacted ptap diffusion" in lines[0]


@pytest.mark.parametrize("kind, net, bulk, tie, message", [
    ("ptap", "VDD", "ptap", "VSS", "it lies in ring guard of cell top, which is ptap VDD, not ptap VSS"),
    ("ntap", "VSS", "ptap", "VSS", "it lies in ring guard of cell top, which is ntap VSS, not ptap VSS"),
    ("ptap", "VDD", "ntap", "VDD", "it lies in ring guard of cell top, which is ptap VDD, not ntap VDD"),
])
def test_device_in_wrong_ring_fails(tmp_path, capsys, kind, net, bulk, tie, message):
    # The n-well band around a device whose N+ Activ reaches its box needs NW.d + NW.e = 0.55u.
    _, top, _ = _ringed(tmp_path, kind=kind, net=net, bulk=bulk, tie=tie, clearance="0.55u")
    code, lines = _run(top.write_gds(tmp_path / "wrong.gds"), capsys)
    assert code == 1
    [tie_line] = [line for line in lines if line.startswith("FAIL tie m1")]
    assert message in tie_line


def test_units_tied_by_their_tile_and_by_a_ring_above(tmp_path, capsys):
    layout = _layout()
    unit = _device(layout)
    tapped = Tile("tapped", layout, ["B"])
    untapped = Tile("untapped", layout, ["B"])
    for tile in (tapped, untapped):
        tile.set_bulk("B", "ptap")
        for index in range(2):
            tile.place(unit, 3000 * index, 0, name=f"u{index}")
            tile.tie(f"u{index}", {"B": "B"})
        strip = db.Box(0, -1500, 5000, -1500 + STRIP)
        tile.add_pin("B", "Metal1", strip)
    rings.tap_strip(tapped, "ptap", strip)
    tapped.add_tap(Tap("ptap", "B", strip))
    top = _top(layout)
    top.place(tapped, 0, 0, name="left")
    top.place(untapped, 0, 10000, rotation=90, name="right")
    for name in ("left", "right"):
        top.tie(name, {"B": "VSS"})
    _join(top, "VSS", rings.guard(top, ["right"], "ptap", "VSS", name="guard"))
    code, lines = _run(top.write_gds(tmp_path / "units.gds"), capsys)
    assert code == 0
    ties = sorted(line.split(" (")[0] + " " + line.split(": ", 1)[1] for line in lines if " tie " in line)
    assert ties == [
        "pass tie left in cell top by its own ptap tap of B",
        "pass tie left/u0 in cell tapped by the ptap tap of B in cell tapped",
        "pass tie left/u1 in cell tapped by the ptap tap of B in cell tapped",
        "pass tie right in cell top by ring guard (ptap VSS) in cell top",
        "pass tie right/u0 in cell untapped by ring guard (ptap VSS) in cell top",
        "pass tie right/u1 in cell untapped by ring guard (ptap VSS) in cell top",
    ]


# DEVICES WITHOUT A BULK RECORD
def _kit_top():
    layout = kit.new_layout()
    return layout, _top(layout)


def _insert(tile, cell, x, y):
    tile.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def _devices(path, capsys):
    """The exit code, every line, and the device lines without the file name."""
    code, lines = _run(path, capsys)
    return code, lines, [line.replace(f" ({path})", "") for line in lines if line.split(" ")[1] == "device"]


def test_transistor_through_recorded_tile_passes(tmp_path, capsys):
    layout, top = _kit_top()
    top.place(mos.mos("nmos", "1u", "0.13u", 1, layout=layout), 0, 0, name="m1")
    top.tie("m1", {"B": "VSS"})
    code, lines, devices = _devices(top.write_gds(tmp_path / "recorded.gds"), capsys)
    assert code == 0 and lines[0].startswith("pass tie m1 in cell top") and not devices


def test_transistor_straight_in_top_fails(tmp_path, capsys):
    layout, top = _kit_top()
    _insert(top, kit.pcell(layout, "nmos", w="1u", l="0.13u", ng="1"), 5000, 2000)
    code, _, devices = _devices(top.write_gds(tmp_path / "bare.gds"), capsys)
    assert code == 1
    assert devices == ["FAIL device GatPoly over Activ at (5.405, 2.5) in cell top: no bulk record covers it"]


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_resistor_without_record_fails(tmp_path, capsys, kind):
    layout, top = _kit_top()
    _insert(top, kit.pcell(layout, kind, w="0.5u", l="2u"), 3000, 0)
    code, _, devices = _devices(top.write_gds(tmp_path / "resistor.gds"), capsys)
    assert code == 1
    assert devices == ["FAIL device PolyRes at (3.25, 1) in cell top: no bulk record covers it"]


def test_mim_and_taps_are_no_devices(tmp_path, capsys):
    layout, top = _kit_top()
    _insert(top, kit.pcell(layout, "cmim", w="5u", l="5u"), 0, 0)
    _insert(top, kit.pcell(layout, "ptap1", w="1u", l="1u"), 8000, 0)
    _insert(top, kit.pcell(layout, "ntap1", w="1u", l="1u"), 8000, 3000)
    _error(top.write_gds(tmp_path / "mim.gds"), capsys, "no device, and no ring, shield or bulk record in any cell")


def test_only_the_unrecorded_device_is_reported(tmp_path, capsys):
    layout, top = _kit_top()
    top.place(mos.mos("nmos", "1u", "0.13u", 1, layout=layout), 0, 0, name="m1")
    top.tie("m1", {"B": "VSS"})
    block = Tile("block", layout, [])
    _insert(block, kit.pcell(layout, "nmos", w="1u", l="0.13u", ng="1"), 0, 0)
    top.place(block, 20000, 0, name="stray")
    _insert(top, kit.pcell(layout, "cmim", w="5u", l="5u"), 0, 10000)
    code, lines, devices = _devices(top.write_gds(tmp_path / "mixed.gds"), capsys)
    assert code == 1
    assert devices == ["FAIL device GatPoly over Activ at (20.405, 0.5) in cell block: "
                       "no bulk record covers it, position in top cell top"]
    assert lines[1].startswith("pass tie m1 in cell top")
    assert lines[-1].startswith("rings FAIL: 1 of 2 items fail (0 rings, 0 shields, 1 tie, 1 device in 1 file)")


@pytest.mark.parametrize("reach, passes", [(0, True), (5, False)])
def test_diffusion_reaching_past_a_recorded_gate(tmp_path, capsys, reach, passes):
    layout = _layout()
    top = _top(layout)
    top.place(_device(layout, tap=True), 0, 0, name="m1")
    top.tie("m1", {"B": "VSS"})
    top.box("Activ", db.Box(0, 900, 2000, 1000 + reach))
    code, _, devices = _devices(top.write_gds(tmp_path / "reach.gds"), capsys)
    assert (code == 0) is passes
    assert devices == ([] if passes else ["FAIL device GatPoly over Activ at (1, 1.002) in cell top: no bulk record covers it"])


# SHIELDS
GAP = check.SHIELD_GAP["Metal2"]
WIRE = db.Box(0, 0, 10000, 200)


def _shield(tmp_path, spacing=210, short=0, cap=True, continued=False, quiet_seed=None, net_seed=None):
    """A Metal2 wire of INP with VSS tracks beside it, joined by a cap at the left end and, with cap, at the right.

    short cuts the tracks back from the wire's right end. With continued the wire goes up on Metal3 at its
    right end, inside a Metal3 shield of its own.
    """
    layout = _layout()
    top = _top(layout, ("INP", "VSS"))
    top.box("Metal2", WIRE)
    width = 200
    right = WIRE.right - short
    low = db.Box(-spacing - width, -spacing - width, right, -spacing)
    high = db.Box(-spacing - width, WIRE.top + spacing, right, WIRE.top + spacing + width)
    for box in (low, high, db.Box(-spacing - width, low.bottom, -spacing, high.top)):
        top.box("Metal2", box)
    if cap:
        top.box("Metal2", db.Box(WIRE.right + spacing, low.bottom, WIRE.right + spacing + width, high.top))
        top.box("Metal2", db.Box(WIRE.right, low.bottom, WIRE.right + spacing, low.top))
        top.box("Metal2", db.Box(WIRE.right, high.bottom, WIRE.right + spacing, high.top))
    segments = [("Metal2", WIRE)]
    if continued:
        up = db.Box(WIRE.right - 200, 0, WIRE.right, 3000)
        top.box("Via2", db.Box(WIRE.right - 195, 5, WIRE.right - 5, 195))
        top.box("Metal3", up)
        segments.append(("Metal3", up))
        outer = db.Box(up.left - spacing - width, low.bottom, up.right + spacing + width, up.top + spacing + width)
        inner = db.Box(up.left - spacing, low.top, up.right + spacing, up.top + spacing)
        top.shapes("Metal3").insert(db.Region(outer) - db.Region(inner))
        top.box("Via2", db.Box(outer.left + 5, high.bottom + 5, outer.left + 195, high.top - 5))
    top.add_shield(Shield("INP", "VSS", net_seed or ("Metal2", db.Point(100, 100)),
                          quiet_seed or ("Metal2", db.Point(-spacing - 100, 0)), segments))
    return top.write_gds(tmp_path / "shield.gds")


def _shield_line(path, capsys):
    code, lines = _run(path, capsys)
    return code, [line for line in lines if " shield " in line][0]


def test_capped_shield_passes(tmp_path, capsys):
    code, line = _shield_line(_shield(tmp_path), capsys)
    assert code == 0
    assert line.endswith("quiet VSS: 1 segment shielded on both sides, 2 ends capped")


@pytest.mark.parametrize("short, passes", [(0, True), (5, False)])
def test_shield_reaching_the_net_end(tmp_path, capsys, short, passes):
    path = _shield(tmp_path, short=short, cap=False, continued=True)
    code, line = _shield_line(path, capsys)
    assert (code == 0) is passes
    if not passes:
        assert "top side of Metal2:0,0,10000,200 has no VSS track within 480 nm for 5 nm at x=9995..10000" in line
        assert "bottom side of Metal2:0,0,10000,200 has no VSS track" in line


def test_capped_shield_short_by_one_step_fails(tmp_path, capsys):
    code, line = _shield_line(_shield(tmp_path, short=5), capsys)
    assert code == 1
    assert line.startswith("FAIL shield INP in cell top") and "for 5 nm at x=9995..10000" in line


def test_cap_apart_from_the_tracks_fails(tmp_path, capsys):
    path = _shield(tmp_path, cap=False)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    # a cap on the quiet net through Metal3, but with both corners open on Metal2
    cap = db.Box(WIRE.right + 210, -410, WIRE.right + 410, 610)
    bridge = db.Box(-410, 650, WIRE.right + 410, 850)
    top.shapes(layout.layer(10, 0)).insert(cap)
    top.shapes(layout.layer(30, 0)).insert(db.Box(-410, -410, -210, 850))
    top.shapes(layout.layer(30, 0)).insert(bridge)
    top.shapes(layout.layer(29, 0)).insert(db.Box(-405, -405, -215, -215))
    top.shapes(layout.layer(30, 0)).insert(db.Box(cap.left, cap.top - 200, cap.right, bridge.top))
    top.shapes(layout.layer(29, 0)).insert(db.Box(cap.left + 5, cap.top - 195, cap.right - 5, cap.top - 5))
    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(path), options)
    code, line = _shield_line(path, capsys)
    assert code == 1 and line.endswith("right end of Metal2:0,0,10000,200: the cap does not join both side tracks")


def test_open_end_fails(tmp_path, capsys):
    code, line = _shield_line(_shield(tmp_path, cap=False), capsys)
    assert code == 1 and "right end of Metal2:0,0,10000,200 has no VSS cap within 480 nm for 200 nm" in line


@pytest.mark.parametrize("spacing, passes", [(GAP, True), (GAP + 5, False)])
def test_shield_spacing_limit(tmp_path, capsys, spacing, passes):
    code, line = _shield_line(_shield(tmp_path, spacing=spacing), capsys)
    assert (code == 0) is passes


def test_shield_shorted_to_quiet_net_fails(tmp_path, capsys):
    path = _shield(tmp_path, quiet_seed=("Metal2", db.Point(5000, 100)))
    code, line = _shield_line(path, capsys)
    assert code == 1 and line.endswith("net INP and quiet net VSS are one net")


# MISSING AND GARBLED INPUT
def _error(path, capsys, message):
    with pytest.raises(check.RingCheckError, match=re.escape(message)):
        check.check(path)
    assert check.main([str(path)]) == 2
    assert capsys.readouterr().out.strip() == "rings ERROR: nothing judged"


def test_shield_seed_on_missing_net(tmp_path, capsys):
    path = _shield(tmp_path, net_seed=("Metal2", db.Point(5000, 5000)))
    _error(path, capsys, "shield of INP: net INP has no shape at its seed Metal2:5000,5000")


def test_empty_gds(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    _layout().write(str(path))
    _error(path, capsys, "empty GDS, no cell")


def test_gds_without_records(tmp_path, capsys):
    layout = _layout()
    top = _top(layout)
    _error(top.write_gds(tmp_path / "plain.gds"), capsys, "no device, and no ring, shield or bulk record in any cell")


def test_unreadable_and_missing_file(tmp_path, capsys):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a stream file\n" * 8)
    _error(junk, capsys, "unreadable GDS")
    _error(tmp_path / "none.gds", capsys, "no such file")


def test_other_database_unit(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.005
    layout.create_cell("top").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "coarse.gds"))
    _error(tmp_path / "coarse.gds", capsys, "database unit 0.005 um, not the kit's 0.001 um")


def test_unknown_layer(tmp_path, capsys):
    _, top, _ = _ringed(tmp_path)
    top.cell.shapes(top.layout.layer(250, 0)).insert(db.Box(0, 0, 100, 100))
    _error(top.write_gds(tmp_path / "layer.gds"), capsys, "layer 250/0 is no layer of the kit")


def test_bulk_without_net_record(tmp_path, capsys):
    layout = _layout()
    top = _top(layout)
    top.place(_device(layout, tap=True), 0, 0, name="m1")
    _error(top.write_gds(tmp_path / "nonet.gds"), capsys,
           "cell top: instance m1 of dev has a bulk record but no gatra_net record")


@pytest.mark.parametrize("attribute, value, message", [
    (4, "gatra_ring=guard ptap VSS 0,0,1,1 missing", "ring guard names instance missing, which the cell does not hold"),
    (4, "gatra_ring=nothing ptap VSS 0,0,1,1 m1", "ring nothing names instance nothing"),
    (4, "gatra_ring=guard ptap VSS 0,0,1,1", "garbled ring 'guard ptap VSS 0,0,1,1'"),
    (4, "gatra_ring=guard xtap VSS 0,0,1,1 m1", "ring guard has kind 'xtap'"),
    (4, "gatra_ring=guard ptap VSS 0,0,0u,1 m1", "garbled box '0,0,0u,1'"),
    (4, "ring=guard ptap VSS 0,0,1,1 m1", "expected 'gatra_ring=...'"),
    (5, "gatra_shield=INP VSS Metal9:0,0 Metal2:0,0 Metal2:0,0,1,1", "layer 'Metal9' is no metal"),
    (5, "gatra_shield=INP VSS Metal2:0 Metal2:0,0 Metal2:0,0,1,1", "garbled seed 'Metal2:0'"),
    (5, "gatra_shield=INP VSS Metal2:0,0 Metal2:0,0", "garbled shield"),
    (6, "gatra_bulk=B xtap", "garbled bulk 'gatra_bulk=B xtap'"),
    (7, "gatra_tap=ptap VSS 0,0", "tap record: garbled box '0,0'"),
    (7, "gatra_tap=ptap VSS", "garbled tap 'ptap VSS'"),
])
def test_garbled_records(tmp_path, capsys, attribute, value, message):
    _, top, _ = _ringed(tmp_path)
    top.cell.set_property(attribute, value)
    _error(top.write_gds(tmp_path / "garbled.gds"), capsys, message)


def test_garbled_net_record(tmp_path, capsys):
    _, top, _ = _ringed(tmp_path)
    top.instances["m1"].set_property(8, "gatra_net=B")
    _error(top.write_gds(tmp_path / "net.gds"), capsys, "instance m1: garbled net ''")


def test_ring_instance_without_shape(tmp_path, capsys):
    _, top, _ = _ringed(tmp_path)
    top.place(Tile("blank", top.layout, []), 0, 0, name="blank")
    top.cell.set_property(4, "gatra_ring=blank ptap VSS 0,0,10,10 m1")
    _error(top.write_gds(tmp_path / "blank.gds"), capsys, "ring blank names an instance that has no shape")
