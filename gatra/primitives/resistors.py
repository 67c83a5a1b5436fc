import klayout.db as db

from gatra import kit
from gatra.primitives import rings
from gatra.tile import Group, Ring, Tap, Tile, cached, length_name

R = kit.RULES

MODELS = {"rhigh": "rhigh", "rppd": "rppd"}
SHEET = {"rhigh": 1360.0, "rppd": 260.0}  # ohm per square, kit sheet values
# The kit's subcircuit and its r3_cmc model each shift the drawn width: -40 nm twice for rhigh, +6 nm twice for rppd.
WIDTH_BIAS = {"rhigh": -80, "rppd": 12}
TAP_CLEARANCE = 800  # resistor's implant and EXTBlock edge to the tap diffusion

# SIZE RULES
LEAST_WIDTH = {"rppd": (500, "Rppd.a"), "rhigh": (500, "Rhi.a")}  # GatPoly width of the body
LEAST_LENGTH = {"rppd": (500, "Rppd.e"), "rhigh": (500, "Rhi.f")}  # SalBlock length, which is the body's
LEAST_GAP = (820, "Sal.b and EXTB.c")  # SalBlock space 0.42 um, EXTBlock to the next pSD 0.31 um

# STRING WIRING
VIA_PITCH = R["via_size"] + R["via_space"]
TRACK = 500  # Metal3 track height in a channel
TRACK_SPACE = 300  # keeps M3.e between wide tracks
ROW_PITCH = TRACK + TRACK_SPACE
CHANNEL_GAP = 300  # implant edge to the first track


def check_kind(kind):
    if kind not in MODELS:
        raise kit.KitError(f"resistor kind {kind!r} is not one of {', '.join(MODELS)}")


def resistor(kind, width, length, segments=1, gap="0.9u", layout=None):
    """An rhigh or rppd of total body length split into segments in series, from the PCell.

    The PCell joins the segments with Metal1 at alternate ends. PLUS and MINUS are the free Metal1
    heads, B is a ptap strip beside the body on Metal1 (the kit's resistors have a substrate terminal).
    gap is the space between neighbouring bodies. It must keep SalBlock apart by Sal.b (0.42 um),
    and EXTBlock from the next pSD by EXTB.c, so it is at least 0.82 um.
    """
    check_kind(kind)
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise kit.KitError(f"segments must be a whole number of at least 1, not {segments!r}")
    w = kit.size("width", width, *LEAST_WIDTH[kind])
    total = kit.size("length", length, *LEAST_LENGTH[kind])
    if total % (segments * R["grid"]):
        raise kit.KitError(f"length={length} does not split into {segments} segments on the {R['grid']} nm grid")
    piece = total // segments
    least, rule = LEAST_LENGTH[kind]
    if piece < least:
        raise kit.KitError(f"length={length} gives segments of {kit.length_text(piece)}, under the "
                           f"{kit.length_text(least)} least length of rule {rule}")
    space = kit.size("gap", gap, *LEAST_GAP)
    name = f"{kind}_w{length_name(width)}_l{length_name(length)}_s{segments}" + ("" if space == 900 else f"_g{space}")

    def build(layout, name):
        lines = [f".subckt {name} PLUS MINUS B"]
        for index in range(segments):
            first = "PLUS" if index == 0 else f"n{index}"
            last = "MINUS" if index == segments - 1 else f"n{index + 1}"
            lines.append(f"XR{index + 1} {first} {last} B {MODELS[kind]} w={width} l={kit.length_text(piece)} m=1 b=0")
        tile = Tile(name, layout, ["PLUS", "MINUS", "B"], "\n".join(lines + [f".ends {name}"]) + "\n")
        device = kit.pcell(layout, kind, w=width, l=kit.length_text(piece), NumberOfSegments=str(segments),
                           SegmentSpacing=kit.length_text(w + space), SegmentConnection="Serial")
        tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        heads = [polygon.bbox() for polygon in
                 db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged().each()]
        free = sorted((box for box in heads if box.width() < 2 * w), key=lambda box: (box.left, box.bottom))
        if len(free) != 2:
            raise kit.KitError(f"{kind} PCell gave {len(free)} free heads, not 2")
        tile.add_pin("PLUS", "Metal1", free[0])
        tile.add_pin("MINUS", "Metal1", free[1])

        # SUBSTRATE TIE
        extent = _implant(layout, device)
        strip = db.Box(extent.left - TAP_CLEARANCE - rings.STRIP, extent.bottom,
                       extent.left - TAP_CLEARANCE, extent.top)
        rings.tap_strip(tile, "ptap", strip)
        tile.add_pin("B", "Metal1", strip)
        tile.set_bulk("B", "ptap")
        tile.add_tap(Tap("ptap", "B", strip))
        return tile

    return cached(layout, name, build)


def _implant(layout, cell):
    outline = db.Region(cell.begin_shapes_rec(kit.layer(layout, "pSD")))
    outline += db.Region(cell.begin_shapes_rec(kit.layer(layout, "EXTBlock")))
    return outline.bbox()


def squares(kind, ohms, width="0.5u"):
    """Body length in dbu for ohms at the kit's sheet resistance and electrical width, heads left out."""
    if kind not in SHEET:
        raise kit.KitError(f"resistor kind {kind!r} is not one of {', '.join(SHEET)}")
    electrical = kit.to_dbu(width) + WIDTH_BIAS[kind]
    return int(round(ohms / SHEET[kind] * electrical / 10)) * 10


# INTERDIGITATED STRINGS

def unit_counts(ratios):
    """Units of each resistor: ratios, doubled when more than one is odd, so the row can be common-centroid."""
    if not isinstance(ratios, (tuple, list)) or not 2 <= len(ratios) <= 3:
        raise kit.KitError(f"ratios must be two or three whole numbers, not {ratios!r}")
    for ratio in ratios:
        if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
            raise kit.KitError(f"ratios={tuple(ratios)!r}: {ratio!r} is no whole number of at least 1")
    multiple = 2 if sum(ratio % 2 for ratio in ratios) > 1 else 1
    return [ratio * multiple for ratio in ratios]


def order(counts):
    """Resistor index of each active slot, mirrored about the row's middle.

    Each half interleaves the resistors evenly, always taking the one furthest behind its share, and
    the one resistor with an odd count takes the middle slot.
    """
    halves = [count // 2 for count in counts]
    total = sum(halves)
    half, placed = [], [0] * len(counts)
    for slot in range(total):
        behind = [(slot + 1) * share / total - placed[index] for index, share in enumerate(halves)]
        pick = max(range(len(counts)), key=lambda index: (round(behind[index], 9), counts[index], -index))
        placed[pick] += 1
        half.append(pick)
    middle = [index for index, count in enumerate(counts) if count % 2]
    return half + middle + half[::-1]


def resistor_string(kind, width, unit_length, ratios, dummies=1, gap="0.9u", layout=None):
    """Resistors of equal unit segments, interdigitated in one row about a common centroid.

    Resistor k is ratios[k] units in series (twice that when more than one ratio is odd), with
    dummies units at each end of the row tied to B. Units are joined on Metal3 tracks in a channel
    above and below the row, each head lifted on a Metal2 stub of its own. Ports PLUS1 MINUS1 PLUS2
    MINUS2 [PLUS3 MINUS3] on Metal3 and B on the ptap ring around the string (Metal1). Group rK holds
    the units of resistor K, on the vertical axis through the row's middle, located by PolyRes.
    """
    check_kind(kind)
    w = kit.size("width", width, *LEAST_WIDTH[kind])
    kit.size("unit_length", unit_length, *LEAST_LENGTH[kind])
    counts = unit_counts(ratios)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise kit.KitError(f"dummies must be a whole number, not {dummies!r}")
    space = kit.size("gap", gap, *LEAST_GAP)
    name = (f"rstring_{kind}_w{length_name(width)}_l{length_name(unit_length)}_r{'_'.join(map(str, ratios))}"
            f"_d{dummies}" + ("" if space == 900 else f"_g{space}"))
    return cached(layout, name, lambda layout, name: _string(layout, name, kind, width, unit_length, w, counts,
                                                             dummies, w + space))


def _unit(layout, kind, width, length):
    """One body from the PCell, as a tile that a string places. Its heads are its pins, bottom first.

    The string states each unit as a device in its own subcircuit, so the unit has no subcircuit.
    B, the body's substrate terminal, has no pin: the string's ring ties it.
    """
    name = f"{kind}_unit_w{length_name(width)}_l{length_name(length)}"

    def build(layout, name):
        tile = Tile(name, layout, ["PLUS", "MINUS", "B"])
        tile.set_bulk("B", "ptap")
        device = kit.pcell(layout, kind, w=width, l=length)
        tile.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        heads = sorted((polygon.bbox() for polygon in
                        db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged().each()),
                       key=lambda box: box.bottom)
        if len(heads) != 2:
            raise kit.KitError(f"{kind} PCell gave {len(heads)} heads, not 2")
        tile.add_pin("PLUS", "Metal1", heads[0])
        tile.add_pin("MINUS", "Metal1", heads[1])
        return tile

    return cached(layout, name, build)


def _vias(head):
    """Via centres along a head, on the grid and the via endcap (V1.c1, V2.c1) from both of its ends."""
    room = head.width() - 2 * R["via_endcap"] - R["grid"] - R["via_size"]
    if room < 0:
        raise kit.KitError(f"resistor head {head} is too narrow for a via")
    count = room // VIA_PITCH + 1
    span = (count - 1) * VIA_PITCH + R["via_size"]
    left = head.left + (head.width() - span) // 2
    left -= left % R["grid"]
    return [left + R["via_size"] // 2 + index * VIA_PITCH for index in range(count)]


def _cut(tile, layer, x, y):
    half = R["via_size"] // 2
    tile.box(layer, db.Box(x - half, y - half, x + half, y + half))


def _string(layout, name, kind, width, unit_length, w, counts, dummies, pitch):
    unit = _unit(layout, kind, width, unit_length)
    resistors = len(counts)
    ports = [f"{end}{index + 1}" for index in range(resistors) for end in ("PLUS", "MINUS")] + ["B"]
    tile = Tile(name, layout, ports)
    slots = [None] * dummies + order(counts) + [None] * dummies
    heads = {side: unit.pins[port][0].box for side, port in (("bottom", "PLUS"), ("top", "MINUS"))}

    # UNITS
    lines = [f".subckt {name} {' '.join(ports)}"]
    chains = [[] for _ in counts]
    for slot, owner in enumerate(slots):
        label = f"D{slot}" if owner is None else f"R{owner + 1}_{len(chains[owner])}"
        tile.place(unit, slot * pitch, 0, name=label)
        tile.tie(label, {"B": "B"})
        if owner is None:
            lines.append(f"X{label} B B B {MODELS[kind]} w={width} l={unit_length} m=1 b=0")
        else:
            chains[owner].append((slot, label))

    # NETS
    # Units of a resistor are joined in the order of the row, alternately at the top and the bottom,
    # so every node of a chain is one track in one channel.
    nets = {"top": [], "bottom": []}  # (net, [slots])
    for index, chain in enumerate(chains):
        for position, (_, label) in enumerate(chain):
            first = f"PLUS{index + 1}" if position == 0 else f"r{index + 1}_{position}"
            last = f"MINUS{index + 1}" if position == len(chain) - 1 else f"r{index + 1}_{position + 1}"
            lines.append(f"X{label} {first} {last} B {MODELS[kind]} w={width} l={unit_length} m=1 b=0")
        for node in range(len(chain) + 1):
            net = (f"PLUS{index + 1}" if node == 0 else f"MINUS{index + 1}" if node == len(chain)
                   else f"r{index + 1}_{node}")
            members = [chain[position][0] for position in (node - 1, node) if 0 <= position < len(chain)]
            nets["top" if node % 2 == 0 else "bottom"].append((net, members))
    tile.spice = "\n".join(lines + [f".ends {name}"]) + "\n"

    # CHANNELS
    implant = _implant(layout, unit.cell)
    tracks = []
    for side, sign in (("top", 1), ("bottom", -1)):
        head = heads[side]
        rows = []  # right end of each row's last track
        for net, members in sorted(nets[side], key=lambda item: (min(item[1]), item[0])):
            left = min(members) * pitch + head.left
            right = max(members) * pitch + head.right
            row = next((number for number, end in enumerate(rows) if end + TRACK_SPACE <= left), len(rows))
            if row == len(rows):
                rows.append(right)
            rows[row] = right
            if sign > 0:
                bottom = implant.top + CHANNEL_GAP + row * ROW_PITCH
            else:
                bottom = implant.bottom - CHANNEL_GAP - row * ROW_PITCH - TRACK
            track = db.Box(left, bottom, right, bottom + TRACK)
            tile.box("Metal3", track)
            tracks.append(track)
            if net in ports:
                tile.add_pin(net, "Metal3", track)
            for slot in members:
                landing = head.moved(db.Vector(slot * pitch, 0))
                stub = db.Box(landing.left, min(landing.bottom, track.bottom), landing.right, max(landing.top, track.top))
                tile.box("Metal2", stub)
                for x in _vias(landing):
                    _cut(tile, "Via1", x, landing.center().y // R["grid"] * R["grid"])
                    _cut(tile, "Via2", x, track.center().y)

    # SUBSTRATE TIE
    row_implant = db.Box(implant.left, implant.bottom, (len(slots) - 1) * pitch + implant.right, implant.top)
    inner = row_implant.enlarged(TAP_CLEARANCE, TAP_CLEARANCE)
    for track in tracks:
        inner += track.enlarged(CHANNEL_GAP, CHANNEL_GAP)
    ring = rings.guard_ring("ptap", inner, "B", clearance=0, layout=layout)
    placed = tile.place(ring, 0, 0, name="ring")
    tile.add_pin("B", "Metal1", tile.child_pins(placed, "B")[0].box)
    outer = db.Region(ring.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().transformed(placed.trans)
    tile.set_bulk("B", "ptap")
    tile.add_tap(Tap("ptap", "B", outer))
    tile.add_ring(Ring("ring", "ptap", "B", outer, [label for label in tile.instances if label != "ring"]))

    # DUMMY HEADS TO THE RING
    if dummies:
        for head in heads.values():
            last_left, first_right = (dummies - 1) * pitch, (len(slots) - dummies) * pitch
            tile.box("Metal1", db.Box(inner.left - rings.STRIP, head.bottom, last_left + head.right, head.top))
            tile.box("Metal1", db.Box(first_right + head.left, head.bottom, inner.right + rings.STRIP, head.top))

    # The ring holds no device and the units are stated above, so neither has a subcircuit here.
    tile.children.remove(ring)
    tile.children.remove(unit)

    # GROUPS
    axis = ((len(slots) - 1) * pitch + w) // 2
    for index, chain in enumerate(chains):
        tile.add_group(Group(f"r{index + 1}", [label for _, label in chain], "x", axis, "PolyRes"))
    return tile
