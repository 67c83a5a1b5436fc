import dataclasses
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from gatra import kit
from gatra.checks import command
from gatra.tile import (BULK_ATTRIBUTE, NAME_ATTRIBUTE, NET_ATTRIBUTE, RING_ATTRIBUTE, SHIELD_ATTRIBUTE,
                        TAP_ATTRIBUTE)

KINDS = ("ptap", "ntap")

# Widest edge-to-edge gap from a shielded wire to its shield track: twice the layer's wide-line space
# (M1.e, M2.e to M5.e, TM1.b), so that no wire of another net fits between them.
SHIELD_GAP = {
    "Metal1": 2 * kit.RULES["metal1_wide_space"],
    "Metal2": 2 * kit.RULES["metal_wide_space"],
    "Metal3": 2 * kit.RULES["metal_wide_space"],
    "Metal4": 2 * kit.RULES["metal_wide_space"],
    "Metal5": 2 * kit.RULES["metal_wide_space"],
    "TopMetal1": 2 * kit.RULES["topmetal1_space"],
}
LAYER_TABLE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class RingCheckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    kind: str  # "ring", "shield", "tie" or "device"
    file: str
    cell: str  # the cell that holds the record, or that places the device
    name: str  # ring instance, shielded net, the device's instance path, or an unrecorded device shape
    passed: bool
    gap: int  # largest opening found, dbu (nm)
    text: str

    def line(self):
        mark = "pass" if self.passed else "FAIL"
        return f"{mark} {self.kind} {self.name} in cell {self.cell} ({self.file}): {self.text}"


# KIT LAYERS
_table = {}


def kit_layers():
    """{(layer, datatype): name} of every layer in the kit's KLayout layer table."""
    if "layers" not in _table:
        path = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / LAYER_TABLE
        if not path.is_file():
            raise RingCheckError(f"the kit's layer table {path} is missing, so no layer can be judged")
        layers = {}
        for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
            name = re.search(r"<name>(.*?)</name>", block)
            source = re.search(r"<source>\s*(\d+)/(\d+)", block)
            if name and source:
                layers[(int(source.group(1)), int(source.group(2)))] = name.group(1)
        if not layers:
            raise RingCheckError(f"the kit's layer table {path} holds no layer")
        _table["layers"] = layers
    return _table["layers"]


# RECORDS
@dataclasses.dataclass
class RingRecord:
    name: str
    kind: str
    net: str
    box: db.Box
    guarded: list


@dataclasses.dataclass
class ShieldRecord:
    net: str
    quiet: str
    net_seed: tuple  # (layer, db.Point)
    quiet_seed: tuple
    segments: list  # [(layer, db.Box)]


def _text(value, key, where):
    if not isinstance(value, str) or not value.startswith(key + "="):
        raise RingCheckError(f"{where}: garbled record {value!r}, expected '{key}=...'")
    return value.split("=", 1)[1]


def _word(text, what, where):
    if not text or any(character in text for character in " ,;=:"):
        raise RingCheckError(f"{where}: garbled {what} {text!r}")
    return text


def _box(text, where):
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError:
        values = []
    if len(values) != 4 or values[0] >= values[2] or values[1] >= values[3]:
        raise RingCheckError(f"{where}: garbled box {text!r}, expected LEFT,BOTTOM,RIGHT,TOP in dbu")
    return db.Box(*values)


def _metal(text, where):
    layer, _, rest = text.partition(":")
    if not rest:
        raise RingCheckError(f"{where}: garbled location {text!r}, expected LAYER:...")
    if layer not in kit.METALS:
        raise RingCheckError(f"{where}: layer {layer!r} is no metal that the kit knows ({', '.join(kit.METALS)})")
    return layer, rest


def _rings(cell):
    text = cell.property(RING_ATTRIBUTE)
    if text is None:
        return []
    where = f"cell {cell.name}, ring record"
    records = []
    for item in _text(text, "gatra_ring", where).split(";"):
        fields = item.split(" ")
        if len(fields) != 5:
            raise RingCheckError(f"{where}: garbled ring {item!r}, expected 'INSTANCE KIND NET L,B,R,T GUARDED,...'")
        name, kind, net, box, guarded = fields
        if kind not in KINDS:
            raise RingCheckError(f"{where}: ring {name} has kind {kind!r}, not ptap or ntap")
        guarded = [_word(member, "guarded instance", where) for member in guarded.split(",")] if guarded else []
        if not guarded:
            raise RingCheckError(f"{where}: ring {name} guards no instance")
        records.append(RingRecord(_word(name, "ring name", where), kind, _word(net, "net", where),
                                  _box(box, where), guarded))
    return records


def _shields(cell):
    text = cell.property(SHIELD_ATTRIBUTE)
    if text is None:
        return []
    where = f"cell {cell.name}, shield record"
    records = []
    for item in _text(text, "gatra_shield", where).split(";"):
        fields = item.split(" ")
        if len(fields) < 5:
            raise RingCheckError(f"{where}: garbled shield {item!r}, expected 'NET QUIET NET_SEED QUIET_SEED SEGMENT ...'")
        seeds = []
        for seed in fields[2:4]:
            layer, rest = _metal(seed, where)
            try:
                x, y = (int(value) for value in rest.split(","))
            except ValueError:
                raise RingCheckError(f"{where}: garbled seed {seed!r}, expected LAYER:X,Y in dbu") from None
            seeds.append((layer, db.Point(x, y)))
        segments = []
        for segment in fields[4:]:
            layer, rest = _metal(segment, where)
            segments.append((layer, _box(rest, where)))
        records.append(ShieldRecord(_word(fields[0], "net", where), _word(fields[1], "quiet net", where),
                                    seeds[0], seeds[1], segments))
    return records


def _bulk(cell):
    text = cell.property(BULK_ATTRIBUTE)
    if text is None:
        return None
    where = f"cell {cell.name}, bulk record"
    fields = _text(text, "gatra_bulk", where).split(" ")
    if len(fields) != 2 or fields[1] not in KINDS:
        raise RingCheckError(f"{where}: garbled bulk {text!r}, expected 'PORT ptap' or 'PORT ntap'")
    return _word(fields[0], "port", where), fields[1]


def _taps(cell):
    text = cell.property(TAP_ATTRIBUTE)
    if text is None:
        return []
    where = f"cell {cell.name}, tap record"
    taps = []
    for item in _text(text, "gatra_tap", where).split(";"):
        fields = item.split(" ")
        if len(fields) != 3 or fields[0] not in KINDS:
            raise RingCheckError(f"{where}: garbled tap {item!r}, expected 'KIND PORT L,B,R,T'")
        taps.append((fields[0], _word(fields[1], "port", where), _box(fields[2], where)))
    return taps


def _instance_name(instance, where):
    text = instance.property(NAME_ATTRIBUTE)
    return None if text is None else _word(_text(text, "gatra_name", where), "instance name", where)


def _instance_nets(instance, where):
    text = instance.property(NET_ATTRIBUTE)
    if text is None:
        return None
    nets = {}
    for pair in _text(text, "gatra_net", where).split(","):
        port, _, net = pair.partition(":")
        nets[_word(port, "port", where)] = _word(net, "net", where)
    return nets


class Cell:
    """The records of one cell and its named instances."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.rings = _rings(cell)
        self.shields = _shields(cell)
        self.bulk = _bulk(cell)
        self.taps = _taps(cell)
        self.names = {}
        for instance in cell.each_inst():
            name = _instance_name(instance, f"cell {cell.name}")
            if name is None:
                continue
            if name in self.names:
                raise RingCheckError(f"cell {cell.name}: two instances are named {name}")
            self.names[name] = instance

    def instance(self, name, what):
        if name not in self.names:
            raise RingCheckError(f"cell {self.cell.name}: {what} names instance {name}, which the cell does not hold")
        return self.names[name]


# GEOMETRY
def _layer(layout, name):
    return layout.find_layer(*kit.LAYERS[name])


def _flat(layout, cell, name):
    """cell's shapes on layer name, its subcells' included, in its own coordinates."""
    index = _layer(layout, name)
    return db.Region() if index is None else db.Region(layout.begin_shapes(cell, index))


def _placed(layout, instance, name):
    """The shapes of a placed instance on layer name, in the coordinates of the cell that places it."""
    index = _layer(layout, name)
    region = db.Region()
    if index is None:
        return region
    shapes = db.Region(layout.begin_shapes(instance.cell_index, index))
    for trans in instance.cell_inst.each_cplx_trans():
        region += shapes.transformed(trans)
    return region


def _gaps(pieces, low, high, along_x):
    """Parts of [low, high] that the merged pieces leave uncovered, projected on x or y."""
    spans = []
    for polygon in pieces.merged().each():
        box = polygon.bbox()
        spans.append((box.left, box.right) if along_x else (box.bottom, box.top))
    return _uncovered(low, high, spans)


def _uncovered(low, high, spans):
    """The gaps of [low, high] that no span covers."""
    gaps, reach = [], low
    for start, end in sorted(spans):
        if start > reach:
            gaps.append((reach, min(start, high)))
        reach = max(reach, end)
        if reach >= high:
            break
    if reach < high:
        gaps.append((reach, high))
    return [(start, end) for start, end in gaps if end > start]


class Nets:
    """Connectivity of a cell's metals and vias, flattened."""

    def __init__(self, layout, cell):
        self.flat = db.Layout()
        self.flat.dbu = layout.dbu
        top = self.flat.create_cell(cell.name)
        indices = {}
        for name in kit.METALS + kit.VIAS:
            indices[name] = self.flat.layer(*kit.LAYERS[name])
            top.shapes(indices[name]).insert(_flat(layout, cell, name))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, top, []))
        self.layers = {name: self.l2n.make_layer(indices[name], name) for name in indices}
        for name in kit.METALS:
            self.l2n.connect(self.layers[name])
        for index, via in enumerate(kit.VIAS):
            self.l2n.connect(self.layers[via])
            self.l2n.connect(self.layers[kit.METALS[index]], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[kit.METALS[index + 1]])
        self.l2n.extract_netlist()
        self.labels = []  # (text, net)
        for metal in kit.METALS:
            index = _layer(layout, kit.label_layer(metal))
            if index is None:
                continue
            iterator = layout.begin_shapes(cell, index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    point = shape.text.trans.disp
                    point = iterator.trans() * db.Point(point.x, point.y)
                    self.labels.append((shape.text_string, self.net(metal, point)))
                iterator.next()

    def net(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def names(self, net):
        if net is None:
            return set()
        return {text for text, labelled in self.labels if labelled is not None and labelled.cluster_id == net.cluster_id}


def _inner_point(region):
    """A point well inside the first polygon of region."""
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if box.width() >= 2 and box.height() >= 2:
                return box.center()
    return None


# RINGS
def _openings(region, box, label):
    """Gaps in the 1 nm strip just inside the record's outer edge, per side: [(length, reason)]."""
    strips = {
        "bottom": (db.Box(box.left, box.bottom, box.right, box.bottom + 1), True),
        "top": (db.Box(box.left, box.top - 1, box.right, box.top), True),
        "left": (db.Box(box.left, box.bottom, box.left + 1, box.top), False),
        "right": (db.Box(box.right - 1, box.bottom, box.right, box.top), False),
    }
    found = []
    for side, (strip, along_x) in strips.items():
        low, high = (strip.left, strip.right) if along_x else (strip.bottom, strip.top)
        for start, end in _gaps(region & db.Region(strip), low, high, along_x):
            axis = "x" if along_x else "y"
            found.append((end - start, f"{label} open on the {side} side, {end - start} nm at {axis}={start}..{end}"))
    return sorted(found, key=lambda item: -item[0])


def _loop(region, box, guarded, label):
    """(hole as a Region or None, reasons, largest opening) of a ring layer."""
    merged = region.merged()
    polygons = list(merged.each())
    if not polygons:
        return None, [f"no {label} drawn"], box.perimeter()
    reasons, gap = [], 0
    if merged.bbox() != box:
        reasons.append(f"{label} outer edge {_box_text(merged.bbox())} differs from the record's {_box_text(box)}")
    if len(polygons) == 1 and polygons[0].holes() == 1:
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        for name, bbox in guarded:
            if not (db.Region(bbox) - hole).is_empty():
                reasons.append(f"guarded instance {name} reaches outside the {label} loop")
        return hole, reasons, gap
    openings = _openings(merged, box, label)
    if openings:
        gap = openings[0][0]
        reasons += [reason for _, reason in openings]
    else:
        holes = sum(polygon.holes() for polygon in polygons)
        reasons.append(f"{label} is {len(polygons)} pieces with {holes} holes, not one closed loop")
    return None, reasons, gap


def _box_text(box):
    return f"{box.left},{box.bottom},{box.right},{box.top}"


def _contact_reasons(contacts, outer, inner):
    """A side or corner of the ring without a contact that sits on both its diffusion and its Metal1."""
    spots = {
        "bottom side": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top side": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left side": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right side": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom-left corner": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
        "bottom-right corner": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
        "top-left corner": db.Box(outer.left, inner.top, inner.left, outer.top),
        "top-right corner": db.Box(inner.right, inner.top, outer.right, outer.top),
    }
    centres = [polygon.bbox().center() for polygon in contacts.each()]
    return [f"no contact on the {spot}" if spot.endswith("side") else f"no contact in the {spot}"
            for spot, box in spots.items() if not any(box.contains(centre) for centre in centres)]


def _check_ring(path, layout, holder, record, nets):
    cell = holder.cell
    instance = holder.instance(record.name, f"ring {record.name}")
    if instance.bbox().empty():
        raise RingCheckError(f"cell {cell.name}: ring {record.name} names an instance that has no shape")
    guarded = []
    for name in record.guarded:
        bbox = holder.instance(name, f"ring {record.name}").bbox()
        if bbox.empty():
            raise RingCheckError(f"cell {cell.name}: ring {record.name} guards instance {name}, which has no shape")
        guarded.append((name, bbox))

    diffusion = _placed(layout, instance, "Activ").merged()
    metal = _placed(layout, instance, "Metal1").merged()
    hole, reasons, gap = _loop(diffusion, record.box, guarded, "diffusion")
    metal_hole, more, metal_gap = _loop(metal, record.box, guarded, "Metal1")
    reasons += more
    gap = max(gap, metal_gap)

    if hole is not None and metal_hole is not None:
        contacts = _placed(layout, instance, "Cont").inside(diffusion & metal)
        reasons += _contact_reasons(contacts, record.box, hole.bbox())

    implant, well = _flat(layout, cell, "pSD"), _flat(layout, cell, "NWell")
    if record.kind == "ptap":
        if not (diffusion - implant).is_empty():
            reasons.append("diffusion is not all in pSD")
        if not (diffusion & well).is_empty():
            reasons.append("diffusion lies in NWell")
    else:
        if not (diffusion - well).is_empty():
            reasons.append("diffusion is not all in NWell")
        if not (diffusion & implant).is_empty():
            reasons.append("diffusion lies in pSD")

    note = ""
    point = _inner_point(metal)
    if point is not None and nets.labels:
        names = nets.names(nets.net("Metal1", point))
        if names and record.net not in names:
            reasons.append(f"its Metal1 is on net {'/'.join(sorted(names))}, not {record.net}")
        elif not names and record.net in {text for text, _ in nets.labels}:
            reasons.append(f"its Metal1 is not joined to net {record.net}")
        elif not names:
            note = f", net {record.net} unlabelled in the cell"
    elif point is not None:
        note = f", net {record.net} unlabelled in the cell"

    guarded_text = ", ".join(record.guarded)
    text = "; ".join(reasons) if reasons else (
        f"{record.kind} {record.net}: diffusion and Metal1 closed around {guarded_text}, contacts on every side and corner{note}")
    return Result("ring", str(path), cell.name, record.name, not reasons, gap, text)


# SHIELDS
def _segment_sides(box, gap):
    """(name, band beside the long side, along x) for both long sides of a segment."""
    if box.width() >= box.height():
        return [("top", db.Box(box.left, box.top, box.right, box.top + gap + 1), True),
                ("bottom", db.Box(box.left, box.bottom - gap - 1, box.right, box.bottom), True)]
    return [("right", db.Box(box.right, box.bottom, box.right + gap + 1, box.top), False),
            ("left", db.Box(box.left - gap - 1, box.bottom, box.left, box.top), False)]


def _ends(box, gap):
    """(name, end zone, along x, cap band, window, side end boxes) for both ends of a segment.

    The end zone is the last square of the wire, where a via or another run takes the net on.
    """
    ends = []
    if box.width() >= box.height():
        for name, x, out in (("right", box.right, 1), ("left", box.left, -1)):
            zone = db.Box(x - out * box.height(), box.bottom, x, box.top)
            cap = db.Box(x, box.bottom, x + out * (gap + 1), box.top)
            window = db.Box(x - out, box.bottom - gap - 1, x + out * (gap + 1), box.top + gap + 1)
            sides = [db.Box(x - out, box.top, x, box.top + gap + 1), db.Box(x - out, box.bottom - gap - 1, x, box.bottom)]
            ends.append((name, zone, True, cap, window, sides))
    else:
        for name, y, out in (("top", box.top, 1), ("bottom", box.bottom, -1)):
            zone = db.Box(box.left, y - out * box.width(), box.right, y)
            cap = db.Box(box.left, y, box.right, y + out * (gap + 1))
            window = db.Box(box.left - gap - 1, y - out, box.right + gap + 1, y + out * (gap + 1))
            sides = [db.Box(box.right, y - out, box.right + gap + 1, y), db.Box(box.left - gap - 1, y - out, box.left, y)]
            ends.append((name, zone, False, cap, window, sides))
    return ends


def _check_shield(path, holder, record, nets):
    cell = holder.cell
    where = f"cell {cell.name}: shield of {record.net}"
    found = {}
    for role, (layer, point) in (("net", record.net_seed), ("quiet net", record.quiet_seed)):
        net = nets.net(layer, point)
        if net is None:
            name = record.net if role == "net" else record.quiet
            raise RingCheckError(f"{where}: {role} {name} has no shape at its seed {layer}:{point.x},{point.y}")
        found[role] = net
    name = f"{record.net}"
    if found["net"].cluster_id == found["quiet net"].cluster_id:
        return Result("shield", str(path), cell.name, name, False, 0,
                      f"net {record.net} and quiet net {record.quiet} are one net")

    findings = []  # (length, reason)
    capped = 0
    for index, (layer, box) in enumerate(record.segments):
        gap = SHIELD_GAP[layer]
        own = nets.shapes(found["net"], layer)
        quiet = nets.shapes(found["quiet net"], layer)
        label = f"{layer}:{_box_text(box)}"
        if not (db.Region(box) - own).is_empty():
            findings.append((0, f"segment {label} is not all on the metal of {record.net}"))
            continue
        others = [(other_layer, other) for number, (other_layer, other) in enumerate(record.segments) if number != index]

        # SIDES
        for side, band, along_x in _segment_sides(box, gap):
            low, high = (box.left, box.right) if along_x else (box.bottom, box.top)
            exempt = []
            for other_layer, other in others:
                if other_layer != layer or not other.touches(box):
                    continue
                beyond = {"top": other.top > box.top, "bottom": other.bottom < box.bottom,
                          "right": other.right > box.right, "left": other.left < box.left}[side]
                if beyond:
                    exempt.append((other.left - gap, other.right + gap) if along_x else (other.bottom - gap, other.top + gap))
            pieces = quiet & db.Region(band)
            axis = "x" if along_x else "y"
            for part_low, part_high in _uncovered(low, high, exempt):
                for start, end in _gaps(pieces, part_low, part_high, along_x):
                    findings.append((end - start, f"{side} side of {label} has no {record.quiet} track within "
                                                  f"{gap} nm for {end - start} nm at {axis}={start}..{end}"))

        # ENDS
        for end, zone, along_x, cap, window, sides in _ends(box, gap):
            if any(other.touches(zone) for _, other in others):
                continue
            low, high = (box.bottom, box.top) if along_x else (box.left, box.right)
            missing = _gaps(quiet & db.Region(cap), low, high, not along_x)
            if missing:
                length = sum(stop - start for start, stop in missing)
                findings.append((length, f"{end} end of {label} has no {record.quiet} cap within {gap} nm "
                                         f"for {length} nm"))
                continue
            joined = any(not (db.Region(piece) & db.Region(cap)).is_empty()
                         and all(not (db.Region(piece) & db.Region(side_box)).is_empty() for side_box in sides)
                         for piece in (quiet & db.Region(window)).merged().each())
            if not joined:
                findings.append((0, f"{end} end of {label}: the cap does not join both side tracks"))
            else:
                capped += 1

    findings.sort(key=lambda item: -item[0])
    gap = findings[0][0] if findings else 0
    text = "; ".join(reason for _, reason in findings) if findings else (
        f"quiet {record.quiet}: {_count(len(record.segments), 'segment')} shielded on both sides, "
        f"{_count(capped, 'end')} capped")
    return Result("shield", str(path), cell.name, name, not findings, gap, text)


# TIES
def _tap_drawn(layout, cell, kind, box):
    """Whether a tap of kind is drawn over box in cell: contacted diffusion in the right implant and well."""
    area = db.Region(box)
    diffusion = _flat(layout, cell, "Activ") & area
    metal = _flat(layout, cell, "Metal1") & area
    if diffusion.is_empty() or _flat(layout, cell, "Cont").inside(diffusion & metal).is_empty():
        return False
    implant, well = _flat(layout, cell, "pSD"), _flat(layout, cell, "NWell")
    if kind == "ptap":
        return (diffusion - implant).is_empty() and (diffusion & well).is_empty()
    return (diffusion - well).is_empty() and (diffusion & implant).is_empty()


class Ties:
    def __init__(self, layout, cells):
        self.layout, self.cells = layout, cells
        self.drawn = {}
        self.ring_areas = {}

    def tapped(self, cell_index, kind, port):
        """Taps of kind on port that the cell records: (drawn, box) pairs."""
        holder = self.cells[cell_index]
        found = []
        for tap_kind, tap_port, box in holder.taps:
            if tap_kind == kind and tap_port == port:
                key = (cell_index, kind, _box_text(box))
                if key not in self.drawn:
                    self.drawn[key] = _tap_drawn(self.layout, holder.cell, kind, box)
                found.append((self.drawn[key], box))
        return found

    def ring_area(self, holder, record):
        """The ring's drawn diffusion, in its cell's coordinates."""
        key = (holder.cell.cell_index(), record.name)
        if key not in self.ring_areas:
            instance = holder.instance(record.name, f"ring {record.name}")
            self.ring_areas[key] = _placed(self.layout, instance, "Activ").merged()
        return self.ring_areas[key]

    def judge(self, levels, device, trans, bulk):
        """How a device placed by trans is tied, or None and the reasons why not; levels as _levels gives them."""
        port, kind = bulk
        reasons = []
        for drawn, box in self.tapped(device.cell_index(), kind, port):
            if drawn:
                return f"by its own {kind} tap of {port}", []
            reasons.append(f"its tap record of {port} at {_box_text(box)} has no contacted {kind} diffusion")
        local = device.bbox().transformed(trans)
        for holder, into, net in levels:
            placed = local.transformed(into)
            for drawn, box in self.tapped(holder.cell.cell_index(), kind, net):
                if drawn:
                    return f"by the {kind} tap of {net} in cell {holder.cell.name}", []
                reasons.append(f"the tap record of {net} in cell {holder.cell.name} at {_box_text(box)} "
                               f"has no contacted {kind} diffusion")
            for record in holder.rings:
                if not (record.box.contains(placed.p1) and record.box.contains(placed.p2)):
                    continue
                if not (self.ring_area(holder, record) & db.Region(placed)).is_empty():
                    continue
                if record.kind == kind and record.net == net:
                    return f"by ring {record.name} ({kind} {net}) in cell {holder.cell.name}", []
                reasons.append(f"it lies in ring {record.name} of cell {holder.cell.name}, which is "
                               f"{record.kind} {record.net}, not {kind} {net}")
        reasons.insert(0, f"bulk {port} ({kind}, net {levels[0][2]}) has no tap in its own tile or the tiles above "
                          f"and no {kind} ring of its net around it")
        return None, reasons


def _check_ties(path, layout, cells):
    ties = Ties(layout, cells)
    results = []

    def walk(cell, chain, names):
        holder = cells[cell.cell_index()]
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            child_holder = cells[instance.cell_index]
            name = _instance_name(instance, f"cell {cell.name}")
            label = name or f"{child.name}@{instance.trans.disp.x},{instance.trans.disp.y}"
            nets = _instance_nets(instance, f"cell {cell.name}, instance {label}")
            transforms = list(instance.cell_inst.each_cplx_trans())
            for number, trans in enumerate(transforms):
                item = label if len(transforms) == 1 else f"{label}[{number}]"
                if child_holder.bulk is not None:
                    port, kind = child_holder.bulk
                    if nets is None:
                        raise RingCheckError(f"cell {cell.name}: instance {label} of {child.name} has a bulk record "
                                             "but no gatra_net record")
                    if port not in nets:
                        raise RingCheckError(f"cell {cell.name}: the gatra_net record of instance {label} "
                                             f"does not name its bulk port {port}")
                    levels = _levels(holder, nets[port], chain)
                    how, reasons = ties.judge(levels, child, trans, (port, kind))
                    results.append(Result("tie", str(path), cell.name, "/".join(names + [item]), how is not None, 0,
                                          how if how else "; ".join(reasons)))
                walk(child, [(holder, trans, nets)] + chain, names + [item])

    for top in layout.top_cells():
        holder = cells[top.cell_index()]
        if holder.bulk is not None:
            port, kind = holder.bulk
            found = ties.tapped(top.cell_index(), kind, port)
            drawn = any(flag for flag, _ in found)
            text = (f"by its own {kind} tap of {port}" if drawn else
                    f"top cell with bulk {port} ({kind}) has no drawn tap of its own")
            results.append(Result("tie", str(path), top.name, top.name, drawn, 0, text))
        walk(top, [], [])
    return results


def _levels(holder, net, up):
    """[(holder, trans from the device's parent into it, the device's bulk net there)], following gatra_net upward."""
    levels = [(holder, db.ICplxTrans(), net)]
    trans = db.ICplxTrans()
    for parent, placement, parent_nets in up:
        trans = placement * trans
        if parent_nets is None or net not in parent_nets:
            break
        net = parent_nets[net]
        levels.append((parent, trans, net))
    return levels


# DEVICES
# A MOS channel is GatPoly over Activ (the kit's nmos and pmos PCells). The rppd and rhigh PCells draw
# their body on PolyRes alone, with GatPoly only at the contact heads. Taps, rings and MIM capacitors
# draw neither.
DEVICES = {"GatPoly over Activ": ("GatPoly", "Activ"), "PolyRes": ("PolyRes",)}


def _micron_text(value):
    return f"{value * kit.DBU:.3f}".rstrip("0").rstrip(".")


class Devices:
    """Device shapes found from geometry, and the bulk-recorded instances that cover them."""

    def __init__(self, layout, cells):
        self.layout, self.cells = layout, cells
        self.regions = {}

    def formed(self, cell_index):
        """{label: region} of the devices that the cell and its subcells form, in its coordinates."""
        if cell_index not in self.regions:
            cell = self.layout.cell(cell_index)
            found = {}
            for label, layers in DEVICES.items():
                region = _flat(self.layout, cell, layers[0])
                for layer in layers[1:]:
                    if not region.is_empty():
                        region &= _flat(self.layout, cell, layer)
                found[label] = region.merged()
            self.regions[cell_index] = found
        return self.regions[cell_index]

    def found(self):
        return any(not region.is_empty() for top in self.layout.top_cells()
                   for region in self.formed(top.cell_index()).values())

    def covered(self, top):
        """{label: region} of the devices formed inside a bulk-recorded instance, in top's coordinates."""
        cover = {label: db.Region() for label in self.formed(top.cell_index())}

        def walk(cell, trans):
            for instance in cell.each_inst():
                child = instance.cell_index
                formed = self.formed(child)
                if all(region.is_empty() for region in formed.values()):
                    continue
                for placement in instance.cell_inst.each_cplx_trans():
                    into = trans * placement
                    if self.cells[child].bulk is None:
                        walk(self.layout.cell(child), into)
                        continue
                    for label, region in formed.items():
                        cover[label] += region.transformed(into)

        walk(top, db.ICplxTrans())
        return cover

    def seat(self, top, label, piece):
        """The cell that a device (a Region in top's coordinates) sits in.

        That is the deepest cell that forms it whole, or, when that cell places nothing (a PCell or a
        stand-in device cell), the cell that places it.
        """
        cell, trans, parent = top, db.ICplxTrans(), None
        while True:
            local = piece.transformed(trans.inverted())
            deeper = None
            for instance in cell.each_overlapping_inst(local.bbox()):
                formed = self.formed(instance.cell_index)[label]
                if formed.is_empty():
                    continue
                for placement in instance.cell_inst.each_cplx_trans():
                    if (local - formed.transformed(placement)).is_empty():
                        deeper = (self.layout.cell(instance.cell_index), trans * placement)
                        break
                if deeper:
                    break
            if deeper is None:
                break
            parent = cell
            cell, trans = deeper
        if parent is not None and cell.child_instances() == 0:
            return parent
        return cell


def _check_devices(path, devices):
    results = []
    for top in devices.layout.top_cells():
        if devices.cells[top.cell_index()].bulk is not None:
            continue
        cover = devices.covered(top)
        for label, region in devices.formed(top.cell_index()).items():
            for polygon in (region - cover[label]).merged().each():
                centre = polygon.bbox().center()
                seat = devices.seat(top, label, db.Region(polygon))
                name = f"{label} at ({_micron_text(centre.x)}, {_micron_text(centre.y)})"
                text = "no bulk record covers it"
                if seat.cell_index() != top.cell_index():
                    text += f", position in top cell {top.name}"
                results.append(Result("device", str(path), seat.name, name, False, 0, text))
    return results


# CHECK
def check(path):
    """Results of every ring, shield and bulk tie in the GDS at path, and of every device that no bulk record
    covers; RingCheckError when it cannot be judged."""
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise RingCheckError(f"{path}: empty GDS, no cell")
    if abs(layout.dbu - kit.DBU) > 1e-12:
        raise RingCheckError(f"{path}: database unit {layout.dbu} um, not the kit's {kit.DBU} um")
    known = kit_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and any(not cell.shapes(index).is_empty() for cell in layout.each_cell()):
            raise RingCheckError(f"{path}: layer {info.layer}/{info.datatype} is no layer of the kit")
    try:
        cells = {cell.cell_index(): Cell(layout, cell) for cell in layout.each_cell()}
        devices = Devices(layout, cells)
        if not any(holder.rings or holder.shields or holder.bulk for holder in cells.values()) and not devices.found():
            raise RingCheckError("no device, and no ring, shield or bulk record in any cell")
        results = []
        for holder in cells.values():
            if not (holder.rings or holder.shields):
                continue
            nets = Nets(layout, holder.cell)
            for record in holder.rings:
                results.append(_check_ring(path, layout, holder, record, nets))
            for record in holder.shields:
                results.append(_check_shield(path, holder, record, nets))
        results += _check_ties(path, layout, cells)
        results += _check_devices(path, devices)
    except RingCheckError as error:
        raise RingCheckError(f"{path}: {error}") from None
    return worst_first(results)


ORDER = {"ring": 0, "shield": 1, "tie": 2, "device": 3}


def worst_first(results):
    return sorted(results, key=lambda result: (result.passed, -result.gap, ORDER[result.kind],
                                               result.file, result.cell, result.name))


def check_files(paths):
    results = []
    for path in paths:
        results += check(path)
    return worst_first(results)


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def summary(results):
    failed = [result for result in results if not result.passed]
    # Only a device that no record covers becomes a result, so devices are counted only when one fails.
    totals = {kind: sum(result.kind == kind for result in results) for kind in ORDER}
    counts = ", ".join(_count(total, kind) for kind, total in totals.items() if total or kind != "device")
    files = _count(len({result.file for result in results}), "file")
    if failed:
        worst = failed[0]
        return (f"rings FAIL: {len(failed)} of {len(results)} items fail ({counts} in {files}), "
                f"worst {worst.kind} {worst.name} in cell {worst.cell}")
    return f"rings pass: {counts} in {files}"


def main(argv=None):
    description = ("Hold every guard ring, shield and bulk tie of a GDS to its records, "
                   "and every MOS channel and resistor body to a bulk record.")
    return command(argv, "rings", description, check_files, summary, RingCheckError)


if __name__ == "__main__":
    sys.exit(main())
