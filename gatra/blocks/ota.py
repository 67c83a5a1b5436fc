"""Two-stage Miller OTA of the MDAC: half-telescopic NMOS first stage, PMOS common-source second stage.

Both stages have resistive common-mode feedback on rhigh, each sense resistor bypassed by a cap_cmim.
The first-stage PMOS loads take their gates from the R1 midpoint (cms1). The second stage's midpoint
(cms2) goes to a small common-mode amplifier referred to VCMO, whose output current, together with
the trim current Icm, sets the NMOS load gates through a diode (vcmfb). A small rppd in series with
each common-mode loop (rs1, rs2) lets the loop bench read the loop's branch current. The cascode gate
(casn) is a diode above the tail node, so the pair's drain-source voltage tracks the input common mode.
A transmission gate (reset) shorts the first-stage outputs while RESET is high.
"""
import klayout.db as db

from gatra import kit, route
from gatra.blocks import netlist
from gatra.primitives import caps, mos, pairs, resistors, rings, switches
from gatra.tile import Tile, cached

NAME = "ota"
PORTS = ("INP", "INN", "OUTP", "OUTN", "VCMO", "IBIAS", "RESET", "RESETB", "VDD", "VSS")

# SIZING
SENSE_LENGTH = "1500u"  # rhigh body of each sense resistor, about 4.9 MOhm at 0.5 um (0.42 um electrical)
SENSE_SEGMENTS = 30
BYPASS = "8u"  # side of each sense bypass cap_cmim, about 100 fF
MILLER = dict(width="12u", length="18u")  # each Miller cap_cmim, about 325 fF
SENSE = dict(kind="rhigh", width="0.5u", length=SENSE_LENGTH, segments=SENSE_SEGMENTS)

# NETLIST
# name: (generator, arguments, {tile port: net})
DEVICES = {
    # first stage
    "pair": (pairs.abba_pair, dict(kind="nmos", width="12u", length="0.5u", fingers=6, dummies=1),
             dict(DA="X1A", DB="X1B", GA="INP", GB="INN", S="TAIL", B="VSS")),
    "cascode_a": (mos.mos, dict(kind="nmos", width="6u", length="0.5u", fingers=3),
                  dict(D="O1N", G="CASN", S="X1A", B="VSS")),
    "cascode_b": (mos.mos, dict(kind="nmos", width="6u", length="0.5u", fingers=3),
                  dict(D="O1P", G="CASN", S="X1B", B="VSS")),
    "load": (pairs.abba_pair, dict(kind="pmos", width="6u", length="1u", fingers=6),
             dict(DA="O1N", DB="O1P", GA="CMG1", GB="CMG1", S="VDD", B="VDD")),
    # second stage
    "driver": (pairs.abba_pair, dict(kind="pmos", width="12u", length="1u", fingers=12),
               dict(DA="OUTP", DB="OUTN", GA="O1N", GB="O1P", S="VDD", B="VDD")),
    "sink": (pairs.abba_pair, dict(kind="nmos", width="10u", length="1u", fingers=10),
             dict(DA="OUTP", DB="OUTN", GA="VCMFB", GB="VCMFB", S="VSS", B="VSS")),
    "sink_ref": (mos.mos, dict(kind="nmos", width="1u", length="1u", fingers=1),
                 dict(D="VCMFB", G="VCMFB", S="VSS", B="VSS")),
    # common-mode amplifier of the second stage
    "cm_pair": (pairs.abba_pair, dict(kind="nmos", width="2u", length="1u", fingers=2),
                dict(DA="CD1", DB="CD2", GA="CMG2", GB="VCMO", S="CTAIL", B="VSS")),
    "cm_mirror": (pairs.mirror, dict(kind="pmos", ratio=1, width="1u", length="2u"),
                  dict(IN="CD1", OUT="VCMFB", S="VDD", B="VDD")),
    "cm_diode": (mos.mos, dict(kind="pmos", width="2u", length="2u", fingers=2),
                 dict(D="CD2", G="CD2", S="VDD", B="VDD")),
    "icm": (mos.mos, dict(kind="pmos", width="1u", length="3u", fingers=1),
            dict(D="VCMFB", G="BP", S="VDD", B="VDD")),
    # bias from IBIAS
    "bias": (pairs.mirror, dict(kind="nmos", ratio=6, width="1u", length="2u"),
             dict(IN="IBIAS", OUT="TAIL", S="VSS", B="VSS")),
    "bias_feed": (mos.mos, dict(kind="nmos", width="1u", length="2u", fingers=1),
                  dict(D="BP", G="IBIAS", S="VSS", B="VSS")),
    "cm_tail": (mos.mos, dict(kind="nmos", width="1u", length="2u", fingers=1),
                dict(D="CTAIL", G="IBIAS", S="VSS", B="VSS")),
    "bias_p": (pairs.mirror, dict(kind="pmos", ratio=1, width="1u", length="2u"),
               dict(IN="BP", OUT="CASN", S="VDD", B="VDD")),
    "cascode_bias": (mos.mos, dict(kind="nmos", width="0.5u", length="4u", fingers=1),
                     dict(D="CASN", G="CASN", S="TAIL", B="VSS")),
    # common-mode sense networks
    "r1a": (resistors.resistor, SENSE, dict(PLUS="O1N", MINUS="CMS1", B="VSS")),
    "r1b": (resistors.resistor, SENSE, dict(PLUS="O1P", MINUS="CMS1", B="VSS")),
    "r2a": (resistors.resistor, SENSE, dict(PLUS="OUTP", MINUS="CMS2", B="VSS")),
    "r2b": (resistors.resistor, SENSE, dict(PLUS="OUTN", MINUS="CMS2", B="VSS")),
    "rs1": (resistors.resistor, dict(kind="rppd", width="0.5u", length="10u", segments=1),
            dict(PLUS="CMS1", MINUS="CMG1", B="VSS")),
    "rs2": (resistors.resistor, dict(kind="rppd", width="0.5u", length="40u", segments=2),
            dict(PLUS="CMS2", MINUS="CMG2", B="VSS")),
    # the bottom plate (MINUS) goes to the low-impedance side
    "cb1a": (caps.mim, dict(width=BYPASS, length=BYPASS), dict(PLUS="CMS1", MINUS="O1N")),
    "cb1b": (caps.mim, dict(width=BYPASS, length=BYPASS), dict(PLUS="CMS1", MINUS="O1P")),
    "cb2a": (caps.mim, dict(width=BYPASS, length=BYPASS), dict(PLUS="CMS2", MINUS="OUTP")),
    "cb2b": (caps.mim, dict(width=BYPASS, length=BYPASS), dict(PLUS="CMS2", MINUS="OUTN")),
    "cc_a": (caps.mim, MILLER, dict(PLUS="O1N", MINUS="OUTP")),
    "cc_b": (caps.mim, MILLER, dict(PLUS="O1P", MINUS="OUTN")),
    # The MDAC's reset pins the outputs while the Miller caps still hold the last residue, and the first
    # stage does not let that go within the phase. Shorting O1N to O1P clears it before the summing
    # nodes are released.
    "reset": (switches.transmission_gate, dict(nwidth="1u", pwidth="2u", length="0.13u", fingers=1),
              dict(A="O1N", B="O1P", ON="RESET", OFF="RESETB", VDD="VDD", VSS="VSS")),
}


def nets():
    """{net: [(device, tile port)]}, in the order of DEVICES."""
    return netlist.nets(DEVICES)


def tiles(layout=None, overrides=None):
    """{device: Tile} for every device of the netlist, drawn into layout."""
    return netlist.tiles(DEVICES, layout, overrides)


def subcircuit(made):
    """The schematic subcircuit of the OTA from the netlist description."""
    return netlist.subcircuit(NAME, PORTS, DEVICES, made)


# LAYOUT
GAP = 1000  # between tiles in a row, also keeps TM1.b between MIM tiles
ROW_GAP = 1500  # between rows, the resistor rows and the channel
STAGGER = 800  # lower resistor pair moved inward, so that its head columns pass beside the upper pair's heads
CAPS = {"cb1a": "cb1b", "cb2a": "cb2b", "cc_a": "cc_b"}  # left to right over r1a, mirrored over r1b
CAP_LEFT = 3000  # clears the columns of the heads of r1a and r2a
RS1_LEFT = 29670  # puts the heads of rs1 between the columns of cb2a and cc_a
# The bias row sits in the gaps between the columns of the narrow pins below it (resistor heads and
# MIM terminals), so that its small devices keep a free column for each pin. cm_pair is under the CMG2
# head of rs2, and the bias mirror's Metal4 jog keeps off the columns at the centre.
BIAS_ROW = {3900: ["bias_feed", "cascode_bias"], 16000: ["cm_tail", "sink_ref"], 41950: ["cm_pair"], 52000: ["bias"]}
UPPER_ROWS = [["load", "cm_mirror", "cm_diode", "icm"], ["driver"], ["sink"]]  # from the channel up, first centred
RESET_GAP = 4000  # the reset switch right of icm, where its columns clear the resistors' VSS columns
RING_CLEARANCE = "0.5u"
RINGS = {"guard_ntap": "VDD", "guard_ptap": "VSS"}
SHIELDED = ("INP", "INN")  # from the pair's gates to their Metal5 tracks
PAIRS = (("INP", "INN"), ("OUTP", "OUTN"), ("O1N", "O1P"))  # routed as mirrors, at equal length
# The nodes of both common-mode loops take rows under the VSS track, and the outputs and the reset
# phases rows over it, so that VSS screens them. A Metal5 track one or two rows away couples about
# 0.1 fF/um, and 8.9 fF from OUTN to CMS1 against 1.1 fF from OUTP turned the MDAC's differential
# output into a common-mode error.
SCREENED = (("CMS1", "CMG1", "CMS2", "CMG2", "CTAIL", "CD1", "CD2", "VCMFB"), ("OUTP", "OUTN", "RESET", "RESETB"))
# Each port leaves the channel on a TopMetal1 strap that rises from its track to the cell's top edge,
# over the upper rows, where the MDAC takes it. The x is the nearest to the one given here where the
# TopVia1 pad keeps its space from the other tracks. INP and INN leave mirrored about the pair's middle.
# Every track reaches its port's x in the router's plan, so that its neighbours are known there. The
# tracks of OUTP and OUTN run across the channel to leave on the side of the input that they feed back
# to, so that the MDAC's two halves do not cross.
EXITS = {"OUTN": 3000, "VSS": 8000, "IBIAS": 12000, "INP": 35980, "INN": 55340, "VCMO": 59000, "VDD": 70000,
         "OUTP": 88300, "RESET": 94000, "RESETB": 98000}
LAYOUT_CHOICES = dict({"pair": {"tap": False}}, **{cap: {"down": "Metal4"} for pair in CAPS.items() for cap in pair})


def build(layout=None):
    """The OTA's layout, routed from nets(), with the schematic of subcircuit() as its spice."""
    return cached(layout, NAME, _build)


def _build(layout, name):
    made = tiles(layout, overrides=LAYOUT_CHOICES)
    top = Tile(name, layout, PORTS)
    size = {device: tile.bbox for device, tile in made.items()}

    def put(device, left, bottom, rotation=0, mirror=False, origin=False):
        """Places a device with its turned bounding box at left, and at bottom (or its origin at bottom)."""
        trans = db.Trans(rotation // 90, mirror, 0, 0)
        box = size[device].transformed(trans)
        y = bottom if origin else bottom - box.bottom
        top.place(made[device], left - box.left, y, rotation, mirror, name=device)
        return box.moved(db.Vector(left - box.left, y))

    def row(devices, left, origin):
        for device in devices:
            left = put(device, left, origin, origin=True).right + GAP
        return left - GAP

    # RESISTORS
    width, height = size["r1a"].width(), size["r1a"].height()
    span = 2 * width + 2 * GAP + size["rs2"].width()
    middle = span // 2
    put("r2a", STAGGER, 0, mirror=True)
    put("r2b", span - width - STAGGER, 0, rotation=180)
    upper = height + ROW_GAP
    put("r1a", 0, upper, mirror=True)
    put("r1b", span - width, upper, rotation=180)
    put("rs2", width + GAP, upper + height - size["rs2"].height(), mirror=True)

    # CAPACITORS
    left = CAP_LEFT
    for cap, twin in CAPS.items():
        box = put(cap, left, upper + height - ROW_GAP - size[cap].height())
        put(twin, span - box.right, box.bottom, rotation=180, mirror=True)
        left = box.right + GAP

    # NMOS ROWS
    devices = [device for group in BIAS_ROW.values() for device in group]
    bias_row = upper + height + ROW_GAP - min(size[device].bottom for device in devices)
    for left, group in BIAS_ROW.items():
        row(group, left, bias_row)
    put("rs1", RS1_LEFT, bias_row + size["bias"].bottom, rotation=270)
    bias_top = bias_row + max(size[device].top for device in devices)

    # The pair sits in an n-well ring to VDD inside a substrate ring to VSS. Its extent is taken from a
    # copy of the rings around the pair's own box, before the pair is placed.
    pair = made["pair"]
    inner = rings.guard_ring("ntap", pair.bbox, "VDD", RING_CLEARANCE, layout=layout, well="ring")
    ring = rings.guard_ring("ptap", _diffusion(inner), "VSS", rings.RING_GAP, layout=layout)
    first_width = ring.bbox.width() + 2 * (size["cascode_a"].width() + GAP)
    first_left = middle - first_width // 2
    first_row = bias_top + ROW_GAP - min(ring.bbox.bottom, size["cascode_a"].bottom, size["bias_p"].bottom)
    row(["cascode_a"], first_left, first_row)
    ring_left = first_left + size["cascode_a"].width() + GAP - ring.bbox.left
    put("pair", ring_left + pair.bbox.left, first_row, origin=True)
    rings.double_guard(top, ["pair"], "VDD", "VSS", clearance=RING_CLEARANCE, name="guard")
    right = row(["cascode_b"], first_left + first_width - size["cascode_b"].width(), first_row)
    row(["bias_p"], right + GAP, first_row)
    first_top = first_row + max(ring.bbox.top, size["cascode_a"].top, size["bias_p"].top)

    # UPPER ROWS
    # Each pair of the second stage and the first-stage load is centred on the cell's middle, so that
    # every pin of OUTP, OUTN, O1P and O1N has its mirror image in the other net of its pair. The rows
    # are placed on an empty channel first. The router's plan needs only the pins' x, and the rows
    # then move up by the channel's height.
    channel = first_top + ROW_GAP
    bottom = channel + ROW_GAP
    upper = []
    for devices in UPPER_ROWS:
        origin = bottom - min(size[device].bottom for device in devices)
        right = row(devices, middle - size[devices[0]].width() // 2, origin)
        if not upper:
            put("reset", right + RESET_GAP, origin, origin=True)
            upper.append("reset")
        bottom = origin + max(size[device].top for device in devices) + ROW_GAP
        upper += devices
    rise = _router(top, channel).plan()
    for device in upper:
        top.instances[device].transform(db.Trans(0, rise))

    # ROUTING
    router = _router(top, channel)
    router.route()
    for port in PORTS:
        top.add_pin(port, "Metal5", router.track(port))
    _exits(top, {port: router.track(port) for port in PORTS})

    # BULK TIES
    for device, (_, _, pins) in DEVICES.items():
        if "B" in pins:
            top.tie(device, {"B": pins["B"]})

    # The rings hold no device, so the schematic leaves them out.
    for name in ("guard_ntap", "guard_ptap"):
        top.children.remove(next(child for child in top.children
                                  if child.cell.cell_index() == top.instances[name].cell_index))
    top.spice = subcircuit(made)
    return top


def _exits(top, tracks):
    """A TopVia1 on each port's track, or on a Metal5 stretch of it, and a TopMetal1 strap up to the top edge.

    The pad goes where it keeps its space from the neighbouring tracks, as near the port's x as it can,
    and a TopMetal1 jog takes the strap sideways to exactly that x.
    """
    rules = kit.RULES
    edge = top.bbox.top
    metal5 = db.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, "Metal5"))).merged()
    half_pad = rules["topvia1_size"] // 2 + rules["topvia1_metal5_enclosure"]
    half_strap = rules["topmetal1_width"] // 2
    placed = []
    for port, wanted in EXITS.items():
        track = tracks[port]
        own = metal5.interacting(db.Region(track))
        foreign = metal5 - own
        centre = track.center().y
        found = None
        for step in range(0, 40000, 50):
            for x in sorted({wanted - step, wanted + step}):
                low, high = min(x, wanted) - half_strap, max(x, wanted) + half_strap
                if any(low < right + rules["topmetal1_space"] and left < high + rules["topmetal1_space"]
                       for left, right in placed):
                    continue
                for y in (centre, centre - 100, centre + 100, centre - 200, centre + 200):
                    pad = db.Region(db.Box(x - half_pad, y - half_pad, x + half_pad, y + half_pad))
                    pad += db.Region(db.Box(min(x, track.left), track.bottom, max(x, track.right), track.top))
                    if foreign.interacting(pad.sized(rules["metal_wide_space"])).is_empty():
                        found = (x, y, pad)
                        break
                if found:
                    break
            if found:
                break
        if not found:
            raise route.RouteError(f"no place on the track of {port} for its TopVia1 pad")
        x, y, pad = found
        placed.append((min(x, wanted) - half_strap, max(x, wanted) + half_strap))
        for polygon in pad.merged().each():
            top.shapes("Metal5").insert(polygon)
        cut = rules["topvia1_size"] // 2
        top.box("TopVia1", db.Box(x - cut, y - cut, x + cut, y + cut))
        top.box("TopMetal1", db.Box(min(x, wanted) - half_strap, y - half_strap, max(x, wanted) + half_strap, y + half_strap))
        top.box("TopMetal1", db.Box(wanted - half_strap, y - half_strap, wanted + half_strap, edge))
        top.add_pin(port, "TopMetal1", db.Box(wanted - half_strap, edge - 2 * half_strap, wanted + half_strap, edge))


def _diffusion(tile):
    return db.Region(tile.cell.begin_shapes_rec(kit.layer(tile.layout, "Activ"))).bbox()


def _router(top, channel):
    router = route.Router(top, channel)
    for net, members in nets().items():
        # The pair has no tap of its own; its bulk is the substrate inside the guard rings.
        router.add(net, [_pin(top, device, port) for device, port in members if (device, port) != ("pair", "B")]
                   + [_pin(top, ring, net) for ring, tied in RINGS.items() if tied == net])
    for net in SHIELDED:
        router.shield(net, "VSS")
    for first, second in PAIRS:
        router.pair(first, second)
    for port, x in EXITS.items():
        router.reach(port, x)
    router.screen(*SCREENED, quiet="VSS")
    return router


def _pin(top, device, port):
    """The first pin of a placed device's port that the router can lift from."""
    if device not in top.instances:
        raise KeyError(f"device {device} is not placed in {top.name}")
    pins = [pin for pin in top.child_pins(top.instances[device], port) if pin.layer in route.LIFT]
    if not pins:
        raise ValueError(f"port {port} of device {device} has no pin on Metal1 to Metal4")
    return pins[0]
