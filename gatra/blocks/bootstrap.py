"""Bootstrapped NMOS input switch of the MDAC, closed while CK is high.

While CK is low, charge and ground hold the boost capacitor at VDD between BOOT and BASE, and GATE is
pulled to VSS through protect, whose gate at VDD keeps the boosted gate's voltage off discharge.
While CK is high, lift joins BOOT to GATE and follow joins BASE to IN, so GATE sits 0.82 VDD to 0.86 VDD
above the input. start pulls CTRL to BASE to open lift, and sense then holds it there.
"""
import klayout.db as db

from gatra import kit, route
from gatra.blocks import netlist
from gatra.primitives import caps, mos, rings
from gatra.tile import Pin, Ring, Tile, cached

R = kit.RULES

NAME = "bootstrap"
PORTS = ("IN", "OUT", "CK", "CKB", "VDD", "VSS")

# SIZING
SWITCH = dict(kind="nmos", width="8u", length="0.13u", fingers=4)  # 90 to 240 ohm over corners and input
BOOST = "12u"  # side of the boost cap_cmim, about 220 fF
BALLAST = "6u"  # side of the cap_cmim from BASE to VSS, about 55 fF

# NETLIST
# name: (generator, arguments, {tile port: net})
DEVICES = {
    "switch": (mos.mos, SWITCH, dict(D="OUT", G="GATE", S="IN", B="VSS")),
    # boost capacitor and its charging path
    "boost": (caps.mim, dict(width=BOOST, length=BOOST), dict(PLUS="BOOT", MINUS="BASE")),
    "charge": (mos.mos, dict(kind="pmos", width="2u", length="0.13u", fingers=1),
               dict(D="BOOT", G="GATE", S="VDD", B="BOOT")),
    "ground": (mos.mos, dict(kind="nmos", width="2u", length="0.13u", fingers=1),
               dict(D="BASE", G="CKB", S="VSS", B="VSS")),
    # BASE floats from CKB's fall until follow conducts, while lift charges GATE from BOOT. The
    # ballast keeps that dip of BASE small, which would otherwise add to VGS of start and VDS of hold.
    "ballast": (caps.mim, dict(width=BALLAST, length=BALLAST), dict(PLUS="BASE", MINUS="VSS")),
    # turn-on
    "lift": (mos.mos, dict(kind="pmos", width="4u", length="0.13u", fingers=2),
             dict(D="GATE", G="CTRL", S="BOOT", B="BOOT")),
    "follow": (mos.mos, dict(kind="nmos", width="4u", length="0.13u", fingers=2),
               dict(D="BASE", G="GATE", S="IN", B="VSS")),
    "start": (mos.mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1),
              dict(D="CTRL", G="CK", S="BASE", B="VSS")),
    "sense": (mos.mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1),
              dict(D="CTRL", G="GATE", S="BASE", B="VSS")),
    "hold": (mos.mos, dict(kind="pmos", width="1u", length="0.13u", fingers=1),
             dict(D="CTRL", G="CK", S="VDD", B="VDD")),
    # turn-off
    # The drain of protect carries the boosted gate, up to 2.0 V at ff, which is more than thin oxide
    # takes. Its length of 0.6 um is the least for which the specification rates thick oxide to 3.3 V.
    "protect": (mos.mos, dict(kind="hv_nmos", width="2u", length="0.6u", fingers=1),
                dict(D="GATE", G="VDD", S="MID", B="VSS")),
    "discharge": (mos.mos, dict(kind="nmos", width="2u", length="0.13u", fingers=1),
                  dict(D="MID", G="CKB", S="VSS", B="VSS")),
}


def nets():
    """{net: [(device, tile port)]}, in the order of DEVICES."""
    return netlist.nets(DEVICES)


def tiles(layout=None, overrides=None):
    """{device: Tile} for every device of the netlist, drawn into layout."""
    return netlist.tiles(DEVICES, layout, overrides)


def subcircuit(made):
    """The schematic subcircuit of the switch from the netlist description."""
    return netlist.subcircuit(NAME, PORTS, DEVICES, made)


def spice(layout=None):
    """The device subcircuits followed by subcircuit(), ready to include in a deck."""
    made = tiles(layout)
    devices = {tile.name: tile.spice.strip() + "\n" for tile in made.values()}
    return "\n".join(list(devices.values()) + [subcircuit(made)])


# LAYOUT
WIDTH = 25000  # three cells sit side by side under the 75 um capacitor array
GAP = 500  # between device tiles in a ring
RING_GAP = 600  # between the outer diffusions of neighbouring rings
CLEARANCE = 300  # device box to its ring's diffusion, at least
PAD = 600  # Metal4 port pads
LAYOUT_CHOICES = dict({device: {"tap": False} for device, (generator, _, _) in DEVICES.items() if generator is mos.mos},
                      boost={"down": "Metal4"}, ballast={"down": "Metal4"})
# Ring blocks: (devices, left to right; rotation; ntap net of a well ring or None)
BLOCKS = {
    "signal": (["follow", "switch"], 180, None),
    "gate": (["sense", "protect", "discharge"], 0, None),
    "boot": (["lift", "charge"], 0, "BOOT"),
    "base": (["ground", "start"], 0, None),
    "hold": (["hold"], 0, "VDD"),
}
# Routing order, GATE first so that it takes the shortest paths
ROUTED = ("GATE", "OUT", "IN", "BOOT", "BASE", "CTRL", "MID", "CK", "CKB", "VDD", "VSS")


def build(layout=None):
    """The switch's layout, routed on Metal2 to Metal4, with the schematic of subcircuit() as its spice."""
    return cached(layout, NAME, _build)


def _build(layout, name):
    made = tiles(layout, overrides=LAYOUT_CHOICES)
    top = Tile(name, layout, PORTS)
    size = {device: tile.bbox for device, tile in made.items()}

    def put(device, left, bottom, rotation=0):
        """Places a device with its turned bounding box at (left, bottom)."""
        box = size[device].transformed(db.Trans(rotation // 90, False, 0, 0))
        top.place(made[device], left - box.left, bottom - box.bottom, rotation, name=device)
        return box.moved(db.Vector(left - box.left, bottom - box.bottom))

    # CAPACITORS
    # The ballast sits in the lower left corner and the boost capacitor above it, so that the right
    # part of the cell keeps Metal5 free for the wiring above. Both keep TM1.b and M5.e apart.
    ballast = put("ballast", 0, 0)
    plates = {device: _region(made[device], "TopMetal1").bbox() for device in ("ballast", "boost")}
    lower = plates["ballast"].moved(db.Vector(ballast.left - size["ballast"].left, ballast.bottom - size["ballast"].bottom))
    bottom = max(lower.top + R["topmetal1_space"] - (plates["boost"].bottom - size["boost"].bottom),
                 ballast.top + R["metal_wide_space"])
    boost = put("boost", 0, _up(bottom))
    height = boost.top

    # RING BLOCKS
    edge = 100  # ring diffusion to the cell's edge, which keeps the ptap's pSD inside
    blocks = {}
    blocks["signal"] = _block(top, made, size, "signal", db.Point(WIDTH - edge, height - edge), "top_right")
    blocks["gate"] = _block(top, made, size, "gate", db.Point(WIDTH - edge, blocks["signal"].bottom - RING_GAP), "top_right")
    beside = min(blocks["signal"].left, blocks["gate"].left) - RING_GAP
    blocks["boot"] = _block(top, made, size, "boot", db.Point(beside, height - edge), "top_right")
    blocks["hold"] = _block(top, made, size, "hold", db.Point(WIDTH - edge, edge), "bottom_right")
    blocks["base"] = _block(top, made, size, "base", db.Point(blocks["hold"].left - RING_GAP, edge), "bottom_right")

    # PORT PADS
    pads = {}
    switch, follow = (top.child_pins(top.instances[device], "D")[0].box for device in ("switch", "follow"))
    pads["OUT"] = _pad(switch.center().x, height - PAD // 2)
    pads["IN"] = _pad(follow.center().x, height - PAD // 2)
    base = blocks["base"]
    pads["CK"] = _pad(base.left - 3 * PAD, PAD // 2)
    pads["CKB"] = _pad(base.left - 5 * PAD, PAD // 2)
    pads["VDD"] = _pad(blocks["hold"].center().x, PAD // 2)
    pads["VSS"] = _pad(base.center().x, PAD // 2)
    for port, box in pads.items():
        top.box("Metal4", box)
        top.add_pin(port, "Metal4", box)

    # RING TAPS LIFTED
    lifted = {}
    for instance, ring in _rings(top):
        strip = top.child_pins(instance, ring.ports[0])[0].box
        pad = route.via_stack(top, "Metal1", "Metal2", db.Point(_down(strip.center().x), _down(strip.center().y)))["Metal2"]
        lifted.setdefault(ring.ports[0], []).append(Pin(ring.ports[0], "Metal2", pad))

    # ROUTING
    router = route.GridRouter(top, area=db.Box(0, 0, WIDTH, height), metals=("Metal2", "Metal3", "Metal4"))
    members = nets()
    for net in ROUTED:
        pins = [_device_pin(top, device, port) for device, port in members[net] if port != "B"]
        pins += lifted.get(net, [])
        if net in pads:
            pins.append(Pin(net, "Metal4", pads[net]))
        router.route(net, pins)
    router.widen()

    # BULK TIES
    for device, (_, _, pins) in DEVICES.items():
        if "B" in pins:
            top.tie(device, {"B": pins["B"]})

    # The rings hold no device, so the schematic leaves them out.
    for instance, ring in _rings(top):
        if ring in top.children:
            top.children.remove(ring)
    top.spice = subcircuit(made)
    return top


def _up(value):
    return -(-value // R["grid"]) * R["grid"]


def _down(value):
    return value // R["grid"] * R["grid"]


def _region(tile, layer):
    return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, layer)))


def _pad(x, y):
    x, y = _down(x), _down(y)
    return db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def _rings(top):
    """(instance, ring tile) of every ring placed in top."""
    found = []
    for record in top.rings:
        instance = top.instances[record.name]
        ring = next(child for child in top.children if child.cell.cell_index() == instance.cell_index)
        found.append((instance, ring))
    return found


def _device_pin(top, device, port):
    pins = top.child_pins(top.instances[device], port)
    return next((pin for pin in pins if pin.layer == "Metal4"), pins[0])


def _block(top, made, size, key, corner, align):
    """Places a block's devices in a row inside their rings, with the outer ring's diffusion at corner."""
    devices, rotation, well = BLOCKS[key]
    left = 0
    for device in devices:
        box = size[device].transformed(db.Trans(rotation // 90, False, 0, 0))
        top.place(made[device], left - box.left, -box.bottom, rotation, name=device)
        left += box.width() + GAP
    inner = rings.outward(_box(top, devices))
    kind = "ntap" if well else "ptap"
    clearance = max(CLEARANCE, rings.least_clearance(top, devices, kind, "fill")[0])
    reach = clearance + rings.STRIP + (rings.RING_GAP + rings.STRIP if well else 0)
    outer = inner.enlarged(reach, reach)
    x = corner.x - (outer.right if align.endswith("right") else outer.left)
    y = corner.y - (outer.top if align.startswith("top") else outer.bottom)
    for device in devices:
        top.instances[device].transform(db.Trans(x, y))
    if well:
        _well_rings(top, key, devices, well, clearance)
    else:
        rings.guard(top, devices, "ptap", "VSS", clearance, name=f"{key}_ptap")
    return outer.moved(db.Vector(x, y))


def _box(top, devices):
    box = db.Box()
    for device in devices:
        box += top.instances[device].bbox()
    return box


def _well_rings(top, key, devices, net, clearance):
    """An ntap ring on net, whose n-well fills its inside, within a ptap ring on VSS.

    rings.double_guard takes only a port of the tile as the ring's net, and BOOT is internal, so the
    rings are drawn and recorded here in the same way.
    """
    inner = rings.guard_ring("ntap", _box(top, devices), net, clearance, layout=top.layout, well="fill")
    top.place(inner, 0, 0, name=f"{key}_ntap")
    diffusion = _region(inner, "Activ").bbox()
    top.add_ring(Ring(f"{key}_ntap", "ntap", net, diffusion, list(devices)))
    outer = rings.guard_ring("ptap", diffusion, "VSS", rings.RING_GAP, layout=top.layout)
    top.place(outer, 0, 0, name=f"{key}_ptap")
    top.add_ring(Ring(f"{key}_ptap", "ptap", "VSS", _region(outer, "Activ").bbox(), list(devices)))
