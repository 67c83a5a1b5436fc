import re

import klayout.db as db
import pytest

from gatra import kit, route
from gatra.blocks import ota
from gatra.tile import AXIS_ATTRIBUTE, GROUP_ATTRIBUTE, NAME_ATTRIBUTE
from test_route import _foreign_vias, _spaced


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    routers = []
    patch = pytest.MonkeyPatch()
    original = route.Router.route

    def keep(router):
        routers.append(router)
        return original(router)

    patch.setattr(route.Router, "route", keep)
    try:
        tile = ota.build(kit.new_layout())
    finally:
        patch.undo()
    folder = tmp_path_factory.mktemp("ota")
    tile.write_gds(folder / "ota.gds")
    tile.write_spice(folder / "ota.spice")
    layout = db.Layout()
    layout.read(str(folder / "ota.gds"))
    return tile, routers[-1], layout, (folder / "ota.spice").read_text()


def test_ports_are_the_netlists(built):
    tile, _, _, spice = built
    assert tile.ports == list(ota.PORTS)
    assert re.search(r"^\.subckt ota (.*)$", spice, re.M).group(1).split() == list(ota.PORTS)
    assert all(tile.pins[port] for port in ota.PORTS)


def top_labels(layout):
    """The label texts of the top cell, each of which must sit on metal of its own layer in the top cell."""
    top = layout.top_cell()
    labels = []
    for metal in kit.METALS:
        text_layer = layout.find_layer(*kit.LAYERS[kit.label_layer(metal)])
        if text_layer is None:
            continue
        shapes = db.Region(top.shapes(layout.find_layer(*kit.LAYERS[metal])))
        for shape in top.shapes(text_layer).each():
            point = shape.text.trans.disp
            labels.append(shape.text.string)
            assert shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))), \
                f"label {shape.text.string} on {metal} sits on no {metal} of the top cell"
    return labels


def test_one_label_per_port_in_top_cell(built):
    _, _, layout, _ = built
    assert layout.top_cell().name == "ota"
    assert sorted(top_labels(layout)) == sorted(ota.PORTS)


def test_every_device_placed_once(built):
    tile, _, layout, spice = built
    names = [instance.property(NAME_ATTRIBUTE) for instance in layout.top_cell().each_inst()]
    assert sorted(name.split("=", 1)[1] for name in names) == sorted(list(ota.DEVICES) + list(ota.RINGS))
    for device in ota.DEVICES:
        assert re.search(rf"^X{device} ", spice, re.M)


def test_pair_groups(built):
    _, _, layout, _ = built
    name = ota.tiles(kit.new_layout(), overrides=ota.LAYOUT_CHOICES)["pair"].name
    cell = layout.cell(name)
    assert cell is not None and name.endswith("_notap")
    axes = dict(item.split(" ", 1) for item in cell.property(AXIS_ATTRIBUTE).split("=", 1)[1].split(";"))
    members = {}
    for instance in cell.each_inst():
        if instance.property(GROUP_ATTRIBUTE):
            name = instance.property(NAME_ATTRIBUTE).split("=", 1)[1]
            for group in instance.property(GROUP_ATTRIBUTE).split("=", 1)[1].split(","):
                members.setdefault(group, []).append(instance.bbox().center().x)
    assert sorted(members) == ["A", "B"] == sorted(axes)
    for group, xs in members.items():
        axis, position, _, count = axes[group].split()
        assert axis == "x" and len(xs) == int(count) == 2
        assert abs(sum(xs) / 2 - int(position)) <= 5


def test_double_ring_around_pair(built):
    tile, _, _, _ = built
    pair = tile.instances["pair"].bbox()
    inner, outer = tile.instances["guard_ntap"].bbox(), tile.instances["guard_ptap"].bbox()
    assert inner.contains(pair.p1) and inner.contains(pair.p2) and inner != pair
    assert outer.contains(inner.p1) and outer.contains(inner.p2) and outer != inner
    for name in ota.RINGS:
        diffusion = db.Region(tile.instances[name].cell.begin_shapes_rec(kit.layer(tile.layout, "Activ"))).merged()
        assert len(diffusion) == 1 and len(diffusion.holes()) == 1
    assert [(ring.name, ring.kind, ring.net, ring.guarded) for ring in tile.rings] == [
        ("guard_ntap", "ntap", "VDD", ["pair"]), ("guard_ptap", "ptap", "VSS", ["pair"])]


def test_inputs_shielded(built):
    tile, router, _, _ = built
    assert sorted((shield.net, shield.quiet) for shield in tile.shields) == [("INN", "VSS"), ("INP", "VSS")]
    assert router.unplated == []


def test_pairs_equal_length_and_mirrored(built):
    tile, router, _, _ = built
    for first, second in ota.PAIRS:
        assert router.length(first) == router.length(second)
    # The columns of each pair mirror each other about the cell's middle, so their Via4 spans do too,
    # except the reset gate's, whose O1N and O1P pins lie side by side at the end of the load row.
    gate = tile.instances["reset"].bbox()
    columns, spans = {}, {}
    for pair in ota.PAIRS:
        for net in pair:
            xs = [box.center().x for owner, layer, box in router.drawn if owner == net and layer == "Via4"]
            columns[net] = [x for x in xs if gate.left <= x <= gate.right]
            xs = [x for x in xs if not gate.left <= x <= gate.right]
            spans[net] = (min(xs), max(xs))
    for first, second in ota.PAIRS:
        assert spans[first][0] + spans[second][1] == pytest.approx(spans[first][1] + spans[second][0], abs=10)
    assert [len(columns[net]) for net in ("O1N", "O1P")] == [1, 1]
    assert not any(columns[net] for pair in ota.PAIRS[:2] for net in pair)


def test_vss_track_between_outputs_and_common_mode_rows(built):
    _, router, _, _ = built
    quiet = router.heights["VSS"]
    sensed, outputs = ota.SCREENED
    assert all(router.heights[net] < quiet for net in sensed)
    assert all(router.heights[net] > quiet for net in outputs)


def test_routing_is_short_free(built):
    _, router, _, _ = built
    assert _spaced(router, router.nets) == []
    assert _foreign_vias(router) == []
    assert sorted(router.tracks) == sorted(ota.nets())


def test_gate_nets_join_only_gates_and_rs():
    members = ota.nets()
    assert sorted(members["CMG1"]) == [("load", "GA"), ("load", "GB"), ("rs1", "MINUS")]
    assert sorted(members["CMG2"]) == [("cm_pair", "GA"), ("rs2", "MINUS")]


def test_missing_device_fails(built):
    tile, _, _, _ = built
    with pytest.raises(KeyError, match="device nodevice is not placed in ota"):
        ota._pin(tile, "nodevice", "D")
    with pytest.raises(ValueError, match="port B of device pair has no pin on Metal1 to Metal4"):
        ota._pin(tile, "pair", "B")
    with pytest.raises(kit.KitError, match="no port"):
        tile.add_pin("NOPORT", "Metal5", db.Box(0, 0, 1, 1))


def test_every_port_leaves_on_topmetal1_at_the_top_edge(built):
    tile, _, _, _ = built
    edge = tile.bbox.top
    exits = {port: [pin for pin in tile.pins[port] if pin.layer == "TopMetal1"] for port in ota.PORTS}
    assert all(len(pins) == 1 and pins[0].box.top == edge for pins in exits.values())
    centres = sorted(pins[0].box.center().x for pins in exits.values())
    assert min(b - a for a, b in zip(centres, centres[1:])) >= 2 * kit.RULES["topmetal1_width"]
    # the MDAC turns the OTA about the middle of these two, which must lie on the 5 nm grid
    assert (exits["INP"][0].box.center().x + exits["INN"][0].box.center().x) % 10 == 0
