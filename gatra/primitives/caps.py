import math
import re
import zlib

import klayout.db as db

from gatra import kit, route
from gatra.tile import Group, Tile, cached, length_name

R = kit.RULES

PLATE_MARGIN = 600  # the PCell's Metal5 around MIM (MIM.c)
ISLAND_GAP = 240  # Metal5 plate to the island that carries PLUS down, M5.e
DOWN = ("Metal2", "Metal3", "Metal4")

# LEAST SIDE
MIM_SIDE = 1140  # MIM.a
MIM_AREA = 1.30  # um2, MIM.f
MIM_LARGEST = 5625  # um2, MIM.g
# Below a 2.4 um side the cmim PCell draws its TopMetal1 only 1.26 um wide, under TM1.a (1.64 um).
# The PCell was built at every 5 nm step of a side from 1.14u to 5u, and more coarsely to 20u, to find it.
PCELL_TM1_SIDE = 2400
LEAST_SIDE = max(MIM_SIDE, PCELL_TM1_SIDE, math.ceil(math.sqrt(MIM_AREA) * 1000 / R["grid"]) * R["grid"])

# ARRAY
LANE = 1000  # least Metal5 gap between units
STUB = R["topmetal1_width"]  # TopMetal1 stubs and links, TM1.a
BRIDGE = 1000  # Metal5 bridge between neighbouring dummies
TRACK = R["metal_width"]  # Metal4 track of a bottom plate, M4.a
TRACK_PITCH = TRACK + R["metal_space"]  # Via3 and Via4 on neighbouring tracks keep V3.b and V4.b
TRACK_EDGE = 200  # plate edge to the outermost track centre
CENTRE_ZONE = STUB // 2 + R["metal_wide_space"] + TRACK // 2  # tracks keep out from under the vertical stubs
BUS = 380  # Metal3 bus of a capacitor
BUS_PITCH = BUS + R["metal_wide_space"]
BUS_GAP = 1000  # lowest plate edge to the first bus
PAD_RISE = 2000  # highest plate edge to the centre of the TOP via stack
END = R["via_size"] // 2 + R["via_endcap"]
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
RESERVED = ("TOP", "DUM")


def side(parameter, text):
    """dbu of one side of a cap_cmim, held to the 5 nm grid, MIM.a, TM1.a and MIM.f."""
    value = kit.size(parameter, text, MIM_SIDE, "MIM.a")
    if value < LEAST_SIDE:
        raise kit.KitError(f"{parameter}={text} is under the {kit.length_text(LEAST_SIDE)} least side of rule TM1.a: "
                           f"the cmim PCell draws its TopMetal1 only 1.26 um wide below that side")
    return value


def mim(width, length, down=None, layout=None):
    """One cap_cmim of width x length from the cmim PCell. Ports PLUS (TopMetal1, top plate) and MINUS (Metal5).

    With down set to Metal2, Metal3 or Metal4, both terminals are also brought down to that metal
    through via stacks beside the plate: MINUS in the Metal5 margin on the left, PLUS through a
    TopMetal1 tongue and a Metal5 island on the right. Those pads are extra pins of the same ports.
    """
    area = side("width", width) * side("length", length) * kit.DBU ** 2
    if area > MIM_LARGEST:
        raise kit.KitError(f"cap_cmim of {width} x {length} has {area:g} um2 of MIM, over the {MIM_LARGEST} um2 "
                           f"largest area of rule MIM.g")
    if down is not None and down not in DOWN:
        raise kit.KitError(f"MIM terminals come down to one of {', '.join(DOWN)}, not {down!r}")
    name = f"mim_w{length_name(width)}_l{length_name(length)}" + (f"_{down.lower()}" if down else "")

    def build(layout, name):
        spice = f".subckt {name} PLUS MINUS\nXC1 PLUS MINUS cap_cmim w={width} l={length} m=1\n.ends {name}\n"
        tile = Tile(name, layout, ["PLUS", "MINUS"], spice)
        device = kit.pcell(layout, "cmim", w=width, l=length)
        tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top = db.Region(device.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox()
        plate = db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal5"))).bbox()
        tile.add_pin("PLUS", "TopMetal1", top)
        tile.add_pin("MINUS", "Metal5", db.Box(plate.left, plate.bottom, plate.left + PLATE_MARGIN, plate.top))
        if down:
            middle = _grid((plate.bottom + plate.top) // 2)
            pads = route.via_stack(tile, down, "Metal5", db.Point(plate.left + PLATE_MARGIN // 2, middle))
            tile.add_pin("MINUS", down, pads[down])
            island = plate.right + ISLAND_GAP + route.PAD["TopMetal1"] // 2
            pads = route.via_stack(tile, down, "TopMetal1", db.Point(island, middle))
            half = R["topmetal1_width"] // 2
            tile.box("TopMetal1", db.Box(top.right - half, middle - half, island, middle + half))
            tile.add_pin("PLUS", down, pads[down])
        return tile

    return cached(layout, name, build)


def mim_array(unit, columns, rows, placement=None, names=None, pairs=(), centred=None, dummies=1, shielded=(),
              layout=None):
    """Identical square cap_cmim units of side unit on a regular pitch, with a ring of dummies dummies deep.

    placement lists the rows top first, one letter a slot, and names maps each letter to the capacitor
    (and port) it belongs to. By default every slot is capacitor A. The top plates of all active units
    join port TOP; each capacitor's bottom plates join its own port, on a Metal3 bus below the array.
    Dummies have both plates on port DUM, except the column of dummies above the array that carries
    TOP out on TopMetal1 (top plate TOP, bottom plate DUM).

    Capacitors in centred (by default those in no pair) must share the centre of the active block,
    and so must both capacitors of each pair in pairs, the units that a selection order uses together.
    Each is recorded as a matched group on the MIM layer, a pair as "FIRST_SECOND".
    """
    size = side("unit", unit)
    for label, value in (("columns", columns), ("rows", rows)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise kit.KitError(f"{label} must be a whole number of at least 1, not {value!r}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise kit.KitError(f"dummies must be a whole number, not {dummies!r}")
    if placement is None:
        placement = ["A" * columns] * rows
    if names is None:
        names = {letter: letter for row in placement if isinstance(row, str) for letter in row}
    slots = _slots(placement, names, columns, rows)
    pairs = _pairs(pairs, names)
    centred = _centred(centred, names, pairs)
    for name in centred:
        _check_centre(name, slots[name], columns, rows)
    for first, second in pairs:
        _check_centre(f"pair {first}/{second}", slots[first] + slots[second], columns, rows)
    groups = [(name, [name]) for name in centred] + [(f"{first}_{second}", [first, second]) for first, second in pairs]
    clash = [f"{first}_{second}" for first, second in pairs if f"{first}_{second}" in names.values()]
    if clash:
        raise kit.KitError(f"pair group {clash[0]} has the name of a capacitor")

    shielded = list(shielded)
    unknown = [capacitor for capacitor in shielded if capacitor not in names.values()]
    if unknown or (shielded and not dummies):
        raise kit.KitError(f"shielded={shielded!r} must name capacitors of the array, and needs dummies for its DUM lines")
    digest = zlib.crc32(repr((list(placement), sorted(names.items()), pairs, centred)
                             + ((tuple(shielded),) if shielded else ())).encode())
    name = f"mimarray_u{length_name(unit)}_c{columns}_r{rows}_d{dummies}_{digest:08x}"
    return cached(layout, name, lambda layout, name: _array(layout, name, unit, size, columns, rows, slots,
                                                            dict(names), groups, dummies, shielded))


def _slots(placement, names, columns, rows):
    """{capacitor: [(column, row)]}, row 0 at the bottom, from the map and its letters."""
    if isinstance(placement, str) or not all(isinstance(row, str) for row in placement):
        raise kit.KitError("placement must be a list of row strings, one letter a slot")
    if not isinstance(names, dict) or not names:
        raise kit.KitError("names must map each letter of the placement to a capacitor name")
    for letter, name in names.items():
        if not isinstance(letter, str) or len(letter) != 1:
            raise kit.KitError(f"placement letter {letter!r} must be one character")
        if not isinstance(name, str) or not NAME.fullmatch(name) or name in RESERVED:
            raise kit.KitError(f"capacitor name {name!r} of letter {letter} must be a word of letters, digits and "
                               f"underscores, not {' or '.join(RESERVED)}")
    if len(set(names.values())) != len(names):
        raise kit.KitError("two letters name the same capacitor")
    if len(placement) != rows:
        raise kit.KitError(f"placement has {len(placement)} rows, not rows={rows}")
    slots = {name: [] for name in names.values()}
    for index, text in enumerate(placement):
        if len(text) != columns:
            raise kit.KitError(f"placement row {index} {text!r} has {len(text)} slots, not columns={columns}")
        for column, letter in enumerate(text):
            if letter not in names:
                raise kit.KitError(f"placement row {index} {text!r} holds letter {letter!r}, which names no capacitor")
            slots[names[letter]].append((column, rows - 1 - index))
    unused = [name for name, places in slots.items() if not places]
    if unused:
        raise kit.KitError(f"capacitor {unused[0]} has no slot in the placement")
    return slots


def _pairs(pairs, names):
    known = set(names.values())
    result, seen = [], set()
    for pair in pairs:
        if isinstance(pair, str) or len(pair) != 2:
            raise kit.KitError(f"selection pair {pair!r} must name two capacitors")
        for name in pair:
            if name not in known:
                raise kit.KitError(f"selection pair {pair!r} names {name!r}, which is no capacitor of the placement")
            if name in seen:
                raise kit.KitError(f"capacitor {name} is in two selection pairs")
            seen.add(name)
        if pair[0] == pair[1]:
            raise kit.KitError(f"selection pair {pair!r} names one capacitor twice")
        result.append((pair[0], pair[1]))
    return result


def _centred(centred, names, pairs):
    if centred is None:
        paired = {name for pair in pairs for name in pair}
        return [name for name in names.values() if name not in paired]
    if isinstance(centred, str):
        raise kit.KitError("centred must be a list of capacitor names")
    unknown = [name for name in centred if name not in names.values()]
    if unknown:
        raise kit.KitError(f"centred names {unknown[0]!r}, which is no capacitor of the placement")
    return list(centred)


def _check_centre(label, places, columns, rows):
    """Slots must average to the centre of the active block, checked in half slots."""
    x = sum(2 * column - (columns - 1) for column, _ in places)
    y = sum(2 * row - (rows - 1) for _, row in places)
    if x or y:
        raise kit.KitError(f"{label} is not common-centroid: its {len(places)} units lie "
                           f"{x / 2 / len(places):+g} columns and {y / 2 / len(places):+g} rows off the array centre")


def _grid(value):
    return value // R["grid"] * R["grid"]


def _array(layout, name, unit, size, columns, rows, slots, names, groups, dummies, shielded=()):
    cell = mim(unit, unit, layout=layout)
    device = db.Region(cell.cell.begin_shapes_rec(kit.layer(layout, "MIM"))).bbox()
    inset = db.Region(cell.cell.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox().left - device.left

    # PITCH
    # An open TOP stub ends half a lane past its plate and must keep TM1.b from a dummy's TopMetal1.
    lane = max(LANE, 2 * (R["topmetal1_space"] - PLATE_MARGIN - inset))
    pitch = -(-(size + 2 * PLATE_MARGIN + lane) // 10) * 10
    lane = pitch - size - 2 * PLATE_MARGIN
    half_lane = _grid(lane // 2)
    width, height = columns + 2 * dummies, rows + 2 * dummies
    feed = dummies + columns // 2

    def origin(i, j):
        return i * pitch, j * pitch

    def middle(i, j):
        x, y = origin(i, j)
        return db.Point(x + _grid(size // 2), y + _grid(size // 2))

    def plate(i, j):
        x, y = origin(i, j)
        return db.Box(x - PLATE_MARGIN, y - PLATE_MARGIN, x + size + PLATE_MARGIN, y + size + PLATE_MARGIN)

    owner = {}  # (i, j) -> capacitor, for active slots
    for capacitor, places in slots.items():
        for column, row in places:
            owner[column + dummies, row + dummies] = capacitor
    feeds = {(feed, j) for j in range(rows + dummies, height)}

    ports = ["TOP"] + list(names.values()) + (["DUM"] if dummies else [])
    tile = Tile(name, layout, ports)
    lines = [f".subckt {name} {' '.join(ports)}"]

    # UNITS
    counts = {}
    instances = {}
    for j in range(height):
        for i in range(width):
            x, y = origin(i, j)
            if (i, j) in owner:
                capacitor = owner[i, j]
                plates = ("TOP", capacitor)
            elif (i, j) in feeds:
                capacitor, plates = "feed", ("TOP", "DUM")
            else:
                capacitor, plates = "dummy", ("DUM", "DUM")
            number = counts.get(capacitor, 0)
            counts[capacitor] = number + 1
            instance = f"{capacitor}_{number}"
            tile.place(cell, x, y, name=instance)
            instances.setdefault(capacitor, []).append(instance)
            lines.append(f"X{instance} {plates[0]} {plates[1]} {cell.name}")

    # TOP PLATES
    # Every active unit gets the same four TopMetal1 stubs across its Metal5 margin, either to its
    # neighbour or half a lane past its plate, so that each bottom plate sees the same top-plate metal.
    half = STUB // 2
    for (i, j) in owner:
        centre, edge = middle(i, j), plate(i, j)
        for di, dj in ((1, 0), (0, 1), (-1, 0), (0, -1)):
            neighbour = (i + di, j + dj)
            joined = neighbour in owner or neighbour in feeds
            if joined and (di < 0 or dj < 0):
                continue
            if joined:
                end = middle(*neighbour)
            elif di:
                end = db.Point(edge.right + half_lane if di > 0 else edge.left - half_lane, centre.y)
            else:
                end = db.Point(centre.x, edge.top + half_lane if dj > 0 else edge.bottom - half_lane)
            _stub(tile, "TopMetal1", centre, end, half)
    top_edge = plate(feed, height - 1).top
    pad = db.Point(middle(feed, height - 1).x, _grid(top_edge + PAD_RISE))
    start = middle(feed, rows + dummies - 1)
    _stub(tile, "TopMetal1", start, pad, half)
    pads = route.via_stack(tile, "Metal3", "TopMetal1", pad)
    tile.add_pin("TOP", "TopMetal1", pads["TopMetal1"])
    tile.add_pin("TOP", "Metal3", pads["Metal3"])

    # DUMMIES
    # Neighbouring dummies share a Metal5 bridge. Where both top plates are on DUM, a TopMetal1 link
    # with a TopVia1 in the lane also ties the top plates to the bottom plates.
    ring = {(i, j) for j in range(height) for i in range(width) if (i, j) not in owner}
    for (i, j) in sorted(ring):
        for di, dj in ((1, 0), (0, 1)):
            neighbour = (i + di, j + dj)
            if neighbour not in ring:
                continue
            here, there = plate(i, j), plate(*neighbour)
            centre = middle(i, j)
            if di:
                tile.box("Metal5", db.Box(here.right - 100, centre.y - BRIDGE // 2, there.left + 100, centre.y + BRIDGE // 2))
                via = db.Point(_grid((here.right + there.left) // 2), centre.y)
            else:
                tile.box("Metal5", db.Box(centre.x - BRIDGE // 2, here.top - 100, centre.x + BRIDGE // 2, there.bottom + 100))
                via = db.Point(centre.x, _grid((here.top + there.bottom) // 2))
            if (i, j) in feeds or neighbour in feeds:
                continue
            _stub(tile, "TopMetal1", centre, middle(*neighbour), half)
            cut = R["topvia1_size"] // 2
            tile.box("TopVia1", db.Box(via.x - cut, via.y - cut, via.x + cut, via.y + cut))
    if dummies:
        pads = route.via_stack(tile, "Metal3", "Metal5", middle(0, 0))
        tile.add_pin("DUM", "Metal5", plate(0, 0))
        tile.add_pin("DUM", "Metal3", pads["Metal3"])

    # BOTTOM PLATES
    # Each unit drops to its own Metal4 track under its column, down to its capacitor's Metal3 bus
    # below the array. Every track spans the whole column, so that every bottom plate crosses the
    # same lanes. Tracks keep clear of the vertical TOP stubs, because a track under a stub couples
    # its bottom plate to TOP in the lane. A DUM track lies on each side of every bottom-plate track
    # and is tied to the dummy plate of the bottom row, so that no two bottom plates run side by side:
    # a floating bottom plate (a waiting capacitor) would take up the steps of its neighbour.
    # The buses of shielded capacitors come first, each with a DUM line below it, so that each lies
    # between DUM metal (the bottom row of dummies above the first).
    first = plate(0, 0).bottom - BUS_GAP - BUS // 2
    order = []
    for capacitor in shielded:
        order += [capacitor, None]
    order += [capacitor for capacitor in names.values() if capacitor not in shielded]
    bus_y = {capacitor: first - index * BUS_PITCH for index, capacitor in enumerate(order) if capacitor}
    dum_y = [first - index * BUS_PITCH for index, capacitor in enumerate(order) if capacitor is None]
    reach = {}
    for column in range(columns):
        i = column + dummies
        edge, centre = plate(i, 0), middle(i, 0).x
        offsets = range(edge.left + TRACK_EDGE, edge.right - TRACK_EDGE + 1, TRACK_PITCH)
        # Small units leave no room beside the stub, and their tracks then use the whole column.
        halves = [[x for x in offsets if x <= centre - CENTRE_ZONE],
                  [x for x in offsets if x >= centre + CENTRE_ZONE][::-1]]  # each from its plate edge inward
        if sum((len(half) - 1) // 2 for half in halves) < rows:
            halves = [list(offsets)]
        room = [max(0, (len(half) - 1) // 2) for half in halves]
        if rows > sum(room):
            raise kit.KitError(f"a column of {rows} units of {unit} needs {rows} bottom-plate tracks with a DUM "
                               f"track beside each, and only {sum(room)} fit under it")
        spots, used = [], [0] * len(halves)
        while len(spots) < rows:
            side = min((side for side in range(len(halves)) if used[side] < room[side]), key=lambda side: used[side])
            spots.append(halves[side][2 * used[side] + 1])
            used[side] += 1
        shields = [half[2 * index] for half, count in zip(halves, used) for index in range(count + 1 if count else 0)]
        ceiling = middle(i, rows + dummies - 1).y + END
        lowest = min(bus_y[owner[i, row + dummies]] for row in range(rows))
        for row, x in zip(range(rows), spots):
            j = row + dummies
            capacitor = owner[i, j]
            y = middle(i, j).y
            tile.box("Via4", db.Box(x - 95, y - 95, x + 95, y + 95))
            low = bus_y[capacitor]
            tile.box("Metal4", db.Box(x - TRACK // 2, low - END, x + TRACK // 2, ceiling))
            tile.box("Via3", db.Box(x - 95, low - 95, x + 95, low + 95))
            span = reach.setdefault(capacitor, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        if dummies:
            y = middle(i, 0).y
            for x in shields:
                tile.box("Metal4", db.Box(x - TRACK // 2, min([lowest] + dum_y) - END, x + TRACK // 2, ceiling))
                tile.box("Via4", db.Box(x - 95, y - 95, x + 95, y + 95))
                for line in dum_y:
                    tile.box("Via3", db.Box(x - 95, line - 95, x + 95, line + 95))
    if dum_y:
        left = min(plate(i, 0).left for i in range(dummies, dummies + columns)) + TRACK_EDGE
        right = max(plate(i, 0).right for i in range(dummies, dummies + columns)) - TRACK_EDGE
        for line in dum_y:
            tile.box("Metal3", db.Box(left - 300, line - BUS // 2, right + 300, line + BUS // 2))
    for capacitor, (left, right) in reach.items():
        y = bus_y[capacitor]
        box = db.Box(left - 300, y - BUS // 2, right + 300, y + BUS // 2)
        tile.box("Metal3", box)
        tile.add_pin(capacitor, "Metal3", box)

    # GROUPS
    active = db.Box(origin(dummies, dummies)[0], origin(dummies, dummies)[1],
                    origin(dummies + columns - 1, 0)[0] + size, origin(0, dummies + rows - 1)[1] + size)
    centre = db.Point(round(active.left + active.width() / 2), round(active.bottom + active.height() / 2))
    for group, members in groups:
        tile.add_group(Group(group, [instance for capacitor in members for instance in instances[capacitor]],
                             "point", centre, "MIM"))
    tile.spice = "\n".join(lines + [f".ends {name}"]) + "\n"
    return tile


def _stub(tile, metal, start, end, half):
    """A straight strap of width 2 half from start, where it is squared off half a width back, to exactly end."""
    if start.x != end.x and start.y != end.y:
        raise kit.KitError(f"stub from {start} to {end} is not straight")
    if start.y == end.y:
        back = -half if end.x >= start.x else half
        left, right = sorted((start.x + back, end.x))
        tile.box(metal, db.Box(left, start.y - half, right, start.y + half))
    else:
        back = -half if end.y >= start.y else half
        bottom, top = sorted((start.y + back, end.y))
        tile.box(metal, db.Box(start.x - half, bottom, start.x + half, top))
