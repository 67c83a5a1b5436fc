"""First-order NSS MDAC: split sampling capacitors, eight shared DAC units, CF with its reset, and the OTA.

Each side has one capacitor array whose top plates form the side's summing node. The side that samples
INP (p) sits on the OTA's INN input and takes its feedback from OUTP, so OUTP - OUTN = G H_F (Vin - DAC).
Input switches are bootstrapped; every other switch is a transmission gate, or an NMOS to VREFN. Every
phase and DAC line enters through two local inverters, which give the switch gates both polarities.
"""
import klayout.db as db

from gatra import kit, route
from gatra.blocks import bootstrap, capacitors, netlist, ota
from gatra.primitives import caps, rings, switches
from gatra.sizing import nss
from gatra.tile import Pin, Tile, cached

NAME = "nss_mdac"
PHASES = ("P1", "P1E", "P2", "P1A", "P1B", "P2A", "P2B")
LINES = tuple(f"D{line}" for line in range(8))  # D0 drives unit 1
PORTS = ("INP", "INN", "OUTP", "OUTN", "VCMO", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS") + PHASES + LINES + ("VDD", "VSS")

# CAPACITOR ARRAY
# One array a side, 6 x 6 units inside a ring of dummies. Every group is point-symmetric about the
# array's centre, and so is each pair of DAC units that the common-centroid order uses together.
UNIT = "7.02u"  # cap_cmim side, 75.0 fF with the kit's area and perimeter figures
ARRAY = ["ABCCBA",
         "1FABF2",
         "C3BA4C",
         "C5AB6C",
         "7FBAF8",
         "ABCCBA"]
LETTERS = {"A": "CA", "B": "CB1", "C": "CB2", "F": "CF", **{str(unit): f"D{unit}" for unit in range(1, 9)}}
DAC_PAIRS = [(f"D{unit}", f"D{9 - unit}") for unit in range(1, 5)]
# A waiting CB keeps its charge on a floating bottom plate for a whole period, so its bus lies between
# DUM lines, away from the buses that step.
FLOATING = ("CB1", "CB2")

# SWITCH SIZES
# (nmos width, pmos width, fingers), all at the least length
LENGTH = "0.13u"
SAMPLE_RETURN = ("4u", "8u", 2)  # CA and CB bottom plates to VCM, 600 fF each
SUMMING = ("6u", "12u", 3)  # summing node to VCMI, about 2.1 pF
OUTPUT_SHORT = ("2u", "4u", 1)
FEEDBACK_RESET = ("2u", "4u", 1)  # across CF
REFERENCE_P = ("1u", "2u", 1)  # a DAC unit to VREFP
REFERENCE_N = "1u"  # a DAC unit to VREFN, NMOS only
FIRST_INVERTER = ("0.5u", "1u", 1)
SECOND_INVERTER = ("1u", "2u", 1)

RING_CLEARANCE = "0.5u"
SIDES = {"p": ("INP", "OUTP", "XP"), "n": ("INN", "OUTN", "XN")}  # input, output fed back, summing node


def _unit_check():
    """The drawn unit side lies within 5 nm of the side that gives the table's unit."""
    wanted = nss.unit_side(capacitors.UNIT)
    if abs(kit.parse_value(UNIT) - wanted) > 5e-9:
        raise ValueError(f"unit {UNIT} is not the {wanted * 1e6:.3f} um side of a {capacitors.UNIT * 1e15:g} fF cap_cmim")


def _devices():
    devices = {}

    def gate(name, size, a, b, on, off):
        """A transmission gate from a to b, closed while net on is high and net off is low."""
        nwidth, pwidth, fingers = size
        devices[name] = (switches.transmission_gate, dict(nwidth=nwidth, pwidth=pwidth, length=LENGTH, fingers=fingers),
                         dict(A=a, B=b, ON=on, OFF=off, VDD="VDD", VSS="VSS"))

    # CLOCK AND DAC LINE DRIVERS
    for line in PHASES + LINES:
        devices[f"drive_{line.lower()}"] = (switches.line_driver, dict(first=FIRST_INVERTER, second=SECOND_INVERTER,
                                                                      length=LENGTH),
                                            dict(IN=line, B=f"{line}_B", K=f"{line}_K", VDD="VDD", VSS="VSS"))

    for side, (source, output, summing) in SIDES.items():
        names = {letter: f"{capacitor}_{side.upper()}" for letter, capacitor in LETTERS.items()}
        array = {"TOP": summing, "DUM": "VSS", "CF": output}
        array.update({capacitor: names[letter] for letter, capacitor in LETTERS.items() if capacitor != "CF"})
        devices[f"array_{side}"] = (caps.mim_array, dict(unit=UNIT, columns=6, rows=6, placement=ARRAY,
                                                         names=LETTERS, pairs=DAC_PAIRS, shielded=FLOATING),
                                    array)

        # SAMPLING
        for capacitor, phase in (("CA", "P1"), ("CB1", "P1A"), ("CB2", "P1B")):
            devices[f"boot_{capacitor.lower()}_{side}"] = (
                bootstrap.build, {}, dict(IN=source, OUT=f"{capacitor}_{side.upper()}", CK=f"{phase}_K",
                                          CKB=f"{phase}_B", VDD="VDD", VSS="VSS"))
        gate(f"top_{side}", SUMMING, summing, "VCMI", "P1E_K", "P1E_B")
        # CF is shorted while the top plates are held, which pins the outputs to VCMI through the reset
        # instead of letting the OTA saturate, and it opens with them.
        gate(f"cf_{side}", FEEDBACK_RESET, summing, output, "P1E_K", "P1E_B")

        # DELIVERY
        for capacitor, phase in (("CA", "P2"), ("CB1", "P2A"), ("CB2", "P2B")):
            gate(f"ret_{capacitor.lower()}_{side}", SAMPLE_RETURN, f"{capacitor}_{side.upper()}", "VCM",
                 f"{phase}_K", f"{phase}_B")

        # DAC UNITS
        # A high line puts its unit on the p side at VREFP and its unit on the n side at VREFN.
        nwidth, pwidth, fingers = REFERENCE_P
        for unit in range(1, 9):
            line = LINES[unit - 1]
            high, low = (f"{line}_K", f"{line}_B") if side == "p" else (f"{line}_B", f"{line}_K")
            devices[f"dac{unit}_{side}"] = (
                switches.dac_switch, dict(nwidth=nwidth, pwidth=pwidth, low_width=REFERENCE_N, length=LENGTH,
                                          fingers=fingers),
                dict(PLATE=f"D{unit}_{side.upper()}", REFP="VREFP", REFN="VREFN", HIGH=high, LOW=low,
                     VDD="VDD", VSS="VSS"))

    # P1 also closes the OTA's own reset switch across its first-stage outputs, which clears the residue
    # that its Miller caps still hold while the outputs are pinned.
    gate("short", OUTPUT_SHORT, "OUTP", "OUTN", "P1_K", "P1_B")
    devices["ota"] = (ota.build, {}, dict(INP="XN", INN="XP", OUTP="OUTP", OUTN="OUTN", VCMO="VCMO",
                                          IBIAS="IBIAS", RESET="P1_K", RESETB="P1_B", VDD="VDD", VSS="VSS"))
    return devices


def schematic(layout=None):
    """The MDAC as a tile that holds its devices and subcircuit, without a layout of its own."""
    return netlist.schematic(NAME, PORTS, DEVICES, layout)


def nets():
    """{net: [(device, tile port)]}, in the order of DEVICES."""
    return netlist.nets(DEVICES)


# LAYOUT
# The OTA sits on top, turned by 180 degrees so that its channel and port exits face the arrays below
# it. The p half is on the left and the n half mirrors it about the cell's axis. Each array has its
# summing-node switches above it and its bottom-plate switches in a row under its buses. The line drivers
# take a row under everything, and the bootstrapped switches stand beside the OTA.
EDGE = 4000  # outside each array, a channel for the lines that rise to the OTA's level
MIDDLE = 10000  # between the arrays
BAND = 16000  # array tops to the OTA
BUS_GAP = 8000  # switch row to the lowest bus of the array
SUMMING_GAP = 6000  # array tops to the summing-node switches, room for the shielded summing nodes
DRIVER_GAP = 12000  # line drivers to the switch rows, where the lines fan out to both halves
GAP = 1000  # between devices in a row
STACK_GAP = 2000  # between bootstrapped switches
EXIT_DROP = 3000  # an OTA exit's TopMetal1 beyond the OTA's edge, down to its TopVia1
PORT_PAD = 800
# The summing nodes, the inputs and the bottom plates of CB1 and CB2, which float while their CB waits
SHIELDED = {"XP": "ring_summing_p", "XN": "ring_summing_n", "INP": "ring_summing_p", "INN": "ring_summing_n",
            "CB1_P": "ring_switches_p", "CB2_P": "ring_switches_p", "CB1_N": "ring_switches_n",
            "CB2_N": "ring_switches_n"}  # net: the ring whose VSS its rails join
QUIET = "VSS"
SWITCH_ROW = ["dac1", "dac7", "dac5", "dac3", "ret_ca", "ret_cb1", "ret_cb2", "dac6", "dac4", "dac2", "dac8"]  # in the order of their buses
SUMMING_ROW = ["top", "cf"]
BOOTSTRAPS = ["boot_ca", "boot_cb1", "boot_cb2"]  # from the array up
# Ports: (side of the cell, position along it as a fraction). Lines and references enter at the bottom.
PORT_PLACES = {"INP": ("top", 0.04), "INN": ("top", 0.96), "OUTP": ("left", 0.45), "OUTN": ("right", 0.45),
               "VCMO": ("top", 0.5), "IBIAS": ("top", 0.45), "VDD": ("top", 0.35), "VSS": ("top", 0.65),
               "VCMI": ("left", 0.4), "VREFP": ("bottom", 0.02), "VREFN": ("bottom", 0.98),
               "VCM": ("bottom", 0.04)}


def build(layout=None):
    """The MDAC's layout from the netlist description, with the schematic of its subcircuit as its spice."""
    return cached(layout, NAME, _build)


def _build(layout, name):
    made = netlist.tiles(DEVICES, layout)
    top = Tile(name, layout, PORTS)
    size = {device: tile.bbox for device, tile in made.items()}
    array = size["array_p"]
    width = 2 * EDGE + 2 * array.width() + MIDDLE
    axis = width // 2
    if axis % 5:
        raise kit.KitError(f"the MDAC's axis at {axis} nm is off the 5 nm grid")

    def put(device, left, bottom, mirror=False, flip=False):
        """Places a device with its bounding box at left, bottom, upside down with flip, or the mirror image
        of that about the axis."""
        box = size[device].transformed(db.Trans(0, flip, 0, 0))
        x, y = left - box.left, bottom - box.bottom
        if mirror:
            return top.place(made[device], 2 * axis - x, y, 180, not flip, name=device)
        return top.place(made[device], x, y, 0, flip, name=device)

    # LINE DRIVERS
    drivers = [f"drive_{line.lower()}" for line in PHASES + LINES]
    span = sum(size[device].width() for device in drivers) + GAP * (len(drivers) - 1)
    left = _grid(axis - span // 2)
    for device in drivers:
        put(device, left, 0)
        left += size[device].width() + GAP
    driver_top = max(size[device].height() for device in drivers)

    # SWITCH ROWS
    array_left = EDGE
    row_bottom = driver_top + DRIVER_GAP
    row_top = row_bottom + max(size[f"{device}_p"].height() for device in SWITCH_ROW)
    array_bottom = row_top + BUS_GAP
    origin = db.Point(array_left - array.left, array_bottom - array.bottom)
    # The devices keep the order of their buses and spread evenly from the array's left edge to the middle.
    widths = [size[f"{device}_p"].width() for device in SWITCH_ROW]
    room = axis - GAP - array_left
    spacing = (room - sum(widths)) // (len(widths) - 1)
    if spacing < GAP:
        raise kit.KitError(f"the switch row of a half needs {sum(widths) + GAP * (len(widths) - 1)} nm, "
                           f"and {room} nm lie between the cell's edge and its axis")
    left = array_left
    for device, tile_width in zip(SWITCH_ROW, widths):
        for side, mirror in (("p", False), ("n", True)):
            put(f"{device}_{side}", _grid(left), row_bottom, mirror=mirror, flip=True)
        left += tile_width + spacing

    # ARRAYS
    top.place(made["array_p"], origin.x, origin.y, name="array_p")
    top.place(made["array_n"], 2 * axis - origin.x, origin.y, 180, True, name="array_n")
    array_top = array_bottom + array.height()

    # SUMMING-NODE SWITCHES
    pad = next(pin.box for pin in made["array_p"].pins["TOP"] if pin.layer == "Metal3").moved(db.Vector(origin))
    # They stand upside down on the axis side of the pad, with their rails facing the free band above,
    # and leave the outer side to the inputs and CB bottom plates on their way down.
    summing_bottom = array_top + SUMMING_GAP
    left = _grid(pad.right + 2 * GAP)
    for device in SUMMING_ROW:
        for side, mirror in (("p", False), ("n", True)):
            put(f"{device}_{side}", left, summing_bottom, mirror=mirror, flip=True)
        left += size[f"{device}_p"].width() + GAP
    put("short", _grid(axis - size["short"].width() // 2), summing_bottom, flip=True)

    # OTA
    # Turned by 180 degrees about the middle of its INP and INN exits, which lands on the axis.
    ota_tile = made["ota"]
    exits = {port: next(pin.box for pin in ota_tile.pins[port] if pin.layer == "TopMetal1") for port in ota.PORTS}
    middle = (exits["INP"].center().x + exits["INN"].center().x) // 2
    ota_bottom = array_top + BAND
    ota_x, ota_y = axis + middle, ota_bottom + size["ota"].top
    top.place(ota_tile, ota_x, ota_y, 180, False, name="ota")
    ota_box = size["ota"].transformed(db.Trans(2, False, ota_x, ota_y))

    # BOOTSTRAPPED SWITCHES
    bottom = ota_bottom
    for device in BOOTSTRAPS:
        put(f"{device}_p", 0, bottom)
        put(f"{device}_n", 0, bottom, mirror=True)
        bottom += size[f"{device}_p"].height() + STACK_GAP
    if size["boot_ca_p"].width() + GAP > ota_box.left:
        raise kit.KitError("the bootstrapped switches do not fit beside the OTA")
    height = max(bottom - STACK_GAP, ota_box.top)

    # RINGS
    guarded = []
    for side in ("p", "n"):
        guarded.append((f"ring_switches_{side}", [f"{device}_{side}" for device in SWITCH_ROW]))
        guarded.append((f"ring_summing_{side}", [f"{device}_{side}" for device in SUMMING_ROW]))
    guarded += [("ring_short", ["short"]), ("ring_drivers", drivers)]
    ring_pins = {}
    for ring, devices in guarded:
        rings.guard(top, devices, "ptap", "VSS", RING_CLEARANCE, name=ring)
        strip = top.child_pins(top.instances[ring], "VSS")[0].box
        lifted = route.via_stack(top, "Metal1", "Metal2", db.Point(_grid(strip.center().x), _grid(strip.center().y)))
        ring_pins[ring] = Pin("VSS", "Metal2", lifted["Metal2"])

    # OTA EXITS
    pins = {}
    for port, box in exits.items():
        placed = box.transformed(db.Trans(2, False, ota_x, ota_y))
        x = placed.center().x
        end = _grid(placed.bottom - EXIT_DROP)
        half = box.width() // 2
        top.box("TopMetal1", db.Box(x - half, end - half, x + half, placed.top))
        stack = route.via_stack(top, "Metal5", "TopMetal1", db.Point(x, end))
        pins[("ota", port)] = [Pin(port, "Metal5", stack["Metal5"])]

    # PORTS
    bounds = db.Box(0, 0, width, height)
    port_pins = {}
    lines = PHASES + LINES
    for index, line in enumerate(lines):
        x = _grid(axis - span // 2 + (index + 0.5) * span / len(lines))
        port_pins[line] = _port_pad(top, bounds, "bottom", x)
    for port, (edge, fraction) in PORT_PLACES.items():
        along = bounds.width() if edge in ("top", "bottom") else bounds.height()
        port_pins[port] = _port_pad(top, bounds, edge, _grid(fraction * along))

    # ROUTING
    router = route.GridRouter(top, area=bounds.enlarged(route.MARGIN, route.MARGIN))
    members = nets()
    power = ["VSS", "VDD"]
    order = list(SHIELDED) + [net for net in members if net not in SHIELDED and net not in power] + power
    for net in order:
        found = _pins(top, members[net], pins)
        if net in port_pins:
            found.append(port_pins[net])
        if net == "VSS":
            found += list(ring_pins.values())
        shield = net in SHIELDED
        router.route(net, found, shield=shield, quiet=QUIET,
                     quiet_pins=[ring_pins[SHIELDED[net]]] if shield else None)
    router.widen()
    router.fill_notches()
    for port in PORTS:
        top.add_pin(port, port_pins[port].layer, port_pins[port].box)

    # The rings hold no device, so the schematic leaves them out.
    for ring, _ in guarded:
        top.children.remove(next(child for child in top.children
                                  if child.cell.cell_index() == top.instances[ring].cell_index))
    top.spice = netlist.subcircuit(NAME, PORTS, DEVICES, made)
    return top


def _grid(value):
    return int(value) // 5 * 5


def _port_pad(top, bounds, edge, along):
    half = PORT_PAD // 2
    if edge == "bottom":
        centre = db.Point(along, bounds.bottom + half)
    elif edge == "top":
        centre = db.Point(along, bounds.top - half)
    elif edge == "left":
        centre = db.Point(bounds.left + half, along)
    else:
        centre = db.Point(bounds.right - half, along)
    box = db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    top.box("Metal3", box)
    return Pin("port", "Metal3", box)


def _candidates(top, device, port, pins):
    if (device, port) in pins:
        return pins[(device, port)]
    found = [pin for pin in top.child_pins(top.instances[device], port) if pin.layer in route.DIRECTION]
    if not found:
        raise kit.KitError(f"port {port} of {device} has no pin on Metal2 to Metal5")
    return found


def _pins(top, members, pins):
    """One pin for each member, the one nearest the middle of the members' first pins."""
    candidates = [_candidates(top, device, port, pins) for device, port in members]
    x = sum(found[0].box.center().x for found in candidates) / len(candidates)
    y = sum(found[0].box.center().y for found in candidates) / len(candidates)
    return [min(found, key=lambda pin: (pin.box.center().x - x) ** 2 + (pin.box.center().y - y) ** 2)
            for found in candidates]


_unit_check()
DEVICES = _devices()
