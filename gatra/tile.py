import dataclasses
from pathlib import Path

import klayout.db as db

from gatra import kit

# GDS keeps only numbered properties, so each record is a "key=value" string under its own attribute number.
GROUP_ATTRIBUTE = 1  # on an instance: "gatra_group=NAME[,NAME]"
NAME_ATTRIBUTE = 2  # on an instance: "gatra_name=NAME"
AXIS_ATTRIBUTE = 3  # on the tile's cell: "gatra_axis=GROUP AXIS POSITION LAYER COUNT;..." with POSITION in dbu
RING_ATTRIBUTE = 4  # on the cell: "gatra_ring=INSTANCE KIND NET LEFT,BOTTOM,RIGHT,TOP GUARDED,GUARDED;..."
SHIELD_ATTRIBUTE = 5  # on the cell: "gatra_shield=NET QUIET NET_SEED QUIET_SEED SEGMENT SEGMENT ...;..."
BULK_ATTRIBUTE = 6  # on a device tile's cell: "gatra_bulk=PORT KIND", its bulk port and ptap (substrate) or ntap (n-well)
TAP_ATTRIBUTE = 7  # on a tile's cell: "gatra_tap=KIND PORT LEFT,BOTTOM,RIGHT,TOP;...", taps drawn in the tile itself
NET_ATTRIBUTE = 8  # on an instance: "gatra_net=PORT:NET,PORT:NET", the nets its bulk ports are tied to here
# A SEED is LAYER:X,Y, a point on the net's metal; a SEGMENT is LAYER:LEFT,BOTTOM,RIGHT,TOP. All in dbu.


@dataclasses.dataclass
class Pin:
    name: str
    layer: str  # a metal of kit.METALS
    box: db.Box  # dbu

    def __post_init__(self):
        if self.layer not in kit.METALS:
            raise kit.KitError(f"pin {self.name} is on {self.layer!r}, which is no metal")

    def moved(self, trans):
        return Pin(self.name, self.layer, self.box.transformed(trans))


@dataclasses.dataclass
class Group:
    name: str
    members: list  # instance names
    axis: str  # "x", "y" or "point"
    position: object  # dbu: the x of a vertical axis, the y of a horizontal one, a db.Point for "point"
    layer: str = "GatPoly"  # a member's position is the centroid of its shapes on this layer

    def __post_init__(self):
        if self.axis not in ("x", "y", "point"):
            raise kit.KitError(f"group {self.name} has axis {self.axis!r}, not x, y or point")
        if self.layer not in kit.LAYERS:
            raise kit.KitError(f"group {self.name} is measured on {self.layer!r}, which is no layer of the kit")
        if any(character in self.name for character in " ,;="):
            raise kit.KitError(f"group name {self.name!r} holds a space, comma, semicolon or equals sign")


@dataclasses.dataclass
class Ring:
    name: str  # the ring's instance in the tile that records it
    kind: str  # "ptap" or "ntap"
    net: str  # the net that it ties
    box: db.Box  # outer edge of its diffusion, dbu, in the recording tile's coordinates
    guarded: list = dataclasses.field(default_factory=list)  # instances inside it

    def __post_init__(self):
        if self.kind not in ("ptap", "ntap"):
            raise kit.KitError(f"ring {self.name} has kind {self.kind!r}, not ptap or ntap")
        _check_words(f"ring {self.name}", [self.name, self.net] + list(self.guarded))


@dataclasses.dataclass
class Shield:
    net: str
    quiet: str  # the net of the shield tracks
    net_seed: tuple  # (layer, db.Point) on the net's metal
    quiet_seed: tuple  # (layer, db.Point) on the quiet net's own metal, away from the shield
    segments: list  # [(layer, db.Box)], the routed wires of the net that the shield runs beside

    def __post_init__(self):
        _check_words(f"shield of {self.net}", [self.net, self.quiet])
        for layer, _ in [self.net_seed, self.quiet_seed] + list(self.segments):
            if layer not in kit.METALS:
                raise kit.KitError(f"shield of {self.net} names {layer!r}, which is no metal")
        if not self.segments:
            raise kit.KitError(f"shield of {self.net} has no segment")


@dataclasses.dataclass
class Tap:
    kind: str  # "ptap" or "ntap"
    port: str  # the port it ties
    box: db.Box


def _check_words(what, words):
    for word in words:
        if not word or not isinstance(word, str) or any(character in word for character in " ,;=:"):
            raise kit.KitError(f"{what}: name {word!r} is empty or holds a space, comma, colon, semicolon or equals sign")


def _box_text(box):
    return f"{box.left},{box.bottom},{box.right},{box.top}"


_built = {}


def shared_layout():
    """The layout that generators draw into when none is given."""
    if "layout" not in _built:
        _built["layout"] = kit.new_layout()
    return _built["layout"]


def cached(layout, name, build):
    """The tile name of layout, built by build(layout, name) on first use."""
    layout = layout or shared_layout()
    tiles = _built.setdefault(id(layout), {})
    if name not in tiles:
        if layout.has_cell(name):
            raise kit.KitError(f"cell {name} exists in the layout but was not built by GATRA")
        tiles[name] = build(layout, name)
    return tiles[name]


def length_name(text):
    """"0p5u" from "0.5u", for cell names."""
    return text.strip().replace(".", "p")


class Tile:
    def __init__(self, name, layout, ports, spice="", cell=None):
        self.name = name
        self.layout = layout
        self.cell = cell or layout.create_cell(name)
        self.ports = list(ports)
        self.pins = {port: [] for port in self.ports}
        self.spice = spice
        self.children = []
        self.groups = []
        self.rings = []
        self.shields = []
        self.taps = []
        self.bulk = None  # (port, kind) for a device tile whose subcircuit has a bulk terminal
        self.instances = {}

    # DRAWING
    def shapes(self, name):
        return self.cell.shapes(kit.layer(self.layout, name))

    def box(self, name, box):
        self.shapes(name).insert(box)

    def add_pin(self, port, layer, box):
        if port not in self.pins:
            raise kit.KitError(f"tile {self.name} has no port {port}")
        self.pins[port].append(Pin(port, layer, box))

    def place(self, child, x=0, y=0, rotation=0, mirror=False, name=None):
        """An instance of child at (x, y) dbu, turned by rotation degrees (a multiple of 90) after mirroring in x."""
        if rotation % 90:
            raise kit.KitError(f"rotation {rotation} is no multiple of 90 degrees")
        trans = db.Trans(int(rotation // 90) % 4, bool(mirror), int(x), int(y))
        instance = self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        if child not in self.children:
            self.children.append(child)
        if name is not None:
            if name in self.instances:
                raise kit.KitError(f"tile {self.name} already has an instance {name}")
            self.instances[name] = instance
            instance.set_property(NAME_ATTRIBUTE, f"gatra_name={name}")
        return instance

    def child_pins(self, instance, port):
        """The pins of a placed child's port, in this tile's coordinates."""
        child = next(tile for tile in self.children if tile.cell.cell_index() == instance.cell_index)
        return [pin.moved(instance.trans) for pin in child.pins[port]]

    # RECORDS
    def add_group(self, group):
        missing = [member for member in group.members if member not in self.instances]
        if missing:
            raise kit.KitError(f"group {group.name} names instances that tile {self.name} lacks: {', '.join(missing)}")
        repeated = sorted({member for member in group.members if group.members.count(member) > 1})
        if repeated:
            raise kit.KitError(f"group {group.name} names {', '.join(repeated)} more than once")
        self.groups.append(group)
        for member in group.members:
            instance = self.instances[member]
            names = [group.name]
            old = instance.property(GROUP_ATTRIBUTE)
            if old:
                names = old.split("=", 1)[1].split(",") + names
            instance.set_property(GROUP_ATTRIBUTE, "gatra_group=" + ",".join(names))
        self.cell.set_property(AXIS_ATTRIBUTE, "gatra_axis=" + ";".join(
            f"{item.name} {item.axis} "
            + (f"{item.position.x},{item.position.y}" if item.axis == "point" else str(item.position))
            + f" {item.layer} {len(item.members)}"
            for item in self.groups))

    def add_ring(self, ring):
        if not ring.guarded:
            raise kit.KitError(f"ring {ring.name} guards no instance")
        missing = [name for name in [ring.name] + list(ring.guarded) if name not in self.instances]
        if missing:
            raise kit.KitError(f"ring {ring.name} names instances that tile {self.name} lacks: {', '.join(missing)}")
        self.rings.append(ring)
        self.cell.set_property(RING_ATTRIBUTE, "gatra_ring=" + ";".join(
            f"{item.name} {item.kind} {item.net} {_box_text(item.box)} {','.join(item.guarded)}" for item in self.rings))

    def add_shield(self, shield):
        self.shields.append(shield)

        def seed(pair):
            return f"{pair[0]}:{pair[1].x},{pair[1].y}"

        self.cell.set_property(SHIELD_ATTRIBUTE, "gatra_shield=" + ";".join(
            f"{item.net} {item.quiet} {seed(item.net_seed)} {seed(item.quiet_seed)} "
            + " ".join(f"{layer}:{_box_text(box)}" for layer, box in item.segments) for item in self.shields))

    def set_bulk(self, port, kind):
        """Marks a device tile whose port is a bulk terminal of kind ptap (substrate) or ntap (n-well)."""
        if port not in self.ports or kind not in ("ptap", "ntap"):
            raise kit.KitError(f"tile {self.name}: bulk {port!r} of kind {kind!r} is no port or no ptap or ntap")
        self.bulk = (port, kind)
        self.cell.set_property(BULK_ATTRIBUTE, f"gatra_bulk={port} {kind}")

    def add_tap(self, tap):
        if tap.port not in self.ports or tap.kind not in ("ptap", "ntap"):
            raise kit.KitError(f"tile {self.name}: tap of {tap.port!r}, kind {tap.kind!r}, is no port or no ptap or ntap")
        self.taps.append(tap)
        self.cell.set_property(TAP_ATTRIBUTE, "gatra_tap=" + ";".join(
            f"{item.kind} {item.port} {_box_text(item.box)}" for item in self.taps))

    def tie(self, instance_name, nets):
        """Records on a placed instance the nets that its bulk ports are tied to in this tile, {port: net}."""
        if instance_name not in self.instances:
            raise kit.KitError(f"tile {self.name} has no instance {instance_name}")
        _check_words(f"instance {instance_name}", list(nets) + list(nets.values()))
        self.instances[instance_name].set_property(
            NET_ATTRIBUTE, "gatra_net=" + ",".join(f"{port}:{net}" for port, net in nets.items()))

    # VIEWS
    def labels(self):
        """One text a port, on the label layer of its first pin's metal, at the pin's centre."""
        placed = []
        for port in self.ports:
            if not self.pins[port]:
                raise kit.KitError(f"tile {self.name} has no pin for port {port}")
            pin = self.pins[port][0]
            shapes = self.shapes(kit.label_layer(pin.layer))
            placed.append((shapes, shapes.insert(db.Text(port, db.Trans(pin.box.center())))))
        return placed

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        placed = self.labels()
        try:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            options.gds2_write_cell_properties = True
            options.select_cell(self.cell.cell_index())
            self.layout.write(str(path), options)
        finally:
            for shapes, shape in placed:
                shapes.erase(shape)
        return path

    def subcircuits(self, seen=None):
        seen = set() if seen is None else seen
        texts = []
        for child in self.children:
            texts += child.subcircuits(seen)
        if self.name not in seen:
            seen.add(self.name)
            texts.append(self.spice.strip() + "\n")
        return texts

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(self.subcircuits()))
        return path

    @property
    def bbox(self):
        return self.cell.bbox()


def read_groups(path):
    """{instance name: [group names]} and {group: (axis, position, layer, member count)} from a GDS written by
    Tile.write_gds, top cell only."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    members, axes = {}, {}
    for instance in top.each_inst():
        name, groups = instance.property(NAME_ATTRIBUTE), instance.property(GROUP_ATTRIBUTE)
        if name and groups:
            members[name.split("=", 1)[1]] = groups.split("=", 1)[1].split(",")
    text = top.property(AXIS_ATTRIBUTE)
    for item in (text.split("=", 1)[1].split(";") if text else []):
        group, axis, position, measured, count = item.split()
        axes[group] = (axis, tuple(int(value) for value in position.split(",")) if axis == "point" else int(position),
                       measured, int(count))
    return members, axes
