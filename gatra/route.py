import klayout.db as db

from gatra import kit

R = kit.RULES

# Square landing pads: M1 and M2 to M5 pads are sized for the via endcaps (V1.c1, Vn.c1) and
# the minimum areas (M1.d 0.09 um2, Mn.d 0.144 um2); TopMetal1 for TM1.a.
PAD = {"Metal1": 300, "Metal2": 380, "Metal3": 380, "Metal4": 380, "Metal5": 380, "TopMetal1": 1640}


def _snap(value):
    grid = R["grid"]
    return int(round(value / grid)) * grid


def wire(tile, metal, start, end, width=None):
    """A straight wire on metal from start to end (db.Point, dbu), squared off half a width past each end."""
    if metal not in kit.METALS:
        raise kit.KitError(f"{metal!r} is no metal")
    least = R["metal1_width"] if metal == "Metal1" else R["topmetal1_width"] if metal == "TopMetal1" else R["metal_width"]
    width = least if width is None else width
    if width < least:
        raise kit.KitError(f"{metal} wire of {width} nm is under the {least} nm minimum width")
    if start.x != end.x and start.y != end.y:
        raise kit.KitError(f"wire from {start} to {end} is not straight")
    grid = R["grid"]
    if width % (2 * grid) or any(value % grid for value in (start.x, start.y, end.x, end.y)):
        raise kit.KitError(f"{metal} wire from {start} to {end}, {width} nm wide, would leave the {grid} nm grid")
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                 min(start.x, end.x) - half + abs(end.x - start.x) + 2 * half,
                 min(start.y, end.y) - half + abs(end.y - start.y) + 2 * half)
    tile.box(metal, box)
    return box


def via_stack(tile, bottom, top, point, pads=True):
    """Vias from metal bottom up to metal top at point, with a landing pad on every metal between."""
    order = kit.METALS
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise kit.KitError(f"no via stack from {bottom!r} up to {top!r}")
    x, y = _snap(point.x), _snap(point.y)
    low, high = order.index(bottom), order.index(top)
    boxes = {}
    for level in range(low, high):
        via = kit.VIAS[level]
        half = (R["topvia1_size"] if via == "TopVia1" else R["via_size"]) // 2
        tile.box(via, db.Box(x - half, y - half, x + half, y + half))
    for level in range(low, high + 1):
        metal = order[level]
        size = PAD[metal]
        if metal == "Metal5" and level < high:
            size = max(size, R["topvia1_size"] + 2 * R["topvia1_metal5_enclosure"])
        half = size // 2
        boxes[metal] = db.Box(x - half, y - half, x + half, y + half)
        if pads or low < level < high:
            tile.box(metal, boxes[metal])
    return boxes


# CHANNEL ROUTER
WIDTH = 200  # Metal4 verticals and Metal5 tracks, M4.a and M5.a
PITCH = 600  # track to track in the channel
END = R["via_size"] // 2 + R["via_endcap"]  # wire end past a via centre, Vn.c1
LEAST = -(-R["metal_min_area"] // WIDTH)  # shortest wire that keeps Mn.d
STEP = 50  # between candidate columns
BUCKET = 2000

# Every metal is held to its wide-line space, because straps and plates beside a wire can be wide.
SPACE = {"Metal2": R["metal_wide_space"], "Metal3": R["metal_wide_space"], "Metal4": R["metal_wide_space"],
         "Metal5": R["metal_wide_space"], "Via1": R["via_space"], "Via2": R["via_space"], "Via3": R["via_space"],
         "Via4": R["via_space"]}
LIFT = {"Metal1": ["Via1", "Metal2", "Via2", "Metal3", "Via3"], "Metal2": ["Via2", "Metal3", "Via3"],
        "Metal3": ["Via3"], "Metal4": []}
ENCLOSURE = {"Metal1": R["via1_enclosure"], "Metal2": R["via_enclosure"], "Metal3": R["via_enclosure"]}


class RouteError(kit.KitError):
    pass


class _Index:
    """Boxes of one layer in square buckets, each with its net (None for shapes the router did not draw)."""

    def __init__(self):
        self.buckets = {}

    def _keys(self, box):
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield i, j

    def add(self, box, net):
        for key in self._keys(box):
            self.buckets.setdefault(key, []).append((box, net))

    def near(self, box):
        seen = set()
        for key in self._keys(box):
            for item in self.buckets.get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


class Router:
    """Routes nets between pins of placed tiles through a channel of horizontal Metal5 tracks.

    Each pin is lifted by a via stack to a Metal4 vertical that runs straight to its net's track and
    ends there on one Via4. Every vertical searches its own column across its pin, from the pin's left
    end and narrowest pins first. The stack and the vertical must keep the layer's space (wide-metal
    space on metals, via space on vias) from every shape already in the tile and every shape the
    router has drawn, whatever its net. A vertical therefore never touches a foreign via or wire, and a
    pin with no free column is an error rather than a short.

    Each net has one track. Nets share a row of the channel only where their spans, taken over the
    whole width of their pins, keep the Metal5 space. Rows are PITCH apart and ordered by the mean
    height of their nets' pins. A Via4 is drawn only where a vertical ends on its own net's track, so
    a track is never joined by another net. The plan needs only the pins' x, so the channel's height is
    known before the tiles beyond it are placed.

    Pins may be on Metal1 to Metal4. The Metal2 and Metal3 pads of a stack are 380 nm squares, and a
    Metal1, Metal2 or Metal3 pin encloses its own via. A Metal4 pin (a MIM terminal brought down) takes
    its vertical at its centre. The channel must hold no Metal4 or Metal5 but the router's.
    """

    def __init__(self, tile, bottom):
        self.tile = tile
        self.bottom = bottom
        self.nets = {}
        self.heights = {}  # net -> y of its track
        self.tracks = {}  # net -> Metal5 box
        self.drawn = []  # (net, layer, box)
        self.index = None

    def add(self, net, pins):
        if not net or not isinstance(net, str):
            raise RouteError(f"net name {net!r} must be a non-empty string")
        if net in self.nets:
            raise RouteError(f"net {net} is added twice")
        pins = list(pins)
        if not pins:
            raise RouteError(f"net {net} has no pin to route")
        for pin in pins:
            if pin.layer not in LIFT:
                raise RouteError(f"pin {pin.name} of net {net} is on {pin.layer}, which the router does not lift from")
            self._window(pin, 0)
        self.nets[net] = pins

    def track(self, net):
        if net not in self.tracks:
            raise RouteError(f"net {net!r} was not routed" + ("" if net in self.nets else ", it is unknown to the router"))
        return self.tracks[net]

    # PLAN
    def span(self, net):
        """The widest that net's track can be: the x windows of its pins, with the wire ends and Mn.d."""
        windows = [self._window(pin, 0) for pin in self.nets[net]]
        low, high = min(window[0] for window in windows), max(window[1] for window in windows)
        return low - END, max(high + END, high - END + LEAST)

    def plan(self):
        """Puts each net on a row, left edge first, and returns the channel's height."""
        if not self.nets:
            raise RouteError("no net to route")
        rows = []  # [right end, [nets]]
        for net in sorted(self.nets, key=lambda net: (self.span(net), net)):
            left, right = self.span(net)
            for row in rows:
                if row[0] + SPACE["Metal5"] <= left:
                    row[0] = right
                    row[1].append(net)
                    break
            else:
                rows.append([right, [net]])

        def height(members):
            pins = [pin for net in members for pin in self.nets[net]]
            return sum(pin.box.center().y for pin in pins) / len(pins)

        rows.sort(key=lambda row: (height(row[1]), row[1]))
        self.heights = {net: self.bottom + PITCH // 2 + index * PITCH for index, row in enumerate(rows) for net in row[1]}
        return len(rows) * PITCH

    # CHECKS
    def _build_index(self):
        self.index = {name: _Index() for name in SPACE}
        for name in SPACE:
            region = db.Region(self.tile.cell.begin_shapes_rec(kit.layer(self.tile.layout, name))).merged()
            for polygon in region.each():
                for part in ([polygon.bbox()] if polygon.is_box() else
                             [piece.bbox() for piece in polygon.decompose_trapezoids()]):
                    self.index[name].add(part, None)

    def _blocker(self, layer, box, ignore=None):
        """The first shape on layer closer to box than the layer's space, as (box, net), or None."""
        grown = box.enlarged(SPACE[layer], SPACE[layer])
        for other, net in self.index[layer].near(grown):
            if other.overlaps(grown) and not (ignore is not None and other.overlaps(ignore)):
                return other, net
        return None

    def _draw(self, net, layer, box):
        self.tile.box(layer, box)
        self.index[layer].add(box, net)
        self.drawn.append((net, layer, box))

    # GEOMETRY
    @staticmethod
    def _window(pin, toward):
        """Via centres allowed on pin: an x range and one y, the one nearest the channel on a tall pin."""
        box = pin.box
        if pin.layer == "Metal4":
            centre = box.center()
            return centre.x, centre.x, centre.y
        half = R["via_size"] // 2
        enclosure = ENCLOSURE[pin.layer]
        wide = box.width() >= box.height()
        along, across = (R["via_endcap"], enclosure) if wide else (enclosure, R["via_endcap"])
        low, high = box.left + half + along, box.right - half - along
        bottom, top = box.bottom + half + across, box.top - half - across
        grid = R["grid"]
        low, high = -(-low // grid) * grid, high // grid * grid
        if low > high or bottom > top:
            raise RouteError(f"pin {pin.name} at {box} on {pin.layer} is too small for a via")
        if box.height() > 1000:
            y = top if toward > box.center().y else bottom
        else:
            y = (bottom + top) // 2
        return low, high, y // grid * grid

    @staticmethod
    def _stack(layer, x, y):
        shapes = []
        for name in LIFT[layer]:
            half = (R["via_size"] if name.startswith("Via") else PAD[name]) // 2
            shapes.append((name, db.Box(x - half, y - half, x + half, y + half)))
        return shapes

    @staticmethod
    def _vertical(x, y, end):
        low, high = min(y, end) - END, max(y, end) + END
        if high - low < LEAST:
            if y < end:
                low = high - LEAST
            else:
                high = low + LEAST
        return db.Box(x - WIDTH // 2, low, x + WIDTH // 2, high)

    # ROUTING
    def route(self):
        """Draws every net and returns {net: Metal5 track box}."""
        self.plan()
        self._build_index()
        jobs = []
        for net, pins in self.nets.items():
            for pin in pins:
                low, high, y = self._window(pin, self.heights[net])
                jobs.append((high - low, net, low, y, pin))
        jobs.sort(key=lambda job: job[:4])

        columns = {}
        for _, net, low, y, pin in jobs:
            end = self.heights[net]
            high = self._window(pin, end)[1]
            ignore = pin.box if pin.layer == "Metal4" else None
            for x in list(range(low, high, STEP)) + [high]:
                shapes = self._stack(pin.layer, x, y) + [("Metal4", self._vertical(x, y, end))]
                if not any(self._blocker(layer, box, ignore if layer == "Metal4" else None) for layer, box in shapes):
                    for layer, box in shapes:
                        self._draw(net, layer, box)
                    columns.setdefault(net, []).append(x)
                    break
            else:
                middle = (low + high) // 2
                blocked = [(layer, found) for layer, box in self._stack(pin.layer, middle, y) + [("Metal4", self._vertical(middle, y, end))]
                           for found in [self._blocker(layer, box, ignore if layer == "Metal4" else None)] if found]
                raise RouteError(f"no free column for pin {pin.name} of net {net} on {pin.layer} at {pin.box}; in its middle it meets "
                                 + ", ".join(f"{other} on {layer} ({owner or 'a tile'})" for layer, (other, owner) in blocked))

        for net in sorted(self.nets, key=lambda net: (self.heights[net], net)):
            y, xs = self.heights[net], columns[net]
            left = min(xs) - END
            track = db.Box(left, y - WIDTH // 2, max(max(xs) + END, left + LEAST), y + WIDTH // 2)
            vias = [db.Box(x - R["via_size"] // 2, y - R["via_size"] // 2, x + R["via_size"] // 2, y + R["via_size"] // 2) for x in xs]
            if self._blocker("Metal5", track) or any(self._blocker("Via4", via) for via in vias):
                raise RouteError(f"track of net {net} at y={y} meets other Metal5 or Via4 in the channel")
            self._draw(net, "Metal5", track)
            for via in vias:
                self._draw(net, "Via4", via)
            self.tracks[net] = track
        return dict(self.tracks)
