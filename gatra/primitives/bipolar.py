import klayout.db as db

from gatra import kit
from gatra.primitives import rings
from gatra.tile import Tap, Tile, cached

MODEL = "npn13G2"

# The kit's PCell draws the npn13G2 as a fixed device of one 0.07 um x 0.9 um emitter, which is also
# the only emitter that the kit's LVS extracts as npn13G2, so the unit takes no other size.
UNIT = {"emitters": (1, "the one emitter of the npn13G2 unit (Nx)"),
        "emitter_length": ("0.9u", "the npn13G2 emitter length fixed by the kit's LVS (le)"),
        "emitter_width": ("0.07u", "the npn13G2 emitter width fixed by the kit's LVS (we)")}


def npn(emitters=1, emitter_length="0.9u", emitter_width="0.07u", layout=None):
    """One npn13G2 unit from the kit's PCell, with C and B on Metal1, E on Metal2 and its substrate tie S.

    The PCell's own substrate ring is contacted along its bottom side, where S is pinned on Metal1.
    Larger devices are built from units in parallel.
    """
    given = {"emitters": emitters, "emitter_length": emitter_length, "emitter_width": emitter_width}
    for parameter, (value, rule) in UNIT.items():
        if given[parameter] != value:
            raise kit.KitError(f"{parameter}={given[parameter]!r} is not drawn: npn13G2 takes only "
                               f"{parameter}={value!r}, {rule}")
    # signoff takes a subcircuit whose name starts with the kit's npn13G2 for the kit's own and drops it.
    return cached(layout, "hbt_unit", _build)


def _build(layout, name):
    spice = (f".subckt {name} C B E S\n"
             f"XQ1 C B E S {MODEL} Nx=1 le=0.9u we=0.07u\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ["C", "B", "E", "S"], spice)
    device = kit.pcell(layout, MODEL)
    tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # TERMINALS
    metal1 = sorted((polygon.bbox() for polygon in
                     db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged().each()),
                    key=lambda box: box.center().y)
    metal2 = db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal2"))).merged()
    if len(metal1) != 3 or metal2.count() != 1:
        raise kit.KitError(f"{MODEL} PCell gave {len(metal1)} Metal1 and {metal2.count()} Metal2 shapes, not 3 and 1")
    tile.add_pin("B", "Metal1", metal1[0])
    tile.add_pin("C", "Metal1", metal1[2])
    tile.add_pin("E", "Metal2", metal2.bbox())

    # SUBSTRATE TIE
    # The ring's bottom side is as wide as a tap strip and more, so the strip sits inside it.
    ring = db.Region(device.begin_shapes_rec(kit.layer(layout, "Activ"))).merged()
    outer = max((polygon.bbox() for polygon in ring.each()), key=lambda box: box.width())
    inner = db.Region(outer) - ring
    side = outer.bottom + (inner.bbox().bottom - outer.bottom - rings.STRIP) // 2
    side -= side % kit.RULES["grid"]
    strip = db.Box(inner.bbox().left, side, inner.bbox().right, side + rings.STRIP)
    rings.tap_strip(tile, "ptap", strip)
    tile.add_pin("S", "Metal1", strip)
    tile.set_bulk("S", "ptap")
    tile.add_tap(Tap("ptap", "S", strip))
    return tile
