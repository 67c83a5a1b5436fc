import klayout.db as db

from gatra import kit
from gatra.primitives import rings
from gatra.tile import Tap, Tile, cached, length_name

R = kit.RULES
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "hv_nmos": "sg13_hv_nmos", "hv_pmos": "sg13_hv_pmos"}
PCELLS = {"nmos": "nmos", "pmos": "pmos", "hv_nmos": "nmosHV", "hv_pmos": "pmosHV"}
BULKS = {"nmos": "ptap", "pmos": "ntap", "hv_nmos": "ptap", "hv_pmos": "ntap"}
THIN_OXIDE = ("nmos", "pmos")  # the kinds that matched groups and detours take

# least gate length and finger width of each kind, with the rule that sets it
LEAST_LENGTH = {"nmos": (R["poly_width"], "Gat.a"), "pmos": (R["poly_width"], "Gat.a"),
                "hv_nmos": (R["hv_nmos_length"], "Gat.a3"), "hv_pmos": (R["hv_pmos_length"], "Gat.a4")}
# The kit gives 0.3 um as the least width of its thick-oxide devices (nmosHV_minW, pmosHV_minW), which is
# also the narrowest device of the process specification. Narrower fingers pass DRC and LVS, but we keep to it.
LEAST_FINGER = {"nmos": (R["activ_width"], "Act.a"), "pmos": (R["activ_width"], "Act.a"),
                "hv_nmos": (300, "nmosHV_minW of the kit's PCell"), "hv_pmos": (300, "pmosHV_minW of the kit's PCell")}

STRAP = 620  # Metal2 strap height, two Metal3 tracks (Via2 190, space 220, 5 enclosure)
GAP = 240  # between straps, M2.e for lines over 0.39 um
GATE_CONT_LIFT = 205  # Activ top to the gate contact: the gate bar keeps M1.b to the drain columns
TAP_GAP = 400  # Metal1 of the lowest strap column to the tap strip


def check_kind(kind, kinds=THIN_OXIDE):
    if kind in kinds:
        return
    if kind in MODELS:
        raise kit.KitError(f"device kind {kind!r} is not one of {', '.join(kinds)}: thick-oxide devices are "
                           "drawn only on their own (mos, guarded_mos)")
    raise kit.KitError(f"device kind {kind!r} is not one of {', '.join(kinds)}")


def finger_width(width, fingers, kind="nmos"):
    """Width of one finger in dbu; the PCell draws no contacts on fingers under 0.3 um off the 10 nm grid."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise kit.KitError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    total = kit.size("width", width)
    if total % fingers or (total // fingers) % 10:
        raise kit.KitError(f"width={width} does not split into {fingers} fingers on the 10 nm grid")
    least, rule = LEAST_FINGER[kind]
    if total // fingers < least:
        raise kit.KitError(f"width={width} gives fingers of {total // fingers} nm, under the "
                           f"{least} nm least width of rule {rule}")
    return total // fingers


def grid(value):
    """value in dbu moved down to the drawing grid, for the centre of an odd span."""
    return value // R["grid"] * R["grid"]


def mos(kind, width, length, fingers=1, tap=True, layout=None):
    """A fingered MOS device of kind (MODELS) with its gate contacted and its source and drain strapped on Metal2.

    The gates are joined on Metal1 above the device, under the G strap. The source and drain columns run
    down to the S strap and, below it, the D strap. Both straps and G are Metal2, tall enough for two
    Metal3 tracks, so that matched groups can cross them.

    With tap=True the tile holds its own bulk tie along the bottom: a ptap strip in the substrate for an
    nmos, an ntap strip in the device's n-well for a pmos, with pin B on Metal1. A device inside a guard
    ring of the same bulk net is drawn with tap=False; its B port is then tied by the ring, and for a
    pmos the ring's n-well must take in the device's. The thick-oxide kinds keep the kit PCell's
    ThickGateOx, which takes the device only; the tap stays outside it.
    """
    check_kind(kind, MODELS)
    wf = finger_width(width, fingers, kind)
    lg = kit.size("length", length, *LEAST_LENGTH[kind])
    name = f"{kind}_w{length_name(width)}_l{length_name(length)}_f{fingers}" + ("" if tap else "_notap")
    return cached(layout, name, lambda layout, name: _build(layout, name, kind, width, length, fingers, wf, lg, tap))


def _build(layout, name, kind, width, length, fingers, wf, lg, tap):
    model = MODELS[kind]
    ports = ["D", "G", "S", "B"]
    spice = (f".subckt {name} D G S B\n"
             f"XM1 D G S B {model} w={width} l={length} ng={fingers} m=1\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ports, spice)
    device = kit.pcell(layout, PCELLS[kind], w=kit.length_text(wf * fingers), l=length, ng=str(fingers))
    tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    metal1 = db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    poly = db.Region(device.begin_shapes_rec(kit.layer(layout, "GatPoly"))).merged()
    top = db.Region(device.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().top
    columns = sorted((box for box in (polygon.bbox() for polygon in metal1.each()) if box.bottom < top and box.top > 0),
                     key=lambda box: box.left)
    gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda box: box.left)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise kit.KitError(f"{kind} PCell gave {len(columns)} contact columns and {len(gates)} gates for {fingers} fingers")
    left = columns[0].left - 105 - R["via_endcap"]
    right = columns[-1].right + 105 + R["via_endcap"]

    # GATE CONTACTS
    contact_bottom = top + GATE_CONT_LIFT
    cont = R["cont_size"]
    reach = R["via_size"] // 2 + R["via_endcap"] + 5  # also gives one gate the M1.d area
    middles = [grid(gate.center().x) for gate in gates]  # a gate of odd length has its centre on a half step
    bar = db.Box(middles[0] - reach, top + R["metal1_space"], middles[-1] + reach, top + R["metal1_space"] + 300)
    pad_half = (cont + 2 * R["cont_poly_enclosure"]) // 2
    for gate, middle in zip(gates, middles):
        tile.box("GatPoly", db.Box(gate.left, gate.top - 10, gate.right, contact_bottom))
        tile.box("GatPoly", db.Box(min(gate.left, middle - pad_half), contact_bottom - R["cont_poly_enclosure"],
                                   max(gate.right, middle + pad_half), contact_bottom + cont + R["cont_poly_enclosure"]))
        tile.box("Cont", db.Box(middle - cont // 2, contact_bottom, middle + cont // 2, contact_bottom + cont))
    tile.box("Metal1", bar)
    gate_strap = db.Box(left, bar.bottom, right, bar.bottom + STRAP)
    tile.box("Metal2", gate_strap)
    via_y = bar.bottom + 10 + 95
    spaced = _spaced(middles)
    for x in spaced:
        tile.box("Via1", db.Box(x - 95, via_y - 95, x + 95, via_y + 95))
    tile.add_pin("G", "Metal2", gate_strap)

    # SOURCE AND DRAIN STRAPS
    source_strap = db.Box(left, -STRAP, right, 0)
    drain_strap = db.Box(left, -2 * STRAP - GAP, right, -STRAP - GAP)
    for index, column in enumerate(columns):
        strap = source_strap if index % 2 == 0 else drain_strap
        middle = grid(column.center().x)
        tile.box("Metal1", db.Box(middle - 105, strap.bottom, middle + 105, column.bottom + 10))
        centre = strap.center().y
        tile.box("Via1", db.Box(middle - 95, centre - 95, middle + 95, centre + 95))
    tile.box("Metal2", source_strap)
    tile.box("Metal2", drain_strap)
    tile.add_pin("S", "Metal2", source_strap)
    tile.add_pin("D", "Metal2", drain_strap)

    # BULK
    bulk = BULKS[kind]
    if bulk == "ntap":
        well = db.Region(device.begin_shapes_rec(kit.layer(layout, "NWell"))).bbox()
        low = drain_strap.bottom - TAP_GAP - rings.STRIP if tap else drain_strap.bottom
        tile.box("NWell", db.Box(min(well.left, left - 310), low - R["nwell_enclosure_nactiv"],
                                 max(well.right, right + 310), max(well.top, bar.top)))
    tile.set_bulk("B", bulk)
    if tap:
        strip = db.Box(left, drain_strap.bottom - TAP_GAP - rings.STRIP, right, drain_strap.bottom - TAP_GAP)
        rings.tap_strip(tile, bulk, strip)
        tile.add_pin("B", "Metal1", strip)
        tile.add_tap(Tap(bulk, "B", strip))
    return tile


def _spaced(xs):
    """The positions of xs that keep Via1 space (V1.b) from the one kept before."""
    kept = []
    for x in xs:
        if not kept or x - kept[-1] >= R["via_size"] + R["via_space"]:
            kept.append(x)
    return kept
