import klayout.db as db

from gatra import kit
from gatra.tile import Ring, Tile, cached, length_name

R = kit.RULES

STRIP = 300  # tap diffusion width: Cont plus Cnt.c on both sides
PITCH = R["cont_size"] + 200  # Cont pitch along a tap, with room over Cnt.b
KINDS = ("ptap", "ntap")
WELLS = ("fill", "ring")
RING_GAP = R["nwell_enclosure_nactiv"] + R["nwell_space_pactiv"]  # ntap to ptap diffusion of a double ring, NW.e + NW.f

# Least inside of a ring, so that the hole in each drawn layer keeps its space rule
LEAST_INSIDE = {
    "ptap": (R["psd_enclosure"] * 2 + R["psd_space"], "pSD.b"),
    ("ntap", "fill"): (R["activ_space"], "Act.b"),
    ("ntap", "ring"): (R["nwell_enclosure_nactiv"] * 2 + R["nwell_space"], "NW.b"),
}


def _contacts(tile, box):
    """A row of contacts along the long side of box, centred."""
    cont = R["cont_size"]
    along = box.width() >= box.height()
    length = box.width() if along else box.height()
    count = max(1, (length - 2 * R["cont_activ_enclosure"] - cont) // PITCH + 1)
    start = (length - (count - 1) * PITCH - cont) // 2
    start -= start % R["grid"]
    for index in range(count):
        offset = start + index * PITCH
        if along:
            x, y = box.left + offset, _grid(box.center().y - cont // 2)
        else:
            x, y = _grid(box.center().x - cont // 2), box.bottom + offset
        tile.box("Cont", db.Box(x, y, x + cont, y + cont))


def _grid(value):
    return value // R["grid"] * R["grid"]


def outward(box):
    """box grown outward to the drawing grid on every side."""
    grid = R["grid"]
    return db.Box(box.left // grid * grid, box.bottom // grid * grid,
                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def tap_strip(tile, kind, box):
    """A straight tap: diffusion box with a row of contacts and Metal1 over it, in pSD for a ptap.

    An ntap needs n-well around it by NW.e, which the caller draws with the well it ties.
    """
    if kind not in KINDS:
        raise kit.KitError(f"tap kind {kind!r} is not one of {', '.join(KINDS)}")
    if min(box.width(), box.height()) < STRIP:
        raise kit.KitError(f"tap {box} is narrower than {STRIP} nm")
    tile.box("Activ", box)
    tile.box("Metal1", box)
    if kind == "ptap":
        tile.box("pSD", box.enlarged(R["psd_enclosure"], R["psd_enclosure"]))
    _contacts(tile, box)


def _clearance(clearance):
    if isinstance(clearance, str):
        return 0 if kit.parse_value(clearance) == 0 else kit.size("clearance", clearance)
    if isinstance(clearance, bool) or not isinstance(clearance, int) or clearance < 0 or clearance % R["grid"]:
        raise kit.KitError(f"clearance={clearance!r} must be a whole number of nm on the {R['grid']} nm grid")
    return clearance


def _ring_contacts(tile, outer):
    """Contacts on the middle line of the strip: one in every corner and evenly spaced between them."""
    cont = R["cont_size"]
    inset = (STRIP - cont) // 2
    low_x, high_x = outer.left + inset, outer.right - inset - cont
    low_y, high_y = outer.bottom + inset, outer.top - inset - cont

    def spread(low, high):
        steps = max(1, (high - low) // PITCH)
        return [low + _grid((high - low) * index // steps) for index in range(steps)] + [high]

    spots = set()
    for x in spread(low_x, high_x):
        spots.update({(x, low_y), (x, high_y)})
    for y in spread(low_y, high_y):
        spots.update({(low_x, y), (high_x, y)})
    for x, y in sorted(spots):
        tile.box("Cont", db.Box(x, y, x + cont, y + cont))


def guard_ring(kind, inner_box, net, clearance=500, layout=None, well="fill"):
    """A closed ptap (substrate) or ntap (n-well) ring around inner_box (dbu), tied to port net on Metal1.

    The ring's diffusion starts clearance (dbu, or a size such as "0.5u") outside inner_box grown to
    the grid, and carries contacts in its four corners and along all four sides. With well="fill" an
    ntap ring fills its whole inside with n-well, which merges with the wells of the PMOS devices placed
    there; with well="ring" the n-well is a band under the ring only, for NMOS devices inside.
    """
    if kind not in KINDS:
        raise kit.KitError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if well not in WELLS:
        raise kit.KitError(f"ring well {well!r} is not one of {', '.join(WELLS)}")
    if not isinstance(inner_box, db.Box) or inner_box.empty():
        raise kit.KitError(f"ring needs a non-empty db.Box to enclose, not {inner_box!r}")
    if not net or not isinstance(net, str) or any(character in net for character in " ,;=:"):
        raise kit.KitError(f"ring needs a net name without spaces or separators, not {net!r}")
    clearance = _clearance(clearance)
    inner = outward(inner_box).enlarged(clearance, clearance)
    least, rule = LEAST_INSIDE[kind if kind == "ptap" else (kind, well)]
    if min(inner.width(), inner.height()) < least:
        raise kit.KitError(f"ring inside {inner.width()} x {inner.height()} nm (box {inner_box} with clearance={clearance}) "
                           f"is under the {kit.length_text(least)} least value of rule {rule}")
    outer = inner.enlarged(STRIP, STRIP)
    name = f"ring_{kind}_{net}_{inner_box.left}_{inner_box.bottom}_{inner_box.right}_{inner_box.top}_c{clearance}"
    name = name.replace("-", "m") + ("_wring" if kind == "ntap" and well == "ring" else "")

    def build(layout, name):
        tile = Tile(name, layout, [net], f".subckt {name} {net}\n.ends {name}\n")
        loop = db.Region(outer) - db.Region(inner)
        tile.shapes("Activ").insert(loop)
        tile.shapes("Metal1").insert(loop)
        if kind == "ptap":
            grown = db.Region(outer.enlarged(R["psd_enclosure"], R["psd_enclosure"]))
            tile.shapes("pSD").insert(grown - db.Region(inner.enlarged(-R["psd_enclosure"], -R["psd_enclosure"])))
        else:
            grown = db.Region(outer.enlarged(R["nwell_enclosure_nactiv"], R["nwell_enclosure_nactiv"]))
            if well == "ring":
                shrunk = inner.enlarged(-R["nwell_enclosure_nactiv"], -R["nwell_enclosure_nactiv"])
                grown -= db.Region(shrunk)
            tile.shapes("NWell").insert(grown)
        _ring_contacts(tile, outer)
        tile.add_pin(net, "Metal1", db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        return tile

    return cached(layout, name, build)


# RINGS AROUND PLACED TILES
def _bulk_kinds(tile, seen=None):
    seen = set() if seen is None else seen
    if id(tile) in seen:
        return set()
    seen.add(id(tile))
    kinds = {tile.bulk[1]} if tile.bulk else set()
    for child in tile.children:
        kinds |= _bulk_kinds(child, seen)
    return kinds


def _guarded_box(tile, instances):
    if isinstance(instances, str) or not instances:
        raise kit.KitError(f"tile {tile.name}: a ring needs a list of instance names to enclose, not {instances!r}")
    missing = [name for name in instances if name not in tile.instances]
    if missing:
        raise kit.KitError(f"tile {tile.name} has no instance {', '.join(missing)} to enclose in a ring")
    box = db.Box()
    for name in instances:
        box += tile.instances[name].bbox()
    if box.empty() or box.area() == 0:
        raise kit.KitError(f"tile {tile.name}: instances {', '.join(instances)} are empty, so the ring has no box to enclose")
    return box


def _child(tile, instance):
    return next(child for child in tile.children if child.cell.cell_index() == instance.cell_index)


# LEAST CLEARANCE
# What a ring draws inside its diffusion (dbu inward): the ptap ring's pSD by pSD.c1, the n-well band by NW.e.
REACH = {"Activ": 0, "Metal1": 0, "pSD": R["psd_enclosure"], "NWell": R["nwell_enclosure_nactiv"]}

# (ring layer, content layer, space, rule) for each ring; a content layer is a drawn layer or one of the derived
# layers of _contents. A wide Metal1 line takes M1.e instead of M1.b.
SPACES = {
    "all": [
        ("Activ", "Activ", R["activ_space"], "Act.b"),
        ("Activ", "ThickGateOx", R["thick_activ_space"], "TGO.b"),
        ("Activ", "GatPoly", R["poly_activ_space"], "Gat.d"),
        ("Activ", "Cont", R["cont_poly_activ_space"], "Cnt.e"),
        ("Metal1", "Metal1", R["metal1_space"], "M1.b"),
        ("Metal1", "Metal1_wide", R["metal1_wide_space"], "M1.e"),
    ],
    "ptap": [
        ("pSD", "nplus", R["psd_space_nactiv"], "pSD.d"),
        ("pSD", "ngate", R["psd_space_ngate"], "pSD.j"),
        ("pSD", "ngate_thick", R["psd_space_ngate_thick"], "pSD.j1"),
        ("pSD", "pSD", R["psd_space"], "pSD.b"),
        ("Activ", "NWell", R["nwell_space_pactiv"], "NW.f"),
    ],
    ("ntap", "fill"): [
        ("Activ", "pSD", R["psd_space_nactiv"], "pSD.d"),
    ],
    ("ntap", "ring"): [
        ("Activ", "pSD", R["psd_space_nactiv"], "pSD.d"),
        ("NWell", "nplus_outside", R["nwell_space_nactiv"], "NW.d"),
        ("NWell", "nplus_thick", R["nwell_space_nactiv_thick"], "NW.d1"),
        ("NWell", "ptie", R["nwell_space_pactiv"], "NW.f"),
        ("NWell", "NWell", R["nwell_space"], "NW.b"),
    ],
}


def _contents(tile, instances):
    """{layer: region} of the named instances in tile coordinates, with the derived layers that SPACES names."""
    layers = {}
    for name in ("Activ", "pSD", "NWell", "GatPoly", "Metal1", "Cont", "ThickGateOx"):
        region = db.Region()
        for instance_name in instances:
            instance = tile.instances[instance_name]
            child = _child(tile, instance)
            region += db.Region(child.cell.begin_shapes_rec(kit.layer(tile.layout, name))).transformed(instance.cplx_trans)
        layers[name] = region.merged()
    # Lines wider than 0.3 um (M1.e): what survives a shrink by just over half of that
    half = 150 + 1
    layers["Metal1_wide"] = layers["Metal1"].sized(-half).sized(half) & layers["Metal1"]
    layers["nplus"] = layers["Activ"] - layers["pSD"]
    layers["ngate"] = (layers["GatPoly"] & layers["Activ"]) - layers["pSD"]
    layers["nplus_outside"] = layers["nplus"] - layers["NWell"]
    layers["ngate_thick"] = layers["ngate"] & layers["ThickGateOx"]
    layers["nplus_thick"] = layers["nplus_outside"] & layers["ThickGateOx"]
    layers["ptie"] = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    return layers


def least_clearance(tile, instances, kind, well="fill"):
    """(dbu, rule): the least clearance at which a kind ring around the named instances keeps every space rule.

    The ring's diffusion starts clearance outside the instances' box grown to the grid, and what it draws inside
    (REACH) must keep the space of SPACES to the nearest content shape on each side.
    """
    box = outward(_guarded_box(tile, instances))
    layers = _contents(tile, instances)
    least, rule = 0, None
    for ring_layer, content, space, name in SPACES["all"] + SPACES[kind if kind == "ptap" else (kind, well)]:
        if layers[content].is_empty():
            continue
        found = layers[content].bbox()
        inset = min(found.left - box.left, found.bottom - box.bottom, box.right - found.right, box.top - found.top)
        needed = space + REACH[ring_layer] - inset
        if needed > least:
            least, rule = needed, name
    return -(-least // R["grid"]) * R["grid"], rule


def guard(tile, instances, kind, net, clearance="0.5u", name=None, well=None):
    """Places a kind ring tied to port net of tile around the named instances, and records it.

    The ring is an instance of its own (name, by default ring_KIND_NET) at the origin. For an ntap ring
    well=None fills the inside with n-well unless a guarded instance holds a ptap-bulk device, which
    takes a band of n-well under the ring instead. Returns the ring's tile.
    """
    if kind not in KINDS:
        raise kit.KitError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if net not in tile.ports:
        raise kit.KitError(f"ring net {net!r} is no port of tile {tile.name} (ports {' '.join(tile.ports)})")
    box = _guarded_box(tile, instances)
    name = name or f"ring_{kind}_{net}"
    if name in tile.instances:
        raise kit.KitError(f"tile {tile.name} already has an instance {name}")
    inside = set()
    for instance in instances:
        inside |= _bulk_kinds(_child(tile, tile.instances[instance]))
    if well is None:
        well = "ring" if kind == "ntap" and "ptap" in inside else "fill"
    elif kind == "ntap" and well == "fill" and "ptap" in inside:
        raise kit.KitError(f"ring {name}: an n-well filled ring would take in the ptap-bulk devices of {', '.join(instances)}")
    spacing = _clearance(clearance)
    least, rule = least_clearance(tile, instances, kind, well)
    if spacing < least:
        raise kit.KitError(f"clearance={kit.length_text(spacing)} of ring {name} around {', '.join(instances)} is under "
                           f"the {kit.length_text(least)} least value of rule {rule}")
    ring = guard_ring(kind, box, net, spacing, layout=tile.layout, well=well)
    tile.place(ring, 0, 0, name=name)
    diffusion = db.Region(ring.cell.begin_shapes_rec(kit.layer(tile.layout, "Activ")))
    tile.add_ring(Ring(name, kind, net, diffusion.bbox(), list(instances)))
    return ring


def double_guard(tile, instances, ntap_net, ptap_net, clearance="0.5u", gap=None, name="guard", well=None):
    """An ntap ring around the named instances and a ptap ring around it, each placed and recorded.

    The rings are instances name_ntap and name_ptap. gap is the space from the ntap to the ptap diffusion,
    at least NW.e + NW.f (the default). Returns (ntap ring, ptap ring).
    """
    gap = RING_GAP if gap is None else _clearance(gap)
    for net in (ntap_net, ptap_net):
        if net not in tile.ports:
            raise kit.KitError(f"ring net {net!r} is no port of tile {tile.name} (ports {' '.join(tile.ports)})")
    for side in ("ntap", "ptap"):
        if f"{name}_{side}" in tile.instances:
            raise kit.KitError(f"tile {tile.name} already has an instance {name}_{side}")
    if gap < RING_GAP:
        raise kit.KitError(f"gap={kit.length_text(gap)} is under the {kit.length_text(RING_GAP)} least value "
                           "of rules NW.e + NW.f")
    inner = guard(tile, instances, "ntap", ntap_net, clearance, name=f"{name}_ntap", well=well)
    box = db.Region(inner.cell.begin_shapes_rec(kit.layer(tile.layout, "Activ"))).bbox()
    outer = guard_ring("ptap", box, ptap_net, gap, layout=tile.layout)
    tile.place(outer, 0, 0, name=f"{name}_ptap")
    ring_box = db.Region(outer.cell.begin_shapes_rec(kit.layer(tile.layout, "Activ"))).bbox()
    tile.add_ring(Ring(f"{name}_ptap", "ptap", ptap_net, ring_box, list(instances)))
    return inner, outer


# A DEVICE IN ITS RINGS
def guarded_mos(kind, width, length, fingers=1, double=False, clearance="0.5u", layout=None):
    """One MOS device of any kind of mos.MODELS without a tap of its own, tied by the ring around it.

    An nmos sits in a ptap ring and a pmos in an ntap ring, both on port B. With double=True the ring is
    an ntap ring inside a ptap ring: for an nmos the ntap ring is port NW, for a pmos the ptap ring is
    port SUB. Ports D G S B, then NW or SUB.
    """
    from gatra.primitives import mos

    mos.check_kind(kind, mos.MODELS)
    device = mos.mos(kind, width, length, fingers, tap=False, layout=layout)
    spacing = _clearance(clearance)
    bulk = mos.BULKS[kind]
    extra = {"ptap": "NW", "ntap": "SUB"}[bulk] if double else None
    name = f"guarded_{kind}_w{length_name(width)}_l{length_name(length)}_f{fingers}_c{spacing}" + ("_double" if double else "")
    ports = ["D", "G", "S", "B"] + ([extra] if extra else [])

    def build(layout, name):
        tile = Tile(name, layout, ports,
                    f".subckt {name} {' '.join(ports)}\nXdevice D G S B {device.name}\n.ends {name}\n")
        placed = tile.place(device, 0, 0, name="device")
        tile.tie("device", {"B": "B"})
        for port in ("D", "G", "S"):
            tile.add_pin(port, tile.child_pins(placed, port)[0].layer, tile.child_pins(placed, port)[0].box)
        if not double:
            made = [guard(tile, ["device"], bulk, "B", spacing, name="ring")]
        elif bulk == "ptap":
            made = double_guard(tile, ["device"], "NW", "B", spacing, name="ring")
        else:
            made = double_guard(tile, ["device"], "B", "SUB", spacing, name="ring")
        for ring in made:
            tile.add_pin(ring.ports[0], "Metal1", ring.pins[ring.ports[0]][0].box)

        # The rings hold no device, so the schematic leaves them out.
        for ring in made:
            tile.children.remove(ring)
        return tile

    return cached(layout, name, build)
