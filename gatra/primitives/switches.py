import klayout.db as db

from gatra import kit
from gatra.primitives import mos
from gatra.tile import Tile, cached, length_name

R = kit.RULES

JOG = 300  # width of the Metal2 jog that takes an inverter's source down to its rail
VIA_PITCH = R["via_size"] + 240  # Via1 along a rail, over V1.b
VIA_MARGIN = 60  # rail end to the first Via1, over V1.c


def transmission_gate(nwidth, pwidth, length="0.13u", fingers=1, layout=None):
    """An nmos and a pmos side by side, drains joined as A and sources as B, each with its own tap.

    The pmos has twice the nmos's fingers, as the MDAC sizes its switches. ON drives the nmos gate and OFF the pmos
    gate, so the switch conducts while ON is high and OFF is low. The nmos bulk is tied to VSS and the
    pmos bulk to VDD. Ports A B ON OFF VDD VSS, all on Metal2.
    """
    _length(length)
    _finger("nwidth", nwidth, fingers, "nmos")
    _finger("pwidth", pwidth, 2 * fingers, "pmos")
    name = f"tg_n{length_name(nwidth)}_p{length_name(pwidth)}_l{length_name(length)}_f{fingers}"
    return cached(layout, name, lambda layout, name: _gate(layout, name, nwidth, pwidth, length, fingers))


def inverter(nwidth, pwidth, length="0.13u", fingers=1, layout=None):
    """A CMOS inverter of an nmos and a pmos with the same number of fingers, each with its own tap.

    Both gates are joined as IN and both drains as OUT. Each source is taken round its device's drain
    strap to the rail over its own tap. Ports IN OUT VDD VSS, all on Metal2.
    """
    _length(length)
    _finger("nwidth", nwidth, fingers, "nmos")
    _finger("pwidth", pwidth, fingers, "pmos")
    name = f"inv_n{length_name(nwidth)}_p{length_name(pwidth)}_l{length_name(length)}_f{fingers}"
    return cached(layout, name, lambda layout, name: _inverter(layout, name, nwidth, pwidth, length, fingers))


# SIZE CHECKS
def _length(length):
    return kit.size("length", length, *mos.LEAST_LENGTH["nmos"])


def _finger(parameter, width, fingers, kind):
    """mos.finger_width, with the error naming this generator's parameter."""
    kit.size(parameter, width)
    try:
        return mos.finger_width(width, fingers, kind)
    except kit.KitError as error:
        text = str(error)
        if text.startswith("width="):
            text = parameter + text[len("width"):]
        raise kit.KitError(text) from None


# PLACEMENT
def _pair(tile, layout, nwidth, pwidth, length, nfingers, pfingers):
    """Places the nmos at the origin and the pmos to its right, its n-well clear of every nmos diffusion."""
    nmos = mos.mos("nmos", nwidth, length, nfingers, layout=layout)
    pmos = mos.mos("pmos", pwidth, length, pfingers, layout=layout)
    diffusion = db.Region(nmos.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    well = db.Region(pmos.cell.begin_shapes_rec(kit.layer(layout, "NWell"))).bbox()

    # The nmos tap is p+ (NW.f) and its channel n+ (NW.d); both are held to the larger space.
    space = max(R["nwell_space_pactiv"], R["nwell_space_nactiv"])
    offset = mos.grid(diffusion.right + space - well.left + R["grid"] - 1)
    first = tile.place(nmos, 0, 0, name="n")
    second = tile.place(pmos, offset, 0, name="p")
    tile.tie("n", {"B": "VSS"})
    tile.tie("p", {"B": "VDD"})
    straps = {}
    for label, instance in (("n", first), ("p", second)):
        for port in ("D", "G", "S", "B"):
            straps[label, port] = tile.child_pins(instance, port)[0].box
    return straps


def _rail(tile, strip, low, high):
    """A Metal2 rail from low to high over a tap strip's height, joined to the strip's Metal1 by a row of Via1."""
    rail = db.Box(low, strip.bottom, high, strip.top)
    tile.box("Metal2", rail)
    half = R["via_size"] // 2
    span = strip.width() - 2 * VIA_MARGIN - R["via_size"]
    count = span // VIA_PITCH + 1
    start = strip.left + VIA_MARGIN + half + mos.grid((span - (count - 1) * VIA_PITCH) // 2)
    middle = mos.grid(strip.center().y)
    for index in range(count):
        x = start + index * VIA_PITCH
        tile.box("Via1", db.Box(x - half, middle - half, x + half, middle + half))
    return rail


def _bridge(tile, left, right):
    """Metal2 across the gap between a strap of the nmos (left) and one of the pmos (right)."""
    box = db.Box(left.right, min(left.bottom, right.bottom), right.left, max(left.top, right.top))
    tile.box("Metal2", box)
    return box


def _gate(layout, name, nwidth, pwidth, length, fingers):
    ports = ["A", "B", "ON", "OFF", "VDD", "VSS"]
    nmos = mos.mos("nmos", nwidth, length, fingers, layout=layout)
    pmos = mos.mos("pmos", pwidth, length, 2 * fingers, layout=layout)
    spice = (f".subckt {name} {' '.join(ports)}\n"
             f"Xn A ON B VSS {nmos.name}\n"
             f"Xp A OFF B VDD {pmos.name}\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ports, spice)
    straps = _pair(tile, layout, nwidth, pwidth, length, fingers, 2 * fingers)

    # CHANNELS JOINED
    for port, net in (("D", "A"), ("S", "B")):
        _bridge(tile, straps["n", port], straps["p", port])
        tile.add_pin(net, "Metal2", straps["n", port] + straps["p", port])

    # GATES AND RAILS
    tile.add_pin("ON", "Metal2", straps["n", "G"])
    tile.add_pin("OFF", "Metal2", straps["p", "G"])
    for label, net in (("p", "VDD"), ("n", "VSS")):
        strip = straps[label, "B"]
        tile.add_pin(net, "Metal2", _rail(tile, strip, strip.left, strip.right))
        tile.add_pin(net, "Metal1", strip)
    return tile


def _inverter(layout, name, nwidth, pwidth, length, fingers):
    ports = ["IN", "OUT", "VDD", "VSS"]
    nmos = mos.mos("nmos", nwidth, length, fingers, layout=layout)
    pmos = mos.mos("pmos", pwidth, length, fingers, layout=layout)
    spice = (f".subckt {name} {' '.join(ports)}\n"
             f"Xn OUT IN VSS VSS {nmos.name}\n"
             f"Xp OUT IN VDD VDD {pmos.name}\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ports, spice)
    straps = _pair(tile, layout, nwidth, pwidth, length, fingers, fingers)

    # GATES AND DRAINS JOINED
    _bridge(tile, straps["n", "G"], straps["p", "G"])
    tile.add_pin("IN", "Metal2", straps["n", "G"])
    tile.add_pin("IN", "Metal2", straps["p", "G"])
    _bridge(tile, straps["n", "D"], straps["p", "D"])
    tile.add_pin("OUT", "Metal2", straps["n", "D"] + straps["p", "D"])

    # SOURCES TO RAILS
    # Each source strap runs outward past the end of the drain strap below it, by M2.e, and down to the rail.
    for label, net, outward in (("n", "VSS", -1), ("p", "VDD", 1)):
        source, drain, strip = straps[label, "S"], straps[label, "D"], straps[label, "B"]
        if outward < 0:
            near, far = drain.left - mos.GAP, drain.left - mos.GAP - JOG
            low, high = far, strip.right
        else:
            near, far = drain.right + mos.GAP, drain.right + mos.GAP + JOG
            low, high = strip.left, far
        jog = db.Box(min(near, far), strip.bottom, max(near, far), source.top)
        tile.box("Metal2", jog)
        tile.box("Metal2", db.Box(min(far, source.left), source.bottom, max(far, source.right), source.top))
        tile.add_pin(net, "Metal2", _rail(tile, strip, low, high))
        tile.add_pin(net, "Metal1", strip)
    return tile
