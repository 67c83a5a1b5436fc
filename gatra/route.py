import heapq

import klayout.db as db

from gatra import kit
from gatra.tile import Shield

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
SHIELD_GAP = SPACE["Metal4"]  # a shield rail or cap to the shielded vertical
SHIELD_OFFSET = WIDTH + SHIELD_GAP  # vertical's centre to a rail's centre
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
    height of their nets' pins. A track can be made to reach a given x (reach), and two groups of nets
    can be kept on opposite sides of a quiet net's row (screen). A Via4 is drawn only where a vertical
    ends on its own net's track, so a track is never joined by another net. The plan needs only the
    pins' x, so the channel's height is known before the tiles beyond it are placed.

    Pins may be on Metal1 to Metal4. The Metal2 and Metal3 pads of a stack are 380 nm squares, and a
    Metal1, Metal2 or Metal3 pin encloses its own via. A Metal4 pin (a MIM terminal brought down) takes
    its vertical at its centre. The channel must hold no Metal4 or Metal5 but the router's.
    """

    def __init__(self, tile, bottom):
        self.tile = tile
        self.bottom = bottom
        self.shields = {}  # net -> quiet net
        self.pairs = []  # (first, second)
        self.halves = {}  # net -> x range of the column of a one-pin net in a pair
        self.reaches = {}  # net -> x that its track must reach
        self.screens = []  # (nets below, nets above, quiet net between)
        self.unplated = []  # (pin, crossing box) that no plate could screen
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
        windows = [self._columns(net, index) for index in range(len(self.nets[net]))]
        # A quiet net's track reaches the rails of every net that it shields.
        windows += [(low - SHIELD_OFFSET, high + SHIELD_OFFSET) for shielded, quiet in self.shields.items() if quiet == net
                    for low, high in [self._columns(shielded, 0)]]
        if net in self.reaches:
            windows.append((self.reaches[net], self.reaches[net]))
        low, high = min(window[0] for window in windows), max(window[1] for window in windows)
        return low - END, max(high + END, high - END + LEAST)

    def _columns(self, net, index):
        """The x range of a pin's column: its window, or the half that a pair of one-pin nets gives it."""
        low, high, _ = self._window(self.nets[net][index], 0)
        return self.halves.get(net, (low, high))

    def _split(self):
        """Gives each pair of one-pin nets whose windows overlap one half each, the first the left, so that
        both fit on one row and the second mirrors the first about the middle of their pins."""
        self.halves = {}
        for first, second in self.pairs:
            if len(self.nets[first]) != 1:
                continue
            (low, high, _), (other_low, other_high, _) = (self._window(self.nets[net][0], 0) for net in (first, second))
            if high < other_low:
                continue
            pins = [self.nets[net][0].box for net in (first, second)]
            middle = (pins[0].left + pins[0].right + pins[1].left + pins[1].right) // 4
            keep = SHIELD_OFFSET + WIDTH // 2 + SPACE["Metal4"]  # room for two shielded corridors
            left, right = (low, (middle - keep) // R["grid"] * R["grid"]), (-(-(middle + keep) // R["grid"]) * R["grid"], other_high)
            if left[0] > left[1] or right[0] > right[1]:
                raise RouteError(f"pins of {first} and {second} are too narrow to take two columns {2 * keep} nm apart")
            self.halves[first], self.halves[second] = left, right

    def plan(self):
        """Puts each net on a row, left edge first, and returns the channel's height. The two nets of a
        pair of one-pin nets go on one row together."""
        if not self.nets:
            raise RouteError("no net to route")
        self._split()
        together = {first: second for first, second in self.pairs if first in self.halves}
        later = set(together.values())
        rows = []  # [right end, [nets]]
        for net in sorted(self.nets, key=lambda net: (self.span(net), net)):
            if net in later:
                continue
            left, right = self.span(net)
            members = [net]
            if net in together:
                members.append(together[net])
                right = self.span(together[net])[1]
            for row in rows:
                if row[0] + SPACE["Metal5"] <= left:
                    row[0] = right
                    row[1].extend(members)
                    break
            else:
                rows.append([right, members])

        def height(members):
            # A row that holds a shielded net goes next to the shielded pins, so that the shielded run is short.
            shielded = [pin for net in members if net in self.shields for pin in self.nets[net]]
            if shielded:
                below = sum(pin.box.center().y for pin in shielded) / len(shielded) < self.bottom
                return float("-inf") if below else float("inf")
            pins = [pin for net in members for pin in self.nets[net]]
            return sum(pin.box.center().y for pin in pins) / len(pins)

        rows.sort(key=lambda row: (height(row[1]), row[1]))
        for below, above, quiet in self.screens:
            rows = self._screened(rows, below, above, quiet)
        self.heights = {net: self.bottom + PITCH // 2 + index * PITCH for index, row in enumerate(rows) for net in row[1]}
        return len(rows) * PITCH

    @staticmethod
    def _screened(rows, below, above, quiet):
        """Rows reordered so that every row of below lies under the quiet net's row and every row of above
        over it. A moved row goes next to the quiet row, and the others keep their order."""
        def holds(row, group):
            return any(net in group for net in row[1])

        for row in rows:
            if holds(row, below) and holds(row, above):
                raise RouteError(f"nets {', '.join(row[1])} share a row, so {quiet} cannot lie between them")
        index = next(index for index, row in enumerate(rows) if quiet in row[1])
        lower = [row for row in rows[:index] if not holds(row, above)]
        upper = [row for row in rows[index + 1:] if not holds(row, below)]
        sunk = [row for row in rows[index + 1:] if holds(row, below)]
        lifted = [row for row in rows[:index] if holds(row, above)]
        return lower + sunk + [rows[index]] + lifted + upper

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
    # SHIELDS AND PAIRS
    def shield(self, net, quiet="VSS"):
        """Shields net, which must have one pin, by quiet Metal4 rails beside its vertical, capped at both
        ends and joined to the quiet net's track by Via4. Metal1 and Metal2 that the vertical crosses
        between its pin and its track get a quiet Metal3 plate where Metal3 is free."""
        for name in (net, quiet):
            if name not in self.nets:
                raise RouteError(f"net {name!r} is unknown to the router, so it cannot take part in a shield")
        if net == quiet:
            raise RouteError(f"net {net} cannot shield itself")
        if len(self.nets[net]) != 1:
            raise RouteError(f"net {net} has {len(self.nets[net])} pins; only a net of one pin can be shielded here")
        self.shields[net] = quiet

    def pair(self, first, second):
        """Routes second as the mirror of first, pin by pin in the order given to add(), and lengthens the
        shorter of the two until their routed lengths are equal."""
        for name in (first, second):
            if name not in self.nets:
                raise RouteError(f"net {name!r} is unknown to the router, so it cannot be paired")
        if first == second or len(self.nets[first]) != len(self.nets[second]):
            raise RouteError(f"nets {first} and {second} cannot be paired: a pair needs two nets of as many pins")
        if any(net in pair for pair in self.pairs for net in (first, second)):
            raise RouteError(f"net {first} or {second} is already in a pair")
        self.pairs.append((first, second))

    def reach(self, net, x):
        """Makes net's track run at least to x, where something beyond the channel joins it."""
        if net not in self.nets:
            raise RouteError(f"net {net!r} is unknown to the router, so its track cannot reach x={x}")
        self.reaches[net] = x

    def screen(self, below, above, quiet="VSS"):
        """Puts the rows of the nets below under the quiet net's row and the rows of the nets above over
        it, so that its track lies between the two groups."""
        for name in list(below) + list(above) + [quiet]:
            if name not in self.nets:
                raise RouteError(f"net {name!r} is unknown to the router, so it cannot take part in a screen")
        if quiet in below or quiet in above or set(below) & set(above):
            raise RouteError(f"the nets below and above {quiet} must be two separate groups that leave it out")
        self.screens.append((tuple(below), tuple(above), quiet))

    def length(self, net):
        """Routed length of net: its Metal4 verticals and its Metal5 track, along their runs."""
        return sum(box.height() if layer == "Metal4" else box.width()
                   for owner, layer, box in self.drawn if owner == net and layer in ("Metal4", "Metal5"))

    def _shield_shapes(self, vertical, quiet_y):
        """Quiet rails on both sides of a vertical, reaching the quiet track, and a cap across each end."""
        low = min(vertical.bottom - SHIELD_GAP - WIDTH, quiet_y - END)
        high = max(vertical.top + SHIELD_GAP + WIDTH, quiet_y + END)
        middle = vertical.center().x
        reach = SHIELD_OFFSET + WIDTH // 2
        return [
            ("Metal4", db.Box(middle - reach, low, middle - reach + WIDTH, high)),
            ("Metal4", db.Box(middle + reach - WIDTH, low, middle + reach, high)),
            ("Metal4", db.Box(middle - reach, vertical.bottom - SHIELD_GAP - WIDTH, middle + reach, vertical.bottom - SHIELD_GAP)),
            ("Metal4", db.Box(middle - reach, vertical.top + SHIELD_GAP, middle + reach, vertical.top + SHIELD_GAP + WIDTH)),
        ]

    def _plates(self, vertical, pin):
        """Quiet Metal3 plates under the vertical where it crosses Metal1 or Metal2 between pin and track,
        each with a Via3 up to both rails; a crossing with no free Metal3 is listed in self.unplated."""
        middle = vertical.center().x
        footprint = db.Box(middle - WIDTH // 2, vertical.bottom, middle + WIDTH // 2, vertical.top)
        beyond = pin.box.top + SPACE["Metal4"] if vertical.center().y > pin.box.center().y else pin.box.bottom - SPACE["Metal4"]
        crossings = db.Region()
        for layer in ("Metal1", "Metal2"):
            region = db.Region(self.tile.cell.begin_shapes_rec_touching(kit.layer(self.tile.layout, layer), footprint))
            crossings += (region & db.Region(footprint))
        upward = vertical.center().y > pin.box.center().y
        reach = SHIELD_OFFSET + END
        spans = db.Region()
        for crossing in crossings.merged().each():
            box = crossing.bbox()
            if (box.bottom < beyond) if upward else (box.top > beyond):
                continue
            spans.insert(db.Box(middle - reach, box.bottom - PLATE_MARGIN, middle + reach, box.top + PLATE_MARGIN))
        # Plates nearer each other than the Metal3 space become one.
        half = SPACE["Metal3"] // 2
        spans = spans.sized(0, half, 2).merged().sized(0, -half, 2)
        plates = []
        for span in spans.each():
            plate = span.bbox()
            level = plate.center().y // R["grid"] * R["grid"]
            vias = [db.Box(x - R["via_size"] // 2, level - R["via_size"] // 2, x + R["via_size"] // 2, level + R["via_size"] // 2)
                    for x in (middle - SHIELD_OFFSET, middle + SHIELD_OFFSET)]
            if self._blocker("Metal3", plate) or any(self._blocker("Via3", via) for via in vias):
                self.unplated.append((pin.name, plate))
                continue
            plates.append(("Metal3", plate))
            plates += [("Via3", via) for via in vias]
        return plates

    def _mirror(self, net, index, low, high, chosen):
        """The column that mirrors the partner pin's, when net is the second of a pair and it fits."""
        for first, second in self.pairs:
            if net == second and (first, index) in chosen:
                partner, pin = self.nets[first][index], self.nets[second][index]
                x = (partner.box.left + partner.box.right + pin.box.left + pin.box.right) // 2 - chosen[first, index]
                x = x // R["grid"] * R["grid"]
                if low <= x <= high:
                    return [x]
        return []

    def _column(self, net, pin, x, y):
        """[(layer, box, net)] of a pin's stack and vertical at x, with its shield, or None where anything is near."""
        vertical = self._vertical(x, y, self.heights[net])
        shapes = [(layer, box, net) for layer, box in self._stack(pin.layer, x, y) + [("Metal4", vertical)]]
        if net in self.shields:
            quiet = self.shields[net]
            shapes += [(layer, box, quiet) for layer, box in self._shield_shapes(vertical, self.heights[quiet])]
        ignore = pin.box if pin.layer == "Metal4" else None
        if any(self._blocker(layer, box, ignore if layer == "Metal4" else None) for layer, box, _ in shapes):
            return None
        return shapes

    def _mirror_of(self, key, partner, x):
        """The partner pin's column that mirrors x, on the grid and inside its column range, or None."""
        pin, other = self.nets[key[0]][key[1]], self.nets[partner[0]][partner[1]]
        mirrored = (pin.box.left + pin.box.right + other.box.left + other.box.right) // 2 - x
        mirrored = mirrored // R["grid"] * R["grid"]
        low, high = self._columns(*partner)
        return mirrored if low <= mirrored <= high else None

    def _free(self, net, layer, box):
        grown = box.enlarged(SPACE[layer], SPACE[layer])
        return not any(other.overlaps(grown) for other, owner in self.index[layer].near(grown) if owner != net)

    def _equalise(self):
        """Lengthens the shorter net of each pair at one end of its track, so that the two routed
        lengths agree to the nanometre."""
        for first, second in self.pairs:
            difference = self.length(first) - self.length(second)
            if not difference:
                continue
            net = second if difference > 0 else first
            track, extra = self.tracks[net], abs(difference)
            y = track.center().y
            pieces = [db.Box(track.right, y - WIDTH // 2, track.right + extra, y + WIDTH // 2),
                      db.Box(track.left - extra, y - WIDTH // 2, track.left, y + WIDTH // 2)]
            # The end that faces the middle of the tile first, so that the cell does not grow.
            middle = self.tile.cell.bbox().center().x
            pieces.sort(key=lambda piece: abs(piece.center().x - middle))
            for piece in pieces:
                if self._free(net, "Metal5", piece):
                    self._draw(net, "Metal5", piece)
                    self.tracks[net] = track + piece
                    break
            else:
                raise RouteError(f"the track of net {net} has no room to grow by {extra} nm to match the length of its pair")

    # ROUTING
    def route(self):
        """Draws every net and returns {net: Metal5 track box}."""
        self.plan()
        self._build_index()
        jobs = []
        for net, pins in self.nets.items():
            for index, pin in enumerate(pins):
                _, _, y = self._window(pin, self.heights[net])
                low, high = self._columns(net, index)
                jobs.append((net not in self.shields, high - low, net, low, y, index, pin))
        jobs.sort(key=lambda job: job[:5])
        seconds = {(second, index): (first, index) for first, second in self.pairs for index in range(len(self.nets[first]))}
        firsts = {partner: key for key, partner in seconds.items()}
        waiting = {(job[2], job[5]): job for job in jobs if (job[2], job[5]) in seconds}
        ordered = []
        for job in jobs:
            key = (job[2], job[5])
            if key in seconds:
                continue
            ordered.append(job)
            if key in firsts:
                ordered.append(waiting[firsts[key]])

        columns, chosen, shielded = {}, {}, {}
        jobs = {(job[2], job[5]): job for job in ordered}
        for key in [(job[2], job[5]) for job in ordered]:
            if key in chosen:
                continue
            *_, net, low, y, index, pin = jobs[key]
            high = self._columns(net, index)[1]
            partner = firsts.get(key)
            placed = None
            for x in self._mirror(net, index, low, high, chosen) + list(range(low, high, STEP)) + [high]:
                shapes = self._column(net, pin, x, y)
                if shapes is None:
                    continue
                if placed is None:
                    placed = [(key, x, shapes)]
                if partner is None:
                    break
                # The first of a pair takes the leftmost column whose mirror is free for its partner too.
                mirrored = self._mirror_of(key, partner, x)
                if mirrored is None:
                    continue
                other = self._column(partner[0], self.nets[partner[0]][partner[1]], mirrored, jobs[partner][4])
                if other is not None and not _clash(shapes, other):
                    placed = [(key, x, shapes), (partner, mirrored, other)]
                    break
            if placed is None:
                middle = (low + high) // 2
                ignore = pin.box if pin.layer == "Metal4" else None
                end = self.heights[net]
                blocked = [(layer, found) for layer, box in self._stack(pin.layer, middle, y) + [("Metal4", self._vertical(middle, y, end))]
                           for found in [self._blocker(layer, box, ignore if layer == "Metal4" else None)] if found]
                raise RouteError(f"no free column for pin {pin.name} of net {net} on {pin.layer} at {pin.box}; in its middle it meets "
                                 + (", ".join(f"{other} on {layer} ({owner or 'a tile'})" for layer, (other, owner) in blocked)
                                    or "nothing, so its shield is what finds no room"))
            for (owner, number), x, shapes in placed:
                own = self.nets[owner][number]
                for layer, box, drawer in shapes:
                    self._draw(drawer, layer, box)
                if owner in self.shields:
                    vertical = next(box for layer, box, drawer in shapes if drawer == owner and layer == "Metal4")
                    for layer, box in self._plates(vertical, own):
                        self._draw(self.shields[owner], layer, box)
                    columns.setdefault(self.shields[owner], []).extend((x - SHIELD_OFFSET, x + SHIELD_OFFSET))
                    shielded[owner] = vertical
                columns.setdefault(owner, []).append(x)
                chosen[owner, number] = x

        for net in sorted(self.nets, key=lambda net: (self.heights[net], net)):
            y, xs = self.heights[net], columns[net]
            ends = xs + [self.reaches[net]] if net in self.reaches else xs
            left = min(ends) - END
            track = db.Box(left, y - WIDTH // 2, max(max(ends) + END, left + LEAST), y + WIDTH // 2)
            vias = [db.Box(x - R["via_size"] // 2, y - R["via_size"] // 2, x + R["via_size"] // 2, y + R["via_size"] // 2) for x in xs]
            if self._blocker("Metal5", track) or any(self._blocker("Via4", via) for via in vias):
                raise RouteError(f"track of net {net} at y={y} meets other Metal5 or Via4 in the channel")
            self._draw(net, "Metal5", track)
            for via in vias:
                self._draw(net, "Via4", via)
            self.tracks[net] = track
        self._equalise()

        for net, vertical in shielded.items():
            quiet = self.shields[net]
            seed = db.Point(self.tracks[quiet].left + END, self.heights[quiet])
            self.tile.add_shield(Shield(net, quiet, ("Metal4", vertical.center()), ("Metal5", seed), [("Metal4", vertical)]))
        return dict(self.tracks)


def _clash(first, second):
    """Whether shapes of two columns come nearer than their layer's space."""
    for layer, box, _ in first:
        grown = box.enlarged(SPACE[layer], SPACE[layer]) if layer in SPACE else box
        if any(other_layer == layer and other.overlaps(grown) for other_layer, other, _ in second):
            return True
    return False


# GRID ROUTER
DIRECTION = {"Metal2": "x", "Metal3": "y", "Metal4": "x", "Metal5": "y"}  # the axis each metal runs along
GRID_PITCH = 500  # track to track: a wire end keeps M2.e from a cap one track on, and neighbouring vias keep V2.b1
GRID_METAL_SPACE = R["metal_wide_space"]  # every metal at its wide-line space, Mn.e
HUGE_SPACE = 600  # Mn.f, beside lines over 10 um wide
HUGE_HALF = 5000  # an opening by half the Mn.f width finds the lines over 10 um
HALF = R["metal_width"] // 2
SHORTEST = LEAST - 2 * END  # the least span between the end nodes of a run that keeps Mn.d
NEAR = (485, 680)  # rail or cap track from a shielded wire: its space, and the check's band of 2 x M2.e
VIA_COST = 2 * GRID_PITCH
CROSS_COST = 2 * GRID_PITCH  # a shielded node over another net on the next metal, which no plate can screen
MARGIN = 2000  # grid beyond the tile's shapes
ATTEMPTS = 20  # searches of one connection before it is given up
# The search weighs the distance left 5 % over its length, so it stops at the first of many equal paths
# rather than opening them all; a path can then be up to 5 % longer than the shortest.
GREED = 1.05
PLATE_MARGIN = 200  # plate beyond a crossing, along the shielded wire
VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def _gap2(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def _joined(first, second):
    """Boxes that overlap, or share an edge of at least a wire's width, so that they merge into one clean polygon."""
    width = min(first.right, second.right) - max(first.left, second.left)
    height = min(first.top, second.top) - max(first.bottom, second.bottom)
    if width > 0 and height > 0:
        return True
    return (width == 0 and height >= R["metal_width"]) or (height == 0 and width >= R["metal_width"])


def _wire_box(axis, low, high, across):
    """A 200 nm wire along axis between node centres low and high, squared off END past each."""
    if axis == "x":
        return db.Box(low - END, across - HALF, high + END, across + HALF)
    return db.Box(across - HALF, low - END, across + HALF, high + END)


def _span_box(axis, low, high, across):
    """The part of a wire between two node centres."""
    if axis == "x":
        return db.Box(low, across - HALF, high, across + HALF)
    return db.Box(across - HALF, low, across + HALF, high)


def _other(axis):
    return "y" if axis == "x" else "x"


def _describe(pin):
    box = pin.box
    return f"{pin.name} ({pin.layer} {box.left},{box.bottom};{box.right},{box.top})"


class _Shapes:
    """Boxes of one layer in square buckets, each under its shape number."""

    def __init__(self):
        self.buckets = {}

    def add(self, box, shape):
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                self.buckets.setdefault((i, j), []).append((box, shape))

    def near(self, box):
        seen = set()
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                for item in self.buckets.get((i, j), ()):
                    if item[1] not in seen:
                        seen.add(item[1])
                        yield item


class GridRouter:
    """A maze router on a track grid, Manhattan, with Metal2 and Metal4 along x and Metal3 and Metal5 along y.

    Wires are 200 nm wide on tracks GRID_PITCH apart, and each pin adds its own tracks through a point
    where a via fits on it. A search (A*) joins each pin to the pins already joined. Every wire keeps
    the wide-line space (600 nm beside shapes over 10 um wide) from the metal of other nets, already in
    the tile or drawn by the router, and every via keeps the via space from all vias. With the net's
    own metal nearby a path must keep that space as one merged region, or it is searched again without
    the node that broke it. Each run on one metal spans at least SHORTEST between its end nodes, so
    that it holds Mn.d, and wire ends reach END past their vias. Metal joined to a pin through vias
    belongs to the pin's net.

    A shielded net runs in a three-track corridor. Each of its runs gets a rail of the quiet net on the
    tracks beside it and a cap across both ends on the same metal, and leaves its pins by vias only.
    The rails are joined to the quiet net's pins or routed wires, and a plate of the quiet net is drawn
    on the metal between where a run crosses another net two or more metals away. Pins and quiet pins
    are gatra.tile.Pin objects on Metal2 to Metal5, on the 5 nm grid. Shapes drawn into the tile after
    the router was made are not seen.
    """

    def __init__(self, tile, area=None, origin=None, metals=tuple(DIRECTION), pitch=GRID_PITCH):
        metals = list(metals)
        if not metals or any(metal not in DIRECTION for metal in metals) or \
                [kit.METALS.index(metal) for metal in metals] != list(range(kit.METALS.index(metals[0]), kit.METALS.index(metals[0]) + len(metals))):
            raise RouteError(f"metals {metals} must be a run of adjacent metals from {', '.join(DIRECTION)}")
        if not isinstance(pitch, int) or pitch < NEAR[0] or pitch > NEAR[1] or pitch % R["grid"]:
            raise RouteError(f"pitch={pitch!r} must be a whole number of nm on the {R['grid']} nm grid from {NEAR[0]} to {NEAR[1]}")
        self.tile = tile
        self.metals = metals
        self.pitch = pitch
        self.origin = origin or db.Point(0, 0)
        if self.origin.x % R["grid"] or self.origin.y % R["grid"]:
            raise RouteError(f"grid origin {self.origin} is off the {R['grid']} nm grid")
        box = tile.cell.bbox()
        self.area = area or (box.enlarged(MARGIN, MARGIN) if not box.empty() else db.Box(-MARGIN, -MARGIN, MARGIN, MARGIN))
        self.drawn = []  # (net, layer, box)
        self.routed = {}  # net -> [(layer, run box)]
        self.shields = {}  # net -> Shield
        self.crossings = []  # (net, layer, box on the run, other layer, "plate", "no room" or "next metal")
        self.extra = {"x": set(), "y": set()}
        self.landed = {}  # net -> {(metal, x, y)} where a via can land on the net's metal
        self.owner, self.group, self.space, self.layer_of, self.box_of = [], [], [], [], []
        self.members = {}  # group -> its shapes
        self._index()

    # SHAPES
    def _index(self):
        self.index = {name: _Shapes() for name in ["Metal1"] + list(DIRECTION) + list(VIA_METALS)}
        for name, index in self.index.items():
            region = db.Region(self.tile.cell.begin_shapes_rec(kit.layer(self.tile.layout, name))).merged()
            huge = region.sized(-HUGE_HALF).sized(HUGE_HALF) if name in DIRECTION else db.Region()
            wide = set()
            for polygon in region.interacting(huge).each():
                wide.add(str(polygon))
            for polygon in region.each():
                group = len(self.owner)
                space = HUGE_SPACE if str(polygon) in wide else GRID_METAL_SPACE if name.startswith("Metal") else R["via_space"]
                for part in ([polygon.bbox()] if polygon.is_box() else [piece.bbox() for piece in polygon.decompose_trapezoids()]):
                    self._add(name, part, None, space, group)

    def _add(self, layer, box, owner, space, group=None):
        shape = len(self.owner)
        self.owner.append(owner)
        self.group.append(shape if group is None else group)
        self.space.append(space)
        self.layer_of.append(layer)
        self.box_of.append(box)
        self.members.setdefault(self.group[shape], []).append(shape)
        self.index[layer].add(box, shape)
        return shape

    def _draw(self, net, layer, box):
        self.tile.box(layer, box)
        self._add(layer, box, net, GRID_METAL_SPACE if layer.startswith("Metal") else R["via_space"])
        self.drawn.append((net, layer, box))

    def _owner(self, shape):
        return self.owner[self.group[shape]]

    def free(self, net, layer, box):
        """Whether net may draw box on layer: clear of other nets' metal and of every via.

        The net's own metal does not block here; _clash holds a path to its spaces from it.
        """
        if layer.startswith("Via"):
            for other, shape in self.index[layer].near(box.enlarged(R["via_space"], R["via_space"])):
                if other == box and self._owner(shape) == net:
                    continue
                if _gap2(box, other) < self.space[shape] ** 2:
                    return False
            return True
        for other, shape in self.index[layer].near(box.enlarged(HUGE_SPACE, HUGE_SPACE)):
            if self._owner(shape) != net and _gap2(box, other) < self.space[shape] ** 2:
                return False
        return True

    def _claim(self, net, pin):
        """Gives net the tile's metal under pin and all metal joined to it through vias."""
        found = {self.group[shape] for other, shape in self.index[pin.layer].near(pin.box) if (other & pin.box).area() > 0}
        if not found:
            raise RouteError(f"pin {_describe(pin)} of net {net} has no metal drawn under it")
        waiting = list(found)
        while waiting:
            group = waiting.pop()
            owner = self.owner[group]
            if owner not in (None, net):
                raise RouteError(f"pin {_describe(pin)} of net {net} is joined to metal of net {owner}")
            for shape in self.members[group]:
                layer, box = self.layer_of[shape], self.box_of[shape]
                if layer in VIA_METALS:
                    neighbours = VIA_METALS[layer]
                else:
                    level = kit.METALS.index(layer)
                    neighbours = [kit.VIAS[index] for index in (level - 1, level) if 0 <= index < len(kit.VIAS)]
                for name in neighbours:
                    if name not in self.index:
                        continue
                    for other, touching in self.index[name].near(box):
                        if (other & box).area() > 0 and self.group[touching] not in found:
                            found.add(self.group[touching])
                            waiting.append(self.group[touching])
        for group in found:
            self.owner[group] = net

    # GRID
    def _window(self, net, pin):
        """The via centres allowed on pin, as (left, right, bottom, top), held to its box with Vn.c and Vn.c1."""
        if pin.layer not in self.metals:
            raise RouteError(f"pin {_describe(pin)} of net {net} is on {pin.layer}, which the router does not route "
                             f"(it routes {', '.join(self.metals)})")
        box = pin.box
        grid = R["grid"]
        if any(value % grid for value in (box.left, box.bottom, box.right, box.top)):
            raise RouteError(f"pin {_describe(pin)} of net {net} is off the {grid} nm grid")
        if not self.area.contains(box.p1) or not self.area.contains(box.p2):
            raise RouteError(f"pin {_describe(pin)} of net {net} lies outside the routing area {self.area}")
        half = R["via_size"] // 2
        along, across = (R["via_endcap"], R["via_enclosure"]) if box.width() >= box.height() else (R["via_enclosure"], R["via_endcap"])
        # A run on the pin's own metal ends a via endcap past its last node, which must stay on the pin.
        if pin.layer in DIRECTION:
            if DIRECTION[pin.layer] == "x":
                along = R["via_endcap"]
            else:
                across = R["via_endcap"]
        left, right = box.left + half + along, box.right - half - along
        bottom, top = box.bottom + half + across, box.top - half - across
        if left > right or bottom > top:
            raise RouteError(f"pin {_describe(pin)} of net {net} is too small for a via")
        return left, right, bottom, top

    def _uniform(self, axis):
        low, high = (self.area.left, self.area.right) if axis == "x" else (self.area.bottom, self.area.top)
        start = self.origin.x if axis == "x" else self.origin.y
        first = start + -(-(low - start) // self.pitch) * self.pitch
        return range(first, high + 1, self.pitch)

    def _add_tracks(self, window):
        left, right, bottom, top = window
        for axis, low, high in (("x", left, right), ("y", bottom, top)):
            uniform = self._uniform(axis)
            inside = [value for value in uniform if low <= value <= high] + [value for value in self.extra[axis] if low <= value <= high]
            if not inside:
                middle = (low + high) // 2 // R["grid"] * R["grid"]
                self.extra[axis].update({middle - self.pitch, middle, middle + self.pitch})

    def _tracks(self):
        self.xs = sorted(set(self._uniform("x")) | {value for value in self.extra["x"] if self.area.left <= value <= self.area.right})
        self.ys = sorted(set(self._uniform("y")) | {value for value in self.extra["y"] if self.area.bottom <= value <= self.area.top})
        self.at = {"x": {value: index for index, value in enumerate(self.xs)}, "y": {value: index for index, value in enumerate(self.ys)}}
        self.beside = {axis: self._neighbours(values) for axis, values in (("x", self.xs), ("y", self.ys))}
        self.cache = {}

    def _neighbours(self, values):
        """For each track, the track below and above it at a distance within NEAR, nearest the pitch, or None."""
        found = []
        for index, value in enumerate(values):
            pair = []
            for sign in (-1, 1):
                best = None
                other = index + sign
                while 0 <= other < len(values) and abs(values[other] - value) <= NEAR[1]:
                    distance = abs(values[other] - value)
                    if distance >= NEAR[0] and (best is None or abs(distance - self.pitch) < abs(abs(values[best] - value) - self.pitch)):
                        best = other
                    other += sign
                pair.append(best)
            found.append(tuple(pair))
        return found

    def _nodes(self, window):
        left, right, bottom, top = window
        return [(x, y) for x in self.xs if left <= x <= right for y in self.ys if bottom <= y <= top]

    # SEARCH
    def _node_box(self, level, ix, iy):
        axis = DIRECTION[self.metals[level]]
        x, y = self.xs[ix], self.ys[iy]
        return _wire_box(axis, x, x, y) if axis == "x" else _wire_box(axis, y, y, x)

    def _cached(self, key, test):
        if key not in self.cache:
            self.cache[key] = test()
        return self.cache[key]

    def _node_free(self, net, level, ix, iy):
        return self._cached((net, "node", level, ix, iy), lambda: self.free(net, self.metals[level], self._node_box(level, ix, iy)))

    def _edge_free(self, net, level, first, second):
        (ix, iy), (jx, jy) = sorted([first, second])
        axis = DIRECTION[self.metals[level]]

        def test():
            if axis == "x":
                box = _span_box("x", self.xs[ix], self.xs[jx], self.ys[iy])
            else:
                box = _span_box("y", self.ys[iy], self.ys[jy], self.xs[ix])
            return self.free(net, self.metals[level], box)

        return self._cached((net, "edge", level, ix, iy, jx, jy), test)

    def _via_free(self, net, low, ix, iy):
        def test():
            via = kit.VIAS[kit.METALS.index(self.metals[low])]
            x, y = self.xs[ix], self.ys[iy]
            half = R["via_size"] // 2
            return self.free(net, via, db.Box(x - half, y - half, x + half, y + half))

        return self._cached((net, "via", low, ix, iy), test)

    def _crossed(self, net, quiet, level, ix, iy):
        """Whether a node of a shielded net lies over or under another net's metal on the next metal."""
        def test():
            box = self._node_box(level, ix, iy)
            for other_level in (level - 1, level + 1):
                name = kit.METALS[kit.METALS.index(self.metals[level]) + other_level - level]
                if name not in self.index:
                    continue
                for other, shape in self.index[name].near(box):
                    if self._owner(shape) not in (net, quiet) and (other & box).area() > 0:
                        return True
            return False

        return self._cached((net, "cross", level, ix, iy), test)

    def _shield_shapes(self, level, along_low, along_high, across, first_cap, last_cap):
        """Rails and caps around a run, as [(box)], from track indices: the run spans along_low..along_high."""
        axis = DIRECTION[self.metals[level]]
        along_values, across_values = (self.xs, self.ys) if axis == "x" else (self.ys, self.xs)
        low_side, high_side = self.beside[_other(axis)][across]
        if low_side is None or high_side is None:
            return None
        start = self.beside[axis][along_low][0] if first_cap else along_low
        end = self.beside[axis][along_high][1] if last_cap else along_high
        if start is None or end is None:
            return None
        shapes = []
        for side in (low_side, high_side):
            shapes.append(_wire_box(axis, along_values[start], along_values[end], across_values[side]))
        for cap, wanted in ((start, first_cap), (end, last_cap)):
            if wanted:
                shapes.append(_wire_box(_other(axis), across_values[low_side], across_values[high_side], along_values[cap]))
        return shapes

    def _corridor(self, quiet, level, along_low, along_high, across, first_cap, last_cap):
        def test():
            shapes = self._shield_shapes(level, along_low, along_high, across, first_cap, last_cap)
            return shapes is not None and all(self.free(quiet, self.metals[level], box) for box in shapes)

        return self._cached((quiet, "corridor", level, along_low, along_high, across, first_cap, last_cap), test)

    def _search(self, net, sources, targets, landed, shield, forbidden):
        """A* from sources to targets, sets of (level, ix, iy); returns the list of nodes or None."""
        quiet = shield
        xs, ys = self.xs, self.ys
        tx = [xs[ix] for _, ix, _ in targets]
        ty = [ys[iy] for _, _, iy in targets]
        bound = (min(tx), max(tx), min(ty), max(ty))

        def estimate(ix, iy):
            x, y = xs[ix], ys[iy]
            return GREED * (max(0, bound[0] - x, x - bound[1]) + max(0, bound[2] - y, y - bound[3]))

        queue, best, parent, counter = [], {}, {}, 0
        for level, ix, iy in sorted(sources):
            state = (level, ix, iy, 0, 0)
            best[state] = 0
            parent[state] = None
            heapq.heappush(queue, (estimate(ix, iy), 0, counter, state))
            counter += 1
        while queue:
            _, cost, _, state = heapq.heappop(queue)
            cost = -cost
            if cost > best.get(state, cost):
                continue
            level, ix, iy, short, heading = state
            node = (level, ix, iy)
            if node in targets and parent[state] is not None and (not shield or heading == 0):
                path = []
                while state is not None:
                    path.append(state[:3])
                    state = parent[state]
                return path[::-1]
            moves = []
            axis = DIRECTION[self.metals[level]]
            own = node in landed

            # ALONG THE METAL
            if not (shield and own and heading == 0):
                for step in (-1, 1):
                    if shield and heading and step != heading:
                        continue
                    jx, jy = (ix + step, iy) if axis == "x" else (ix, iy + step)
                    if not (0 <= jx < len(xs) and 0 <= jy < len(ys)) or (level, jx, jy) in forbidden:
                        continue
                    if not self._edge_free(net, level, (ix, iy), (jx, jy)):
                        continue
                    if (level, jx, jy) not in landed and not self._node_free(net, level, jx, jy):
                        continue
                    length = abs(xs[jx] - xs[ix]) + abs(ys[jy] - ys[iy])
                    extra = 0
                    if shield:
                        along, across = (ix, iy) if axis == "x" else (iy, ix)
                        following = jx if axis == "x" else jy
                        low, high = sorted((along, following))
                        start_cap = heading == 0
                        if not self._corridor(quiet, level, low, high, across, start_cap and step > 0, start_cap and step < 0):
                            continue
                        extra = CROSS_COST if self._crossed(net, quiet, level, jx, jy) else 0
                    still_short = short and length < SHORTEST and (level, jx, jy) not in landed
                    moves.append(((level, jx, jy, int(still_short), step if shield else 0), length + extra))

            # UP OR DOWN
            if not short or own:
                for other in (level - 1, level + 1):
                    if not 0 <= other < len(self.metals) or (other, ix, iy) in forbidden:
                        continue
                    if not self._via_free(net, min(level, other), ix, iy):
                        continue
                    if (other, ix, iy) not in landed and not self._node_free(net, other, ix, iy):
                        continue
                    if shield and heading:
                        along, across = (ix, iy) if axis == "x" else (iy, ix)
                        if not self._corridor(quiet, level, along, along, across, heading < 0, heading > 0):
                            continue
                    moves.append(((other, ix, iy, int((other, ix, iy) not in landed), 0), VIA_COST))

            for following, step_cost in moves:
                total = cost + step_cost
                if total < best.get(following, total + 1):
                    best[following] = total
                    parent[following] = state
                    heapq.heappush(queue, (total + estimate(following[1], following[2]), -total, counter, following))
                    counter += 1
        return None

    # PATHS
    def _runs(self, path):
        """The runs of a path, as (level, [nodes]), and its vias, as (lower level, ix, iy)."""
        runs, vias = [], []
        for node in path:
            if runs and runs[-1][0] == node[0]:
                runs[-1][1].append(node)
            else:
                if runs:
                    last = runs[-1][1][-1]
                    vias.append((min(last[0], node[0]), node[1], node[2]))
                runs.append((node[0], [node]))
        return [run for run in runs if len(run[1]) > 1], vias

    def _run_shapes(self, level, nodes):
        axis = DIRECTION[self.metals[level]]
        if axis == "x":
            low, high = sorted((nodes[0][1], nodes[-1][1]))
            across = nodes[0][2]
            return _wire_box("x", self.xs[low], self.xs[high], self.ys[across]), low, high, across
        low, high = sorted((nodes[0][2], nodes[-1][2]))
        across = nodes[0][1]
        return _wire_box("y", self.ys[low], self.ys[high], self.xs[across]), low, high, across

    def _via_box(self, ix, iy):
        half = R["via_size"] // 2
        x, y = self.xs[ix], self.ys[iy]
        return db.Box(x - half, y - half, x + half, y + half)

    def _clash(self, shapes):
        """The index of a shape of one path that breaks a space, or None.

        shapes are (owner, layer, box, node). Shapes of two owners keep the space between them; the
        metal of one owner, with the tile's metal of that owner nearby, must keep it as one region.
        """
        for index, (owner, layer, box, _) in enumerate(shapes):
            for earlier_owner, earlier_layer, earlier, _ in shapes[:index]:
                if earlier_layer != layer:
                    continue
                if layer.startswith("Via"):
                    if box != earlier and _gap2(box, earlier) < R["via_space"] ** 2:
                        return index
                elif owner != earlier_owner and _gap2(box, earlier) < GRID_METAL_SPACE ** 2:
                    return index
        groups = {}
        for index, (owner, layer, box, _) in enumerate(shapes):
            if layer.startswith("Metal"):
                groups.setdefault((owner, layer), []).append(index)
        for (owner, layer), members in groups.items():
            region = db.Region()
            for index in members:
                box = shapes[index][2]
                region.insert(box)
                for other, shape in self.index[layer].near(box.enlarged(GRID_METAL_SPACE, GRID_METAL_SPACE)):
                    if self._owner(shape) == owner:
                        region.insert(other)
            for pair in region.merged().space_check(GRID_METAL_SPACE).each():
                area = pair.bbox().enlarged(1, 1)
                for index in members:
                    if shapes[index][2].overlaps(area):
                        return index
        return None

    def _connect(self, net, sources, targets, landed, shield, what):
        """Searches until a path keeps its spaces to its own shapes; returns the path, its runs, vias and rings."""
        forbidden = set()
        for _ in range(ATTEMPTS):
            path = self._search(net, sources, targets, landed, shield, forbidden)
            if path is None:
                raise RouteError(f"net {net}: no path joins {what}")
            runs, vias = self._runs(path)
            shapes = []
            for level, nodes in runs:
                box = self._run_shapes(level, nodes)[0]
                shapes.append((net, self.metals[level], box, nodes[1]))
            for low, ix, iy in vias:
                later = next(node for node in path if node[1:] == (ix, iy) and node[0] in (low, low + 1))
                shapes.append((net, kit.VIAS[kit.METALS.index(self.metals[low])], self._via_box(ix, iy), later))
            rings = []
            if shield:
                for level, nodes in runs:
                    _, low, high, across = self._run_shapes(level, nodes)
                    rings.append((level, low, high, across))
                    shapes += [(shield, self.metals[level], part, nodes[1])
                               for part in self._shield_shapes(level, low, high, across, True, True)]
            clash = self._clash(shapes)
            if clash is None:
                return path, runs, vias, rings
            forbidden.add(shapes[clash][3])
        raise RouteError(f"net {net}: no path joins {what} that keeps its own spaces after {ATTEMPTS} searches")

    def _put(self, net, runs, vias):
        landed = self.landed.setdefault(net, set())
        for level, nodes in runs:
            box, low, high, across = self._run_shapes(level, nodes)
            metal = self.metals[level]
            self._draw(net, metal, box)
            for index in range(low, high + 1):
                landed.add((metal, self.xs[index], self.ys[across]) if DIRECTION[metal] == "x" else (metal, self.xs[across], self.ys[index]))
        for low, ix, iy in vias:
            self._draw(net, kit.VIAS[kit.METALS.index(self.metals[low])], self._via_box(ix, iy))
        self.cache = {}

    def _put_ring(self, quiet, ring):
        """Draws the rails and caps around one run; returns the ring's nodes as (level, ix, iy)."""
        level, low, high, across = ring
        metal = self.metals[level]
        axis = DIRECTION[metal]
        for box in self._shield_shapes(level, low, high, across, True, True):
            self._draw(quiet, metal, box)
        low_side, high_side = self.beside[_other(axis)][across]
        start, end = self.beside[axis][low][0], self.beside[axis][high][1]
        pairs = {(along, side) for along in range(start, end + 1) for side in (low_side, high_side)}
        pairs |= {(cap, side) for cap in (start, end) for side in range(low_side, high_side + 1)}
        nodes = {(level, along, side) if axis == "x" else (level, side, along) for along, side in pairs}
        self.landed.setdefault(quiet, set()).update((metal, self.xs[ix], self.ys[iy]) for _, ix, iy in nodes)
        self.cache = {}
        return nodes

    def _level_nodes(self, points):
        found = set()
        for metal, x, y in points:
            if metal in self.metals and x in self.at["x"] and y in self.at["y"]:
                found.add((self.metals.index(metal), self.at["x"][x], self.at["y"][y]))
        return found

    def _access(self, pin, window):
        level = self.metals.index(pin.layer)
        return {(level, self.at["x"][x], self.at["y"][y]) for x, y in self._nodes(window)}

    # ROUTING
    def route(self, net, pins, shield=False, quiet="VSS", quiet_pins=None):
        """Joins pins (gatra.tile.Pin) into net, and with shield puts rails of net quiet beside every run.

        The rails are joined to quiet_pins, or to wires that the router drew for quiet before. Returns
        the net's runs as [(metal, box)].
        """
        if not net or not isinstance(net, str):
            raise RouteError(f"net name {net!r} must be a non-empty string")
        if net in self.routed:
            raise RouteError(f"net {net} is routed twice")
        pins = list(pins)
        if len(pins) < 2:
            raise RouteError(f"net {net} needs at least two pins to join, not {len(pins)}")
        if shield and (not quiet or not isinstance(quiet, str) or quiet == net):
            raise RouteError(f"net {net} cannot be shielded by net {quiet!r}")
        quiet_pins = list(quiet_pins or []) if shield else []
        windows = [self._window(net, pin) for pin in pins]
        quiet_windows = [self._window(quiet, pin) for pin in quiet_pins]
        for pin in pins:
            self._claim(net, pin)
        for pin in quiet_pins:
            self._claim(quiet, pin)
        for window in windows + quiet_windows:
            self._add_tracks(window)
        self._tracks()
        access = [self._access(pin, window) for pin, window in zip(pins, windows)]
        quiet_access = [self._access(pin, window) for pin, window in zip(quiet_pins, quiet_windows)]

        # PIN BY PIN
        # Each pin joins the pins already joined, nearest first; the net's older metal is no target,
        # because it need not be joined to these pins.
        self.routed[net] = []
        tree = set(access[0])
        joined = [pins[0]]
        waiting = list(range(1, len(pins)))
        parts = []
        while waiting:
            waiting.sort(key=lambda index: (min(_gap2(pins[index].box, other.box) for other in joined), index))
            index = waiting.pop(0)
            pin = pins[index]
            nearest = min(joined, key=lambda other: _gap2(other.box, pin.box))
            if not access[index] & tree:
                path, runs, vias, new_rings = self._connect(
                    net, access[index], tree, tree | access[index], quiet if shield else None,
                    f"pin {_describe(pin)} to pin {_describe(nearest)}")
                self._put(net, runs, vias)
                self.routed[net] += [(self.metals[level], self._run_shapes(level, nodes)[0]) for level, nodes in runs]
                parts += [(ring[0], self._put_ring(quiet, ring)) for ring in new_rings]
                tree |= set(path) | {(level, ix, iy) for level, nodes in runs for ix, iy in self._span_nodes(level, nodes)}
            tree |= access[index]
            joined.append(pin)
        self.landed.setdefault(net, set()).update((self.metals[level], self.xs[ix], self.ys[iy]) for level, ix, iy in tree)

        if shield:
            if not self.routed[net]:
                raise RouteError(f"net {net}: its pins touch, so it has no wire to shield")
            self._shield(net, pins, quiet, quiet_pins, quiet_access, parts)
        return list(self.routed[net])

    def widen(self):
        """Grows each short piece of the router's metal under the least area (Mn.d) along its wire, or else to
        a square. Call it once, after the last net.

        A via from Metal2 straight up to Metal4 leaves a Metal3 landing of 200 by 290 nm, under Mn.d.
        """
        space = R["metal_wide_space"]
        grid = R["grid"]

        def up(value):
            return -(-value // grid) * grid

        for metal in self.metals:
            drawn = db.Region([box for _, layer, box in self.drawn if layer == metal])
            merged = db.Region(self.tile.cell.begin_shapes_rec(kit.layer(self.tile.layout, metal))).merged()
            for polygon in merged.interacting(drawn).each():
                box = polygon.bbox()
                if polygon.area() >= R["metal_min_area"]:
                    continue
                rest = merged - db.Region(polygon)
                along = DIRECTION[metal] == "x"
                length = up(-(-R["metal_min_area"] // (box.height() if along else box.width())))
                grow = up(-(-(length - (box.width() if along else box.height())) // 2))
                square = up((PAD[metal] - min(box.width(), box.height())) // 2)
                if along:
                    candidates = [box.enlarged(grow, 0), db.Box(box.left - 2 * grow, box.bottom, box.right, box.top),
                                  db.Box(box.left, box.bottom, box.right + 2 * grow, box.top)]
                else:
                    candidates = [box.enlarged(0, grow), db.Box(box.left, box.bottom - 2 * grow, box.right, box.top),
                                  db.Box(box.left, box.bottom, box.right, box.top + 2 * grow)]
                candidates.append(box.enlarged(square, square))
                for candidate in candidates:
                    if rest.interacting(db.Region(candidate.enlarged(space, space))).is_empty():
                        self.tile.box(metal, candidate)
                        break
                else:
                    raise RouteError(f"{metal} piece {box} of the router is under the least area of rule Mn.d, "
                                     "and no widening keeps the metal's space")

    def fill_notches(self):
        """Closes each gap under the wide-line space between pieces of one net's metal that the router
        drew, where the fill keeps that space from every other shape. Call it after widen().

        Rails, caps and plates of one quiet net, drawn for different shielded nets, can end a few tens of
        nanometres apart, which DRC reads as a notch (Mn.b) or a wide-line space (Mn.e). The fill is the
        net's metal grown and shrunk by half the space, less the metal itself.
        """
        half = GRID_METAL_SPACE // 2 - 2  # closes gaps up to 235 nm, one grid step under the space
        for metal in self.metals:
            nets = {}
            for net, layer, box in self.drawn:
                if layer == metal:
                    nets.setdefault(net, []).append(box)
            for net, boxes in nets.items():
                everything = db.Region(self.tile.cell.begin_shapes_rec(kit.layer(self.tile.layout, metal))).merged()
                own = everything.interacting(db.Region(boxes))
                fill = own.sized(half).sized(-half) - own
                if fill.is_empty():
                    continue
                others = everything - own
                if not others.interacting(fill.sized(GRID_METAL_SPACE)).is_empty():
                    raise RouteError(f"{metal} of net {net} leaves a gap near {fill.bbox()} under the "
                                     f"{GRID_METAL_SPACE} nm space that no fill can close")
                self.tile.shapes(metal).insert(fill)

    def _span_nodes(self, level, nodes):
        _, low, high, across = self._run_shapes(level, nodes)
        if DIRECTION[self.metals[level]] == "x":
            return [(index, across) for index in range(low, high + 1)]
        return [(across, index) for index in range(low, high + 1)]

    def _shield(self, net, pins, quiet, quiet_pins, quiet_access, parts):
        """Joins the rails and caps around every run to the quiet net, plates the crossings, and records the shield.

        parts are (level, nodes) of each run's rails and caps, drawn as each pin was joined.
        """
        seeds = {}
        for pin, nodes in zip(quiet_pins, quiet_access):
            seeds.update({node: (pin.layer, pin.box.center()) for node in nodes})
        for metal, box in self.routed.get(quiet, []):
            for level, ix, iy in self._level_nodes(self.landed.get(quiet, ())):
                if self.metals[level] == metal and box.contains(db.Point(self.xs[ix], self.ys[iy])):
                    seeds.setdefault((level, ix, iy), (metal, db.Point(self.xs[ix], self.ys[iy])))
        own = set().union(*(nodes for _, nodes in parts))
        roots = set(seeds) | (self._level_nodes(self.landed.get(quiet, ())) - own)
        if not roots:
            raise RouteError(f"shield of net {net}: net {quiet} has no pin or routed wire to join; give quiet_pins")

        # JOINS
        levels = [level for level, _ in parts]
        parts = [nodes for _, nodes in parts]
        joined = set(roots)
        quiet_seed = None
        waiting = list(range(len(parts)))
        while waiting:
            touched = None
            for index in waiting:
                for level, ix, iy in sorted(parts[index]):
                    for other in (level - 1, level + 1):
                        if (other, ix, iy) in joined and self._via_free(quiet, min(level, other), ix, iy):
                            touched = (index, level, ix, iy, other)
                            break
                    if touched:
                        break
                if touched:
                    break
            overlapping = [index for index in waiting if parts[index] & joined]
            if overlapping:
                index = overlapping[0]
            elif touched:
                index, level, ix, iy, other = touched
                self._draw(quiet, kit.VIAS[kit.METALS.index(self.metals[min(level, other)])], self._via_box(ix, iy))
                self.cache = {}
                quiet_seed = quiet_seed or seeds.get((other, ix, iy))
            else:
                index = waiting[0]
                metal = self.metals[levels[index]]
                what = f"the shield of net {net} on {metal} to net {quiet}" + (f" pin {_describe(quiet_pins[0])}" if quiet_pins else "")
                path, runs, vias, _ = self._connect(quiet, parts[index], joined, joined | parts[index], None, what)
                self._put(quiet, runs, vias)
                quiet_seed = quiet_seed or seeds.get(path[-1])
                joined |= set(path) | {(level, ix, iy) for level, nodes in runs for ix, iy in self._span_nodes(level, nodes)}
            joined |= parts[index]
            waiting.remove(index)
        if quiet_seed is None:
            quiet_seed = seeds[min(seeds)] if seeds else None
        if quiet_seed is None:
            raise RouteError(f"shield of net {net}: no pin or own wire of net {quiet} to name as its seed")

        self._plates(net, quiet)
        record = Shield(net, quiet, (pins[0].layer, pins[0].box.center()), quiet_seed, list(self.routed[net]))
        self.shields[net] = record
        self.tile.add_shield(record)

    def _plates(self, net, quiet):
        """Quiet plates on the metal between a shielded run and another net's metal that it crosses two or more metals away."""
        for metal, box in self.routed.get(net, []):
            axis = DIRECTION[metal]
            level = kit.METALS.index(metal)
            spans = {}
            for name in self.index:
                if not name.startswith("Metal") or name == metal:
                    continue
                other_level = kit.METALS.index(name)
                for other, shape in self.index[name].near(box):
                    if self._owner(shape) in (net, quiet) or (other & box).area() <= 0:
                        continue
                    cross = other & box
                    if abs(other_level - level) == 1:
                        self.crossings.append((net, metal, cross, name, "next metal"))
                        continue
                    between = kit.METALS[level - 1 if other_level < level else level + 1]
                    low, high = (cross.left, cross.right) if axis == "x" else (cross.bottom, cross.top)
                    spans.setdefault(between, []).append((low, high, name))
            for between, found in spans.items():
                found.sort()
                merged = []
                for low, high, name in found:
                    if merged and low <= merged[-1][1] + 2 * PLATE_MARGIN + GRID_METAL_SPACE:
                        merged[-1][1] = max(merged[-1][1], high)
                        merged[-1][2].add(name)
                    else:
                        merged.append([low, high, {name}])
                for low, high, names in merged:
                    plated = between in self.metals and self._plate(net, quiet, metal, box, between, low, high)
                    status = "plate" if plated else "no room"
                    for name in sorted(names):
                        cross = db.Box(low, box.bottom, high, box.top) if axis == "x" else db.Box(box.left, low, box.right, high)
                        self.crossings.append((net, metal, cross, name, status))

    def _plate(self, net, quiet, metal, box, between, low, high):
        axis = DIRECTION[metal]
        grid = R["grid"]
        low = (low - PLATE_MARGIN) // grid * grid
        high = -(-(high + PLATE_MARGIN) // grid) * grid
        across = box.center().y if axis == "x" else box.center().x
        values = self.ys if axis == "x" else self.xs
        if across not in values:
            return False
        sides = self.beside[_other(axis)][values.index(across)]
        if None in sides:
            return False
        lower, upper = values[sides[0]], values[sides[1]]
        if axis == "x":
            plate = db.Box(low, lower - END, high, upper + END)
        else:
            plate = db.Box(lower - END, low, upper + END, high)
        middle = (low + high) // 2 // grid * grid
        half = R["via_size"] // 2
        via = kit.VIAS[min(kit.METALS.index(metal), kit.METALS.index(between))]
        points = [db.Point(middle, side) if axis == "x" else db.Point(side, middle) for side in (lower, upper)]
        vias = [db.Box(point.x - half, point.y - half, point.x + half, point.y + half) for point in points]
        if not self.free(quiet, between, plate) or not all(self.free(quiet, via, cut) for cut in vias):
            return False
        self._draw(quiet, between, plate)
        for cut in vias:
            self._draw(quiet, via, cut)
        self.cache = {}
        return True
