import klayout.db as db

from gatra import kit, route
from gatra.primitives import mos
from gatra.tile import Pin, Tile, cached, length_name

R = kit.RULES

WALL = 600  # width of the wall on Metal2 to Metal4
GAP = 2500  # device to wall, room for a shielded corridor beside the wall
VIA_STEP = 1000  # between the wall's vias
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def detour(kind, width, length, fingers=1, reach="2u", shield=True, layout=None):
    """Two devices of one kind in a chain, joined around a wall by the grid router.

    The first device's drain (net MID) drives the second device's gate. A wall of the rail net on
    Metal2 to Metal4 stands between them and reaches past both by reach, so MID must go round its end.
    With shield, MID runs between rails of the rail net (VSS for nmos, VDD for pmos) that join the
    wall. Ports IN (first gate), OUT (second drain) and the rail, which also ties sources and bulks.
    """
    mos.check_kind(kind)
    mos.finger_width(width, fingers)
    kit.size("length", length, R["poly_width"], "Gat.a")
    extent = kit.size("reach", reach)
    if not isinstance(shield, bool):
        raise kit.KitError(f"shield={shield!r} must be True or False")
    name = (f"detour_{kind}_w{length_name(width)}_l{length_name(length)}_f{fingers}_r{length_name(reach)}"
            + ("_shield" if shield else ""))
    return cached(layout, name, lambda layout, name: _build(layout, name, kind, width, length, fingers, extent, shield))


def _build(layout, name, kind, width, length, fingers, extent, shield):
    rail = RAILS[kind]
    device = mos.mos(kind, width, length, fingers, layout=layout)
    spice = (f".subckt {name} IN OUT {rail}\n"
             f"Xfirst MID IN {rail} {rail} {device.name}\n"
             f"Xsecond OUT MID {rail} {rail} {device.name}\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ["IN", "OUT", rail], spice)
    box = device.bbox

    # PLACEMENT
    first = tile.place(device, 0, 0, name="first")
    wall_left = box.right + GAP
    second_x = wall_left + WALL + GAP - box.left
    second = tile.place(device, second_x, 0, name="second")
    for instance in ("first", "second"):
        tile.tie(instance, {"B": rail})

    # WALL
    wall = {metal: db.Box(wall_left, box.bottom - extent, wall_left + WALL, box.top + extent)
            for metal in ("Metal2", "Metal3", "Metal4")}
    for metal, shape in wall.items():
        tile.box(metal, shape)
    middle = wall_left + WALL // 2
    half = R["via_size"] // 2
    for y in range(wall["Metal2"].bottom + VIA_STEP // 2, wall["Metal2"].top - VIA_STEP // 4, VIA_STEP):
        for via in ("Via2", "Via3"):
            tile.box(via, db.Box(middle - half, y - half, middle + half, y + half))
    wall_pins = [Pin(rail, metal, shape) for metal, shape in wall.items()]

    # TAPS
    # Each tap strip is lifted to a Metal2 pad that the router can reach.
    pads = []
    for instance in (first, second):
        strip = tile.child_pins(instance, "B")[0].box
        pads.append(route.via_stack(tile, "Metal1", "Metal2", strip.center())["Metal2"])

    # ROUTING
    router = route.GridRouter(tile)
    router.route("MID", tile.child_pins(first, "D")[:1] + tile.child_pins(second, "G")[:1],
                 shield=shield, quiet=rail, quiet_pins=wall_pins)
    router.route(rail, [wall_pins[0]] + tile.child_pins(first, "S")[:1] + tile.child_pins(second, "S")[:1]
                 + [Pin(rail, "Metal2", pad) for pad in pads])

    tile.add_pin("IN", "Metal2", tile.child_pins(first, "G")[0].box)
    tile.add_pin("OUT", "Metal2", tile.child_pins(second, "D")[0].box)
    tile.add_pin(rail, "Metal2", wall["Metal2"])
    return tile
