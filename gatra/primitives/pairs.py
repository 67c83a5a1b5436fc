import klayout.db as db

from gatra import kit, route
from gatra.primitives import mos, rings
from gatra.tile import Group, Tap, Tile, cached, length_name

R = kit.RULES

UNIT_GAP = 240  # Metal2 straps of neighbouring units, M2.e
TRACK = 200  # Metal3 track width, M3.a
TRACK_OFFSETS = (105, 515)  # Via2 centres above a strap's bottom: lower and upper track
JOG = 900  # how far a joining Metal4 jog sits outside the row
ROW_GAP = 1000  # from a row's top to the next row's tap strip
COLUMN_PITCH = 620  # Metal4 columns that join rows


def _unit_width(text, parts):
    total = kit.size("width", text)
    if total % parts:
        raise kit.KitError(f"width={text} does not split into {parts} equal units")
    return kit.length_text(total // parts)


def abba_pair(kind, width, length, fingers=2, dummies=0, tap=True, layout=None):
    """Two matched devices A and B in the order A B B A, sharing the source.

    width and fingers are those of each device, which is split into two units of fingers/2.
    dummies units at each end are tied to S. Ports DA DB GA GB S B, all on Metal3 tracks but B (Metal1).
    Groups A and B each hold their two units, on the vertical axis through the row's middle.
    """
    mos.check_kind(kind)
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise kit.KitError(f"an ABBA pair needs an even number of fingers, not {fingers!r}")
    _check_dummies(dummies)
    unit = _unit_width(width, 2)
    name = f"abba_{kind}_w{length_name(width)}_l{length_name(length)}_f{fingers}_d{dummies}" + ("" if tap else "_notap")
    pattern = "X" * dummies + "ABBA" + "X" * dummies
    nets = {"A": ("DA", "GA"), "B": ("DB", "GB")}
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    return cached(layout, name, lambda layout, name: _row(layout, name, kind, unit, length, fingers // 2, pattern, nets, ports, tap))


def common_centroid(kind, width, length, fingers=4, rows=2, dummies=1, tap=True, layout=None):
    """Two matched devices A and B in a 2-D common-centroid array of rows alternating ABBA and BAAB.

    width and fingers are those of each device, split into 2 x rows units of fingers / (2 x rows)
    fingers. dummies units at each end of every row are tied to S. Ports DA DB GA GB S B, as abba_pair.
    Groups A and B each hold their units, on a point axis at the centre of the array.
    """
    mos.check_kind(kind)
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 2 or rows % 2:
        raise kit.KitError(f"rows={rows!r}: a common-centroid array needs an even number of rows, at least 2")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1 or fingers % (2 * rows):
        raise kit.KitError(f"fingers={fingers!r} does not split into the {2 * rows} units of {rows} rows")
    _check_dummies(dummies)
    unit = _unit_width(width, 2 * rows)
    name = f"cc_{kind}_w{length_name(width)}_l{length_name(length)}_f{fingers}_r{rows}_d{dummies}" + ("" if tap else "_notap")
    patterns = ["X" * dummies + ("ABBA" if row % 2 == 0 else "BAAB") + "X" * dummies for row in range(rows)]
    nets = {"A": ("DA", "GA"), "B": ("DB", "GB")}
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    return cached(layout, name, lambda layout, name: _array(layout, name, kind, unit, length, fingers // (2 * rows),
                                                             patterns, nets, ports, tap))


def mirror(kind, ratio, width, length, fingers=1, dummies=1, tap=True, layout=None):
    """A current mirror of identical units: two reference units (diode connected, port IN) and 2 x ratio output units (OUT).

    Each unit is one device of width, length and fingers. The reference sits in the middle of each half
    of the row, so both sets share one centroid, and dummies units at each end are tied to S.
    The output current is ratio times the reference current. Groups "ref" and "out" lie on the row's
    vertical axis. Ports IN OUT S B.
    """
    mos.check_kind(kind)
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise kit.KitError(f"mirror ratio must be a whole number of at least 1, not {ratio!r}")
    _check_dummies(dummies)
    half = "O" * (ratio // 2) + "R" + "O" * (ratio - ratio // 2)
    pattern = "X" * dummies + half + half[::-1] + "X" * dummies
    name = f"mirror_{kind}_r{ratio}_w{length_name(width)}_l{length_name(length)}_f{fingers}_d{dummies}" + ("" if tap else "_notap")
    nets = {"R": ("IN", "IN"), "O": ("OUT", "IN")}
    ports = ["IN", "OUT", "S", "B"]
    return cached(layout, name, lambda layout, name: _row(layout, name, kind, width, length, fingers, pattern, nets, ports, tap))


def _centroid_y(tile):
    """y of the area-weighted centroid of a tile's gate poly, in dbu."""
    boxes = [piece.bbox() for polygon in db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, "GatPoly"))).merged().each()
             for piece in polygon.decompose_trapezoids()]
    area = sum(box.area() for box in boxes)
    return int(round(sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area))


def _check_dummies(dummies):
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise kit.KitError(f"dummies must be a whole number, not {dummies!r}")


def _row(layout, name, kind, width, length, fingers, pattern, nets, ports, tap):
    return _array(layout, name, kind, width, length, fingers, [pattern], nets, ports, tap)


def _array(layout, name, kind, width, length, fingers, patterns, nets, ports, tap):
    """Rows of identical units, the first row at the bottom. Each row has its own Metal3 tracks and, with
    tap, its own tap strip below it; a net found in several rows is joined by a Metal4 column beyond
    the right end of the rows."""
    unit = mos.mos(kind, width, length, fingers, tap=False, layout=layout)
    strap = {port: unit.pins[port][0].box for port in ("D", "G", "S")}
    left = min(box.left for box in strap.values())
    right = max(box.right for box in strap.values())
    pitch = right - left + UNIT_GAP
    lines = [f".subckt {name} {' '.join(ports)}"]
    tile = Tile(name, layout, ports)
    bulk = "ntap" if kind == "pmos" else "ptap"
    tile.set_bulk("B", bulk)
    row_left, row_right = 0, len(patterns[0]) * pitch - UNIT_GAP
    bottom = strap["D"].bottom - ((mos.TAP_GAP + rings.STRIP) if tap else 0)
    row_pitch = unit.bbox.top - bottom + ROW_GAP

    counts, placed, tracks = {}, [], {}
    for row, pattern in enumerate(patterns):
        y = row * row_pitch
        placed_row = []

        # UNITS
        for index, label in enumerate(pattern):
            x = index * pitch - left
            number = counts.get(label, 0)
            counts[label] = number + 1
            instance_name = f"{label}{number}"
            tile.place(unit, x, y, name=instance_name)
            tile.tie(instance_name, {"B": "B"})
            placed_row.append((label, instance_name, x))
            drain, gate = nets.get(label, ("S", "S"))
            lines.append(f"X{instance_name} {drain} {gate} S B {unit.name}")
        placed += placed_row

        # DUMMIES
        for side in (0, 1):
            group = [x for label, _, x in placed_row if label == "X" and (x < row_right / 2) == (side == 0)]
            if not group:
                continue
            low, high = min(group) + left, max(group) + right
            for box in strap.values():
                tile.box("Metal2", db.Box(low, y + box.bottom, high, y + box.top))
            edge = low if side == 0 else high - TRACK
            tile.box("Metal2", db.Box(edge, y + strap["D"].bottom, edge + TRACK, y + strap["G"].top))

        # TRACKS
        orders = {"D": [], "G": []}
        for label, _, _ in placed_row:
            if label in nets:
                for part, net in zip("DG", nets[label]):
                    if net not in orders[part]:
                        orders[part].append(net)
        row_tracks = {}  # (part, net) -> y of the track's centre
        for part in "DG":
            for slot, net in enumerate(reversed(orders[part])):
                row_tracks[part, net] = y + strap[part].bottom + TRACK_OFFSETS[slot]
        row_tracks["S", "S"] = y + strap["S"].bottom + TRACK_OFFSETS[1]
        joined = [net for net in orders["G"] if net in orders["D"]]
        for (part, net), track_y in row_tracks.items():
            start = row_left - (JOG if net in joined else 0)
            box = db.Box(start, track_y - TRACK // 2, row_right, track_y + TRACK // 2)
            tile.box("Metal3", box)
            if not tile.pins[net]:
                tile.add_pin(net, "Metal3", box)
            for label, _, x in placed_row:
                joins = part == "S" or (label != "X" and nets[label]["DG".index(part)] == net)
                if joins:
                    middle = x + mos.grid((left + right) // 2)
                    tile.box("Via2", db.Box(middle - 95, track_y - 95, middle + 95, track_y + 95))
            tracks.setdefault(net, []).append(track_y)
        for net in joined:
            x = row_left - JOG + 190
            for part in "DG":
                route.via_stack(tile, "Metal3", "Metal4", db.Point(x, row_tracks[part, net]))
            route.wire(tile, "Metal4", db.Point(x, row_tracks["D", net]), db.Point(x, row_tracks["G", net]), 380)

        # BULK
        if tap:
            box = db.Box(row_left, y + bottom, row_right, y + bottom + rings.STRIP)
            rings.tap_strip(tile, bulk, box)
            tile.add_pin("B", "Metal1", box)
            tile.add_tap(Tap(bulk, "B", box))
        if kind == "pmos":
            shapes = tile.cell.begin_shapes_rec_overlapping(kit.layer(layout, "pSD"),
                                                            db.Box(row_left, y, row_right, y + unit.bbox.top))
            implant = db.Region(shapes).bbox()
            tile.box("pSD", implant)  # one implant over the row, to avoid pSD.b notches between units

    # ROWS JOINED
    # Bare Via3 on the 200 nm track and column, so no pad comes near the strap's other track.
    if len(patterns) > 1:
        reach = R["via_size"] // 2 + R["via_endcap"]
        for column, net in enumerate(sorted(tracks, key=ports.index)):
            ys = tracks[net]
            x = row_right + JOG + column * COLUMN_PITCH
            for track_y in ys:
                tile.box("Metal3", db.Box(row_right - TRACK, track_y - TRACK // 2, x + reach, track_y + TRACK // 2))
                tile.box("Via3", db.Box(x - 95, track_y - 95, x + 95, track_y + 95))
            tile.box("Metal4", db.Box(x - TRACK // 2, min(ys) - reach, x + TRACK // 2, max(ys) + reach))
    if tap and len(patterns) > 1:
        strips = [pin.box for pin in tile.pins["B"]]
        x = row_left - JOG - 2 * COLUMN_PITCH
        for strip in strips:
            tile.box("Metal1", db.Box(x - 190, strip.bottom, strip.left, strip.top))
        tile.box("Metal1", db.Box(x - 190, strips[0].bottom, x + 190, strips[-1].top))
    if kind == "pmos":
        wells = db.Region(tile.cell.begin_shapes_rec(kit.layer(layout, "NWell"))).bbox()
        tile.box("NWell", db.Box(wells.left, bottom - R["nwell_enclosure_nactiv"], wells.right, wells.top))

    # GROUPS
    axis = (row_left + row_right) // 2
    middle = (len(patterns) - 1) * row_pitch // 2 + _centroid_y(unit)
    for label in nets:
        members = [instance for mark, instance, _ in placed if mark == label]
        group_name = {"A": "A", "B": "B", "R": "ref", "O": "out"}[label]
        if len(patterns) == 1:
            tile.add_group(Group(group_name, members, "x", axis))
        else:
            tile.add_group(Group(group_name, members, "point", db.Point(axis, middle)))
    tile.spice = "\n".join(lines + [f".ends {name}"]) + "\n"
    return tile
