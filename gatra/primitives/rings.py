import klayout.db as db

from gatra import kit
from gatra.tile import Tile, cached

R = kit.RULES

STRIP = 300  # tap diffusion width: Cont plus Cnt.c on both sides
PITCH = R["cont_size"] + 200  # Cont pitch along a tap, with room over Cnt.b
KINDS = ("ptap", "ntap")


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


def guard_ring(kind, inner_box, net, clearance=500, layout=None):
    """A closed ptap (substrate) or ntap (n-well) ring around inner_box (dbu), tied to port net on Metal1.

    The ring's diffusion starts clearance dbu outside inner_box. An ntap ring fills its whole inside with
    n-well, which merges with the wells of the PMOS devices placed there.
    """
    if kind not in KINDS:
        raise kit.KitError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(inner_box, db.Box) or inner_box.empty():
        raise kit.KitError(f"ring needs a db.Box to enclose, not {inner_box!r}")
    if not net or not isinstance(net, str):
        raise kit.KitError(f"ring needs a net name, not {net!r}")
    if not isinstance(clearance, int) or clearance < 0 or clearance % R["grid"]:
        raise kit.KitError(f"clearance={clearance!r} must be a whole number of nm on the {R['grid']} nm grid")
    inner = outward(inner_box).enlarged(clearance, clearance)
    outer = inner.enlarged(STRIP, STRIP)
    name = f"ring_{kind}_{net}_{inner_box.left}_{inner_box.bottom}_{inner_box.right}_{inner_box.top}_c{clearance}"
    name = name.replace("-", "m")

    def build(layout, name):
        tile = Tile(name, layout, [net], f".subckt {name} {net}\n.ends {name}\n")
        sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        loop = db.Region(outer) - db.Region(inner)
        tile.shapes("Activ").insert(loop)
        tile.shapes("Metal1").insert(loop)
        if kind == "ptap":
            grown = db.Region(outer.enlarged(R["psd_enclosure"], R["psd_enclosure"]))
            tile.shapes("pSD").insert(grown - db.Region(inner.enlarged(-R["psd_enclosure"], -R["psd_enclosure"])))
        else:
            tile.box("NWell", outer.enlarged(R["nwell_enclosure_nactiv"], R["nwell_enclosure_nactiv"]))
        for side in sides[:2]:
            _contacts(tile, side)
        for side in sides[2:]:
            trimmed = db.Box(side.left, side.bottom + R["cont_space"], side.right, side.top - R["cont_space"])
            if trimmed.height() >= R["cont_size"]:
                _contacts(tile, trimmed)
        tile.add_pin(net, "Metal1", sides[0])
        return tile

    return cached(layout, name, build)
