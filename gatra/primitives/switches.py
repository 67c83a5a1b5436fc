import klayout.db as db

from gatra import kit
from gatra.primitives import mos
from gatra.tile import Tile, cached, length_name

R = kit.RULES

JOG = 300  # width of the Metal2 jog that takes an inverter's source down to its rail
VIA_PITCH = R["via_size"] + 240  # Via1 along a rail, over V1.b
VIA_MARGIN = 60  # rail end to the first Via1, over V1.c
STAGE_GAP = 400  # between the tap strips of a line driver's two stages
SIDE_GAP = R["psd_space"] + 2 * R["psd_enclosure"]  # between the tap strips of two nmos side by side, pSD.b
BAND = 300  # height of the Metal2 band that joins a DAC switch's LOW gates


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


def line_driver(first, second, length="0.13u", layout=None):
    """Two inverters in series, first driving second, each stage a tuple (nwidth, pwidth, fingers).

    The first stage is mirrored under the second, so that their taps lie back to back and share one
    VDD and one VSS rail across the middle of the cell. Both pmos devices stand in one column and both
    nmos devices in another. B joins the first stage's drains to the second stage's gates on Metal3,
    between the columns. Ports IN B K VDD VSS, all on Metal2.
    """
    _length(length)
    stages = [_stage("first", first), _stage("second", second)]
    name = "line_driver_" + "_".join(f"n{length_name(nwidth)}_p{length_name(pwidth)}_f{fingers}"
                                     for nwidth, pwidth, fingers in stages) + f"_l{length_name(length)}"
    return cached(layout, name, lambda layout, name: _line_driver(layout, name, stages, length))


def dac_switch(nwidth, pwidth, low_width, length="0.13u", fingers=1, layout=None):
    """A transmission gate from PLATE to REFP and an nmos of low_width from PLATE to REFN.

    The gate is sized as transmission_gate, HIGH on its nmos gate and LOW on its pmos gate. The REFN
    nmos has the gate nmos's fingers, stands to its left and takes LOW too, so PLATE goes to REFP while
    HIGH is high and LOW low, and to REFN while LOW is high. Ports PLATE REFP REFN HIGH LOW VDD VSS,
    all on Metal2.
    """
    _length(length)
    _finger("nwidth", nwidth, fingers, "nmos")
    _finger("pwidth", pwidth, 2 * fingers, "pmos")
    _finger("low_width", low_width, fingers, "nmos")
    name = (f"dac_switch_n{length_name(nwidth)}_p{length_name(pwidth)}_low{length_name(low_width)}"
            f"_l{length_name(length)}_f{fingers}")
    return cached(layout, name,
                  lambda layout, name: _dac_switch(layout, name, nwidth, pwidth, low_width, length, fingers))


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


def _stage(parameter, stage):
    """(nwidth, pwidth, fingers) of one line driver stage, checked."""
    if not isinstance(stage, (tuple, list)) or len(stage) != 3:
        raise kit.KitError(f"{parameter}={stage!r} must be a tuple (nwidth, pwidth, fingers)")
    nwidth, pwidth, fingers = stage
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise kit.KitError(f"{parameter} fingers must be a whole number of at least 1, not {fingers!r}")
    _finger(f"{parameter} nwidth", nwidth, fingers, "nmos")
    _finger(f"{parameter} pwidth", pwidth, fingers, "pmos")
    return nwidth, pwidth, fingers


# PLACEMENT
def _pair(tile, layout, nwidth, pwidth, length, nfingers, pfingers):
    """Places the nmos at the origin and the pmos to its right, its n-well clear of every nmos diffusion."""
    nmos = mos.mos("nmos", nwidth, length, nfingers, layout=layout)
    pmos = mos.mos("pmos", pwidth, length, pfingers, layout=layout)
    return _place(tile, nmos, pmos, _offset(layout, nmos, pmos))


def _offset(layout, nmos, pmos):
    """x of a pmos beside an nmos at the origin that keeps its n-well clear of every nmos diffusion."""
    diffusion = db.Region(nmos.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    well = db.Region(pmos.cell.begin_shapes_rec(kit.layer(layout, "NWell"))).bbox()

    # The nmos tap is p+ (NW.f) and its channel n+ (NW.d); both are held to the larger space.
    space = max(R["nwell_space_pactiv"], R["nwell_space_nactiv"])
    return mos.grid(diffusion.right + space - well.left + R["grid"] - 1)


def _place(tile, nmos, pmos, offset, y=0, mirror=False, suffix=""):
    """Places an nmos at x 0 and a pmos at offset, ties their bulks, and returns their straps by (label, port)."""
    straps = {}
    for label, device, x, net in (("n", nmos, 0, "VSS"), ("p", pmos, offset, "VDD")):
        instance = tile.place(device, x, y, mirror=mirror, name=label + suffix)
        tile.tie(label + suffix, {"B": net})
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
    rails = _inverter_wiring(tile, straps)
    tile.add_pin("IN", "Metal2", straps["n", "G"])
    tile.add_pin("IN", "Metal2", straps["p", "G"])
    tile.add_pin("OUT", "Metal2", straps["n", "D"] + straps["p", "D"])
    for label, net in (("p", "VDD"), ("n", "VSS")):
        tile.add_pin(net, "Metal2", rails[net])
        tile.add_pin(net, "Metal1", straps[label, "B"])
    return tile


def _inverter_wiring(tile, straps):
    """Joins the gates and the drains of a placed pair and takes each source to a rail over its tap.

    Each source strap runs outward past the end of the drain strap beside it, by M2.e, and on to the
    rail, which holds for a pair mirrored in y too. Returns the rails by net.
    """
    _bridge(tile, straps["n", "G"], straps["p", "G"])
    _bridge(tile, straps["n", "D"], straps["p", "D"])
    rails = {}
    for label, net, outward in (("n", "VSS", -1), ("p", "VDD", 1)):
        source, drain, strip = straps[label, "S"], straps[label, "D"], straps[label, "B"]
        if outward < 0:
            near, far = drain.left - mos.GAP, drain.left - mos.GAP - JOG
            low, high = far, strip.right
        else:
            near, far = drain.right + mos.GAP, drain.right + mos.GAP + JOG
            low, high = strip.left, far
        jog = db.Box(min(near, far), min(strip.bottom, source.bottom), max(near, far), max(strip.top, source.top))
        tile.box("Metal2", jog)
        tile.box("Metal2", db.Box(min(far, source.left), source.bottom, max(far, source.right), source.top))
        rails[net] = _rail(tile, strip, low, high)
    return rails


def _line_driver(layout, name, stages, length):
    ports = ["IN", "B", "K", "VDD", "VSS"]
    devices = [(mos.mos("nmos", nwidth, length, fingers, layout=layout),
                mos.mos("pmos", pwidth, length, fingers, layout=layout)) for nwidth, pwidth, fingers in stages]
    (n1, p1), (n2, p2) = devices
    spice = (f".subckt {name} {' '.join(ports)}\n"
             f"Xn1 B IN VSS VSS {n1.name}\n"
             f"Xp1 B IN VDD VDD {p1.name}\n"
             f"Xn2 K B VSS VSS {n2.name}\n"
             f"Xp2 K B VDD VDD {p2.name}\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ports, spice)

    # STAGES BACK TO BACK
    # Both pmos share the larger offset, so that each n-well clears the wider nmos of the two.
    offset = max(_offset(layout, nmos, pmos) for nmos, pmos in devices)
    strip = n1.pins["B"][0].box
    first = _place(tile, n1, p1, offset, mirror=True, suffix="1")
    second = _place(tile, n2, p2, offset, -2 * strip.bottom + STAGE_GAP, suffix="2")
    first_rails = _inverter_wiring(tile, first)
    second_rails = _inverter_wiring(tile, second)

    # B ON METAL3
    # The K drain bridge lies under the Metal3, so K is pinned on its two straps alone.
    column = mos.grid((max(first["n", "D"].right, second["n", "D"].right) + first["p", "D"].left) // 2)
    half = R["via_size"] // 2
    low = first["n", "D"].center().y
    bridge = db.Box(second["n", "G"].right, min(second["n", "G"].bottom, second["p", "G"].bottom),
                    second["p", "G"].left, max(second["n", "G"].top, second["p", "G"].top))
    high = mos.grid(bridge.center().y)
    for y in (low, high):
        tile.box("Via2", db.Box(column - half, y - half, column + half, y + half))
    reach = half + R["via_endcap"]
    tile.box("Metal3", db.Box(column - half - R["via_enclosure"], low - reach,
                              column + half + R["via_enclosure"], high + reach))

    # PINS
    tile.add_pin("IN", "Metal2", first["n", "G"])
    tile.add_pin("IN", "Metal2", first["p", "G"])
    tile.add_pin("B", "Metal2", first["n", "D"] + first["p", "D"])
    tile.add_pin("B", "Metal2", second["n", "G"])
    tile.add_pin("B", "Metal2", second["p", "G"])
    tile.add_pin("K", "Metal2", second["n", "D"])
    tile.add_pin("K", "Metal2", second["p", "D"])
    for label, net in (("p", "VDD"), ("n", "VSS")):
        rail = first_rails[net] + second_rails[net]
        tile.box("Metal2", rail)
        tile.add_pin(net, "Metal2", rail)
        tile.add_pin(net, "Metal1", first[label, "B"])
        tile.add_pin(net, "Metal1", second[label, "B"])
    return tile


def _dac_switch(layout, name, nwidth, pwidth, low_width, length, fingers):
    ports = ["PLATE", "REFP", "REFN", "HIGH", "LOW", "VDD", "VSS"]
    nmos = mos.mos("nmos", nwidth, length, fingers, layout=layout)
    pmos = mos.mos("pmos", pwidth, length, 2 * fingers, layout=layout)
    low = mos.mos("nmos", low_width, length, fingers, layout=layout)
    spice = (f".subckt {name} {' '.join(ports)}\n"
             f"Xn PLATE HIGH REFP VSS {nmos.name}\n"
             f"Xp PLATE LOW REFP VDD {pmos.name}\n"
             f"Xlow PLATE LOW REFN VSS {low.name}\n"
             f".ends {name}\n")
    tile = Tile(name, layout, ports, spice)
    straps = _pair(tile, layout, nwidth, pwidth, length, fingers, 2 * fingers)

    # REFN NMOS TO THE LEFT
    x = straps["n", "B"].left - SIDE_GAP - low.pins["B"][0].box.right
    instance = tile.place(low, x, 0, name="low")
    tile.tie("low", {"B": "VSS"})
    for port in ("D", "G", "S", "B"):
        straps["low", port] = tile.child_pins(instance, port)[0].box

    # CHANNELS JOINED
    _bridge(tile, straps["low", "D"], straps["n", "D"])
    _bridge(tile, straps["n", "D"], straps["p", "D"])
    _bridge(tile, straps["n", "S"], straps["p", "S"])
    tile.add_pin("PLATE", "Metal2", straps["low", "D"] + straps["p", "D"])
    tile.add_pin("REFP", "Metal2", straps["n", "S"] + straps["p", "S"])
    tile.add_pin("REFN", "Metal2", straps["low", "S"])

    # GATES
    # LOW rises from both of its gate straps to a band over the HIGH strap, all on Metal2.
    top = max(straps[label, "G"].top for label in ("low", "n", "p"))
    band = db.Box(straps["low", "G"].left, top + mos.GAP, straps["p", "G"].right, top + mos.GAP + BAND)
    tile.box("Metal2", band)
    for label in ("low", "p"):
        strap = straps[label, "G"]
        tile.box("Metal2", db.Box(strap.left, strap.bottom, strap.right, band.top))
    tile.add_pin("HIGH", "Metal2", straps["n", "G"])
    tile.add_pin("LOW", "Metal2", band)
    tile.add_pin("LOW", "Metal2", straps["low", "G"])
    tile.add_pin("LOW", "Metal2", straps["p", "G"])

    # RAILS
    strip = straps["p", "B"]
    tile.add_pin("VDD", "Metal2", _rail(tile, strip, strip.left, strip.right))
    tile.add_pin("VDD", "Metal1", strip)
    rail = db.Box()
    for label in ("low", "n"):
        strip = straps[label, "B"]
        rail += _rail(tile, strip, strip.left, strip.right)
    tile.box("Metal2", rail)
    tile.add_pin("VSS", "Metal2", rail)
    tile.add_pin("VSS", "Metal1", straps["low", "B"])
    tile.add_pin("VSS", "Metal1", straps["n", "B"])
    return tile
