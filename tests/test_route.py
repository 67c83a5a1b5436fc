import klayout.db as db
import pytest

from gatra import kit, route
from gatra.checks import rings
from gatra.primitives import detour
from gatra.tile import SHIELD_ATTRIBUTE, Pin, Tile

CHANNEL = 10000


def _tile(name):
    return Tile(name, kit.new_layout(), [])


def _pin(tile, net, layer, box):
    tile.box(layer, box)
    return Pin(net, layer, box)


def _routed(tile, nets):
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    router.route()
    return router


def _spaced(router, nets):
    """Pairs of a routed shape and a routed shape or pin of another net that touch or break the layer's space."""
    drawn = router.drawn
    pins = [(net, pin.layer, pin.box) for net, members in nets.items() for pin in members]
    found = []
    for index, (net, layer, box) in enumerate(drawn):
        space = route.SPACE[layer]
        for other_net, other_layer, other in drawn[index + 1:] + pins:
            if other_layer == layer and other_net != net and box.enlarged(space, space).overlaps(other):
                found.append((net, other_net, layer))
    return found


def _foreign_vias(router):
    vias = [(net, box) for net, layer, box in router.drawn if layer in ("Via3", "Via4")]
    return [(net, other_net) for net, layer, box in router.drawn if layer == "Metal4"
            for other_net, via in vias if other_net != net and via.overlaps(box)]


@pytest.fixture
def crowded():
    """Three nets on a Metal2 strap, a Metal3 track and Metal1 taps, below and above the channel."""
    tile = _tile("crowded")
    nets = {
        "A": [_pin(tile, "A", "Metal2", db.Box(0, 0, 2000, 620)),
              _pin(tile, "A", "Metal3", db.Box(0, 20000, 6000, 20200))],
        "B": [_pin(tile, "B", "Metal2", db.Box(0, -1480, 2000, -860)),
              _pin(tile, "B", "Metal1", db.Box(3000, 19000, 6000, 19300))],
        "C": [_pin(tile, "C", "Metal1", db.Box(0, -2180, 2000, -1880)),
              _pin(tile, "C", "Metal2", db.Box(3000, 0, 6000, 620))],
    }
    return tile, nets


def test_no_two_nets_share_a_shape(crowded):
    tile, nets = crowded
    router = _routed(tile, nets)
    assert _spaced(router, nets) == []
    for net, layer, box in router.drawn:
        if layer == "Metal5":
            assert box == router.track(net)


def test_vertical_never_crosses_a_foreign_via(crowded):
    tile, nets = crowded
    router = _routed(tile, nets)
    assert _foreign_vias(router) == []
    verticals = {net: [box for owner, layer, box in router.drawn if owner == net and layer == "Metal4"] for net in nets}
    assert [len(verticals[net]) for net in nets] == [2, 2, 2]


def test_every_pin_reaches_its_track(crowded):
    tile, nets = crowded
    router = _routed(tile, nets)
    for net in nets:
        track = router.track(net)
        vias = [box for owner, layer, box in router.drawn if owner == net and layer == "Via4"]
        assert len(vias) == len(nets[net])
        assert all(track.contains(via.center()) for via in vias)
        assert CHANNEL < track.bottom < track.top < CHANNEL + route.PITCH * len(nets)


def test_tracks_follow_pin_height_in_either_order():
    heights = []
    for order in ("LH", "HL"):
        tile = _tile("order_" + order)
        pins = {"L": [_pin(tile, "L", "Metal3", db.Box(0, 0, 4000, 200))],
                "H": [_pin(tile, "H", "Metal3", db.Box(0, 20000, 4000, 20200))]}
        router = _routed(tile, {net: pins[net] for net in order})
        heights.append((router.track("L").bottom, router.track("H").bottom))
    assert heights[0] == heights[1]
    assert heights[0][0] < heights[0][1]


def test_nets_apart_share_a_row():
    tile = _tile("apart")
    nets = {"A": [_pin(tile, "A", "Metal3", db.Box(0, 0, 1000, 200))],
            "B": [_pin(tile, "B", "Metal3", db.Box(5000, 0, 6000, 200))]}
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    assert router.plan() == route.PITCH
    router.route()
    assert router.track("A").bottom == router.track("B").bottom
    assert _spaced(router, nets) == []


def test_track_reaches_its_exit():
    tile = _tile("reach")
    nets = {"A": [_pin(tile, "A", "Metal3", db.Box(0, 0, 1000, 200))],
            "B": [_pin(tile, "B", "Metal3", db.Box(5000, 0, 6000, 200))]}
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    router.reach("A", 8000)
    assert router.plan() == 2 * route.PITCH
    router.route()
    assert router.track("A").right >= 8000
    assert _spaced(router, nets) == []
    with pytest.raises(route.RouteError, match="unknown to the router"):
        router.reach("C", 0)


def test_screen_puts_the_quiet_row_between():
    tile = _tile("screen")
    nets = {net: [_pin(tile, net, "Metal3", db.Box(0, y, 4000, y + 200))]
            for net, y in (("Q", -2000), ("S", 20000), ("L", 22000), ("M", 24000))}
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    router.screen(("S", "M"), ("L",), quiet="Q")
    router.route()
    assert [net for net in sorted(nets, key=lambda net: router.heights[net])] == ["S", "M", "Q", "L"]
    assert _spaced(router, nets) == []
    with pytest.raises(route.RouteError, match="two separate groups"):
        router.screen(("S",), ("S",), quiet="Q")


@pytest.mark.parametrize("gap, routes", [(route.SPACE["Metal4"], True), (route.SPACE["Metal4"] - 5, False)])
def test_obstacle_at_the_space(gap, routes):
    tile = _tile(f"obstacle_{gap}")
    pad = _pin(tile, "A", "Metal4", db.Box(-190, -190, 190, 190))
    tile.box("Metal4", db.Box(100 + gap, -2000, 300 + gap, 12000))
    router = route.Router(tile, CHANNEL)
    router.add("A", [pad])
    if routes:
        router.route()
        assert router.track("A").left == -route.END
    else:
        with pytest.raises(route.RouteError, match="no free column for pin A of net A on Metal4"):
            router.route()


def test_missing_pin_fails():
    router = route.Router(_tile("missing"), CHANNEL)
    with pytest.raises(route.RouteError, match="net A has no pin to route"):
        router.add("A", [])


def test_unknown_net_fails(crowded):
    tile, nets = crowded
    router = _routed(tile, nets)
    with pytest.raises(route.RouteError, match="'D' was not routed, it is unknown to the router"):
        router.track("D")


def test_garbled_pins_fail():
    tile = _tile("garbled")
    router = route.Router(tile, CHANNEL)
    with pytest.raises(route.RouteError, match="on TopMetal1, which the router does not lift from"):
        router.add("A", [Pin("A", "TopMetal1", db.Box(0, 0, 2000, 2000))])
    with pytest.raises(route.RouteError, match="too small for a via"):
        router.add("A", [Pin("A", "Metal2", db.Box(0, 0, 200, 200))])
    router.add("A", [Pin("A", "Metal2", db.Box(0, 0, 2000, 620))])
    with pytest.raises(route.RouteError, match="net A is added twice"):
        router.add("A", [Pin("A", "Metal2", db.Box(0, 0, 2000, 620))])
    with pytest.raises(route.RouteError, match="no net to route"):
        route.Router(tile, CHANNEL).route()


# GRID ROUTER
QUIET = "VSS"
BAND = 2 * kit.RULES["metal_wide_space"]  # the shield check's band beside a wire


def _breaks(tile):
    """Rule breaks of Metal2 to Metal5 and Via2 to Via4 in the tile, found with Regions."""
    rules = kit.RULES
    found = []

    def region(name):
        return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, name))).merged()

    metals = {name: region(name) for name in ("Metal2", "Metal3", "Metal4", "Metal5")}
    for name, shapes in metals.items():
        if not shapes.width_check(rules["metal_width"]).is_empty():
            found.append(f"{name} width")
        if not shapes.space_check(rules["metal_wide_space"]).is_empty():
            found.append(f"{name} space")
        if any(polygon.area() < rules["metal_min_area"] for polygon in shapes.each()):
            found.append(f"{name} area")
    for via, (below, above) in {"Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}.items():
        cuts = region(via)
        if not cuts.space_check(rules["via_space"]).is_empty():
            found.append(f"{via} space")
        for cut in cuts.each():
            box = cut.bbox()
            if box.width() != rules["via_size"] or box.height() != rules["via_size"]:
                found.append(f"{via} size at {box}")
            for metal in (below, above):
                ends = [box.enlarged(rules["via_endcap"], rules["via_enclosure"]), box.enlarged(rules["via_enclosure"], rules["via_endcap"])]
                if all(not (db.Region(end) - metals[metal]).is_empty() for end in ends):
                    found.append(f"{via} enclosure on {metal} at {box}")
    return found


def _uncovered(segment, quiet):
    """The parts of the bands along each side and beyond each end of segment that no quiet metal spans."""
    bands = {"below": db.Box(segment.left, segment.bottom - BAND, segment.right, segment.bottom),
             "above": db.Box(segment.left, segment.top, segment.right, segment.top + BAND),
             "left": db.Box(segment.left - BAND, segment.bottom, segment.left, segment.top),
             "right": db.Box(segment.right, segment.bottom, segment.right + BAND, segment.top)}
    bare = {}
    for side, band in bands.items():
        spanned = db.Region()
        for polygon in (quiet & db.Region(band)).each():
            piece = polygon.bbox()
            if side in ("below", "above"):
                spanned.insert(db.Box(piece.left, band.bottom, piece.right, band.top))
            else:
                spanned.insert(db.Box(band.left, piece.bottom, band.right, piece.top))
        remaining = db.Region(band) - spanned
        if not remaining.is_empty():
            bare[side] = remaining.bbox()
    return bare


def _groups(shapes):
    """How many connected pieces the (layer, box) shapes make, through overlaps on one layer and vias."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for index, (layer, box) in enumerate(shapes):
        for other, (other_layer, other_box) in enumerate(shapes[:index]):
            joined = layer == other_layer or (layer.startswith("Via") and other_layer in route.VIA_METALS[layer]) \
                or (other_layer.startswith("Via") and layer in route.VIA_METALS[other_layer])
            if joined and (box & other_box).area() > 0:
                parent[root(index)] = root(other)
    return len({root(index) for index in range(len(shapes))})


@pytest.mark.parametrize("gap, length, found", [(240, 720, []), (235, 720, ["Metal3 space"]), (240, 715, ["Metal3 area"])])
def test_rule_breaks_helper_sees_one_step(gap, length, found):
    tile = _tile(f"breaks_{gap}_{length}")
    tile.box("Metal3", db.Box(0, 0, 200, 1000))
    tile.box("Metal3", db.Box(200 + gap, 0, 400 + gap, length))
    assert _breaks(tile) == found


def _walled(name, wall_net=None):
    """Net A from a west to an east Metal2 pin, with a wall on Metal2 to Metal4 between them."""
    tile = _tile(name)
    west = _pin(tile, "west", "Metal2", db.Box(0, 0, 1000, 620))
    east = _pin(tile, "east", "Metal2", db.Box(9000, 0, 10000, 620))
    wall = [_pin(tile, wall_net or "wall", metal, db.Box(4500, -3000, 5100, 3620)) for metal in ("Metal2", "Metal3", "Metal4")]
    for via in ("Via2", "Via3"):
        tile.box(via, db.Box(4705, 215, 4895, 405))
    return tile, west, east, wall


def test_grid_route_goes_round_the_wall():
    tile, west, east, wall = _walled("grid_wall")
    router = route.GridRouter(tile)
    runs = router.route("A", [west, east])
    assert _breaks(tile) == []
    top, bottom = wall[0].box.top, wall[0].box.bottom
    crossing = [box for layer, box in runs if box.left < wall[0].box.left and box.right > wall[0].box.right]
    assert crossing and all(box.bottom >= top + route.GRID_METAL_SPACE or box.top <= bottom - route.GRID_METAL_SPACE for box in crossing)
    assert _groups([(pin.layer, pin.box) for pin in (west, east)] + [(layer, box) for _, layer, box in router.drawn]) == 1


def test_grid_nets_keep_apart():
    tile, west, east, _ = _walled("grid_two")
    north = _pin(tile, "north", "Metal3", db.Box(2900, 3000, 3100, 5000))
    south = _pin(tile, "south", "Metal3", db.Box(6900, -5000, 7100, -3000))
    router = route.GridRouter(tile)
    router.route("A", [west, east])
    router.route("B", [north, south])
    assert _spaced(router, {"A": [west, east], "B": [north, south]}) == []
    assert _breaks(tile) == []


@pytest.mark.parametrize("half, routes", [(340, True), (335, False)])
def test_grid_slot_at_the_space(half, routes):
    """A vertical wire through a slot between two walls: at half = 100 + 240 it keeps the space exactly."""
    tile = _tile(f"grid_slot_{half}")
    south = _pin(tile, "south", "Metal3", db.Box(-100, -2500, 100, -1500))
    north = _pin(tile, "north", "Metal3", db.Box(-100, 1500, 100, 2500))
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        tile.box(metal, db.Box(-4000, -500, -half, 500))
        tile.box(metal, db.Box(half, -500, 4000, 500))
    router = route.GridRouter(tile, area=db.Box(-4000, -3000, 4000, 3000))
    if routes:
        assert router.route("A", [south, north]) == [("Metal3", db.Box(-100, -2145, 100, 2145))]
        assert _breaks(tile) == []
    else:
        with pytest.raises(route.RouteError, match=r"net A: no path joins pin north \(Metal3 -100,1500;100,2500\) "
                                                   r"to pin south \(Metal3 -100,-2500;100,-1500\)"):
            router.route("A", [south, north])


@pytest.mark.parametrize("branch", [False, True])
def test_grid_shield_covers_every_segment(tmp_path, branch):
    tile, west, east, wall = _walled(f"grid_shield_{branch}", QUIET)
    pins = [west, east] + ([_pin(tile, "north", "Metal2", db.Box(6000, 6000, 7000, 6620))] if branch else [])
    router = route.GridRouter(tile)
    runs = router.route("A", pins, shield=True, quiet=QUIET, quiet_pins=wall)
    assert _breaks(tile) == []
    assert _groups([(pin.layer, pin.box) for pin in pins] + [(layer, box) for net, layer, box in router.drawn if net == "A"]) == 1
    quiet = [(layer, box) for net, layer, box in router.drawn if net == QUIET] + [(pin.layer, pin.box) for pin in wall]
    for layer, segment in runs:
        metal = db.Region([box for shape_layer, box in quiet if shape_layer == layer])
        assert _uncovered(segment, metal) == {}, f"{layer} {segment}"
    assert _groups(quiet + [(via, db.Box(4705, 215, 4895, 405)) for via in ("Via2", "Via3")]) == 1
    assert _spaced(router, {"A": pins, QUIET: wall}) == []

    # RECORD
    tile.write_gds(tmp_path / "shield.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "shield.gds"))
    text = layout.top_cell().property(SHIELD_ATTRIBUTE)
    net, quiet_net, net_seed, quiet_seed, *segments = text.split("=", 1)[1].split()
    assert (net, quiet_net, net_seed) == ("A", QUIET, "Metal2:500,310")
    assert quiet_seed.split(":")[0] in ("Metal2", "Metal3", "Metal4")
    assert segments == [f"{layer}:{box.left},{box.bottom},{box.right},{box.top}" for layer, box in runs]
    assert [(result.kind, result.name, result.passed) for result in rings.check(tmp_path / "shield.gds")] == [("shield", "A", True)]


@pytest.mark.parametrize("start, bare", [(-645, {}), (5, {"below": db.Box(0, -480, 5, 0)})])
def test_grid_coverage_check_sees_one_step(start, bare):
    """The coverage check of these tests, on rails and caps around a 4 um wire: a lower rail one grid step short is bare."""
    segment = db.Box(0, 0, 4000, 200)
    shield = db.Region([db.Box(-645, 300, 4645, 500), db.Box(start, -300, 4645, -100),
                        db.Box(-600, -445, -400, 645), db.Box(4400, -445, 4600, 645)])
    assert _uncovered(segment, shield) == bare


def test_grid_plate_between_crossing_nets():
    tile = _tile("grid_plate")
    west = _pin(tile, "west", "Metal4", db.Box(0, 0, 1000, 620))
    east = _pin(tile, "east", "Metal4", db.Box(9000, 0, 10000, 620))
    quiet_pin = _pin(tile, QUIET, "Metal5", db.Box(-3000, -3000, -2000, 3000))
    tile.box("Metal2", db.Box(4800, -5000, 5200, 5000))
    router = route.GridRouter(tile, metals=("Metal3", "Metal4", "Metal5"))
    router.route("A", [west, east], shield=True, quiet=QUIET, quiet_pins=[quiet_pin])
    assert _breaks(tile) == []
    plated = [item for item in router.crossings if item[3] == "Metal2"]
    assert plated and all(status == "plate" for *_, status in plated)
    plates = db.Region([box for net, layer, box in router.drawn if net == QUIET and layer == "Metal3"])
    for _, layer, cross, _, _ in plated:
        assert layer == "Metal4" and (db.Region(cross) - plates).is_empty()


@pytest.mark.parametrize("pin, drawn, message", [
    (Pin("P", "Metal2", db.Box(2, 0, 1002, 620)), True, r"pin P \(Metal2 2,0;1002,620\) of net A is off the 5 nm grid"),
    (Pin("P", "Metal1", db.Box(0, 0, 1000, 620)), True, r"is on Metal1, which the router does not route \(it routes Metal2, Metal3, Metal4, Metal5\)"),
    (Pin("P", "TopMetal1", db.Box(0, 0, 2000, 2000)), True, r"is on TopMetal1, which the router does not route"),
    (Pin("P", "Metal2", db.Box(0, 0, 280, 280)), True, r"is too small for a via"),
    (Pin("P", "Metal2", db.Box(0, 0, 1000, 620)), False, r"has no metal drawn under it"),
])
def test_grid_bad_pin_fails(pin, drawn, message):
    tile = _tile("grid_bad_pin")
    if drawn:
        tile.box(pin.layer, pin.box)
    other = _pin(tile, "Q", "Metal2", db.Box(5000, 0, 6000, 620))
    with pytest.raises(route.RouteError, match=message):
        route.GridRouter(tile, area=db.Box(-3000, -3000, 9000, 3000)).route("A", [pin, other])


def test_grid_misuse_fails():
    tile, west, east, wall = _walled("grid_misuse")
    router = route.GridRouter(tile)
    with pytest.raises(route.RouteError, match="net A needs at least two pins to join, not 1"):
        router.route("A", [west])
    with pytest.raises(route.RouteError, match=f"shield of net A: net {QUIET} has no pin or routed wire to join"):
        router.route("A", [west, east], shield=True)
    tile, west, east, wall = _walled("grid_twice")
    router = route.GridRouter(tile)
    router.route("A", [west, east])
    with pytest.raises(route.RouteError, match="net A is routed twice"):
        router.route("A", [west, east])
    with pytest.raises(route.RouteError, match=r"pin west \(Metal2 0,0;1000,620\) of net B is joined to metal of net A"):
        router.route("B", [west, wall[0]])
    with pytest.raises(route.RouteError, match="metals .* must be a run of adjacent metals"):
        route.GridRouter(tile, metals=("Metal2", "Metal4"))


# ROUTED TILE
def test_detour_tile_is_shielded_and_clean(tmp_path):
    tile = detour.detour("nmos", "1u", "0.5u", reach="2u", layout=kit.new_layout())
    assert tile.ports == ["IN", "OUT", "VSS"]
    assert "Xfirst MID IN VSS VSS nmos_w1u_l0p5u_f1" in tile.spice and "Xsecond OUT MID VSS VSS nmos_w1u_l0p5u_f1" in tile.spice
    assert _breaks(tile) == []
    (shield,) = tile.shields
    assert (shield.net, shield.quiet) == ("MID", "VSS")
    metal = {layer: db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer))).merged() for layer, _ in shield.segments}
    for layer, segment in shield.segments:
        own = db.Region([box for other_layer, box in shield.segments if other_layer == layer])
        assert _uncovered(segment, metal[layer] - metal[layer].interacting(own)) == {}, f"{layer} {segment}"
    tile.write_gds(tmp_path / "detour.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "detour.gds"))
    assert layout.top_cell().property(SHIELD_ATTRIBUTE).startswith("gatra_shield=MID VSS Metal2:")
    results = rings.check(tmp_path / "detour.gds")
    assert [(result.kind, result.name, result.passed) for result in results] == [
        ("shield", "MID", True), ("tie", "first", True), ("tie", "second", True)]


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="nokind", width="1u", length="0.5u"), "device kind 'nokind'"),
    (dict(kind="nmos", width="1u", length="0.5u", reach="1.002u"), r"reach=1.002u is off the 5 nm drawing grid"),
    (dict(kind="nmos", width="1u", length="0.5u", shield="yes"), "shield='yes' must be True or False"),
])
def test_detour_bad_input_fails(arguments, message):
    with pytest.raises(kit.KitError, match=message):
        detour.detour(layout=kit.new_layout(), **arguments)


# CHANNEL ROUTER: SHIELDS AND PAIRS

def _mirrored(name):
    """Two one-pin nets on the tracks of one pair of straps below the channel, a quiet net beside them,
    and a two-pin pair whose second pin sits higher than the first's partner."""
    tile = _tile(name)
    nets = {
        "P": [_pin(tile, "P", "Metal3", db.Box(0, 1000, 12000, 1200))],
        "N": [_pin(tile, "N", "Metal3", db.Box(0, 590, 12000, 790))],
        "Q": [_pin(tile, "Q", "Metal2", db.Box(14000, 0, 16000, 620))],
        "X": [_pin(tile, "X", "Metal2", db.Box(-9000, 3000, -7000, 3620)),
              _pin(tile, "X", "Metal2", db.Box(-5000, 20000, -3000, 20620))],
        "Y": [_pin(tile, "Y", "Metal2", db.Box(19000, 3000, 21000, 3620)),
              _pin(tile, "Y", "Metal2", db.Box(15000, 20000, 17000, 20620))],
    }
    return tile, nets


def _channel(tile, nets, shields=(), pairs=()):
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    for net in shields:
        router.shield(net, "Q")
    for pair in pairs:
        router.pair(*pair)
    router.route()
    return router


def test_channel_pair_mirrors_and_matches_length():
    tile, nets = _mirrored("channel_pair")
    router = _channel(tile, nets, pairs=[("P", "N"), ("X", "Y")])
    assert router.heights["P"] == router.heights["N"]
    vias = {net: sorted(box.center().x for owner, layer, box in router.drawn if owner == net and layer == "Via4")
            for net in ("P", "N", "X", "Y")}
    assert vias["P"][0] + vias["N"][0] == 12000
    assert [a + b for a, b in zip(vias["X"], reversed(vias["Y"]))] == [12000, 12000]
    assert router.length("P") == router.length("N") and router.length("X") == router.length("Y")
    assert _spaced(router, nets) == []


def test_channel_shield_is_recorded_and_closed(tmp_path):
    tile, nets = _mirrored("channel_shield")
    router = _channel(tile, nets, shields=["P", "N"], pairs=[("P", "N")])
    assert sorted(shield.net for shield in tile.shields) == ["N", "P"]
    tile.ports = ["P", "N", "Q"]
    tile.pins = {port: [pin for pin in nets[port]] for port in tile.ports}
    path = tile.write_gds(tmp_path / "shield.gds")
    results = [result for result in rings.check(path) if result.kind == "shield"]
    assert len(results) == 2 and all(result.passed for result in results)
    assert router.length("P") == router.length("N")


def test_channel_shield_needs_one_pin():
    tile, nets = _mirrored("channel_shield_bad")
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    with pytest.raises(route.RouteError, match="net X has 2 pins; only a net of one pin can be shielded"):
        router.shield("X", "Q")
    with pytest.raises(route.RouteError, match="unknown to the router"):
        router.shield("P", "NOQUIET")
    with pytest.raises(route.RouteError, match="cannot shield itself"):
        router.shield("Q", "Q")


def test_channel_pair_needs_as_many_pins():
    tile, nets = _mirrored("channel_pair_bad")
    router = route.Router(tile, CHANNEL)
    for net, pins in nets.items():
        router.add(net, pins)
    with pytest.raises(route.RouteError, match="cannot be paired"):
        router.pair("P", "X")
    router.pair("P", "N")
    with pytest.raises(route.RouteError, match="already in a pair"):
        router.pair("N", "Q")


# FILLS AFTER ROUTING
def _filled(boxes, other=None):
    layout = kit.new_layout()
    tile = Tile("fills", layout, ["A"])
    router = route.GridRouter(tile, area=db.Box(-5000, -5000, 30000, 50000))
    if other:
        tile.box("Metal3", db.Box(*other))
        router = route.GridRouter(tile, area=db.Box(-5000, -5000, 30000, 50000))
    for box in boxes:
        router._draw("VSS", "Metal3", db.Box(*box))
    router.fill_notches()
    return db.Region(tile.cell.shapes(kit.layer(layout, "Metal3"))).merged()


def test_fill_closes_a_notch_of_one_net():
    # a shield cap 235 nm from a plate of the same net, beside its rail
    region = _filled([(12900, 42185, 13100, 44645), (11855, 44400, 13145, 44600), (13380, 43355, 22000, 44645)])
    assert region.space_check(route.GRID_METAL_SPACE).count() == 0
    assert region.count() == 1


def test_fill_leaves_a_legal_gap():
    region = _filled([(0, 0, 200, 2000), (440, 0, 640, 2000)])
    assert region.count() == 2


def test_fill_next_to_another_net_fails():
    with pytest.raises(route.RouteError, match="no fill can close"):
        _filled([(0, 0, 200, 2000), (300, 0, 500, 2000)], other=(0, 2150, 500, 2500))
