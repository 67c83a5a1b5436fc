"""Bootstrapped NMOS input switch of the MDAC, closed while CK is high.

While CK is low, charge and ground hold the boost capacitor at VDD between BOOT and BASE, and GATE is
pulled to VSS through protect, whose gate at VDD keeps the boosted gate's voltage off discharge.
While CK is high, lift joins BOOT to GATE and follow joins BASE to IN, so GATE sits 0.82 VDD to 0.86 VDD
above the input. start pulls CTRL to BASE to open lift, and sense then holds it there.
"""
from gatra.blocks import netlist
from gatra.primitives import caps, mos

NAME = "bootstrap"
PORTS = ("IN", "OUT", "CK", "CKB", "VDD", "VSS")

# SIZING
SWITCH = dict(kind="nmos", width="8u", length="0.13u", fingers=4)  # 90 to 240 ohm over corners and input
BOOST = "12u"  # side of the boost cap_cmim, about 220 fF
BALLAST = "6u"  # side of the cap_cmim from BASE to VSS, about 55 fF

# NETLIST
# name: (generator, arguments, {tile port: net})
DEVICES = {
    "switch": (mos.mos, SWITCH, dict(D="OUT", G="GATE", S="IN", B="VSS")),
    # boost capacitor and its charging path
    "boost": (caps.mim, dict(width=BOOST, length=BOOST), dict(PLUS="BOOT", MINUS="BASE")),
    "charge": (mos.mos, dict(kind="pmos", width="2u", length="0.13u", fingers=1),
               dict(D="BOOT", G="GATE", S="VDD", B="BOOT")),
    "ground": (mos.mos, dict(kind="nmos", width="2u", length="0.13u", fingers=1),
               dict(D="BASE", G="CKB", S="VSS", B="VSS")),
    # BASE floats from CKB's fall until follow conducts, while lift charges GATE from BOOT. The
    # ballast keeps that dip of BASE small, which would otherwise add to VGS of start and VDS of hold.
    "ballast": (caps.mim, dict(width=BALLAST, length=BALLAST), dict(PLUS="BASE", MINUS="VSS")),
    # turn-on
    "lift": (mos.mos, dict(kind="pmos", width="4u", length="0.13u", fingers=2),
             dict(D="GATE", G="CTRL", S="BOOT", B="BOOT")),
    "follow": (mos.mos, dict(kind="nmos", width="4u", length="0.13u", fingers=2),
               dict(D="BASE", G="GATE", S="IN", B="VSS")),
    "start": (mos.mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1),
              dict(D="CTRL", G="CK", S="BASE", B="VSS")),
    "sense": (mos.mos, dict(kind="nmos", width="1u", length="0.13u", fingers=1),
              dict(D="CTRL", G="GATE", S="BASE", B="VSS")),
    "hold": (mos.mos, dict(kind="pmos", width="1u", length="0.13u", fingers=1),
             dict(D="CTRL", G="CK", S="VDD", B="VDD")),
    # turn-off
    # The drain of protect carries the boosted gate, up to 2.0 V at ff, which is more than thin oxide
    # takes. Its length of 0.6 um is the least for which the specification rates thick oxide to 3.3 V.
    "protect": (mos.mos, dict(kind="hv_nmos", width="2u", length="0.6u", fingers=1),
                dict(D="GATE", G="VDD", S="MID", B="VSS")),
    "discharge": (mos.mos, dict(kind="nmos", width="2u", length="0.13u", fingers=1),
                  dict(D="MID", G="CKB", S="VSS", B="VSS")),
}


def nets():
    """{net: [(device, tile port)]}, in the order of DEVICES."""
    return netlist.nets(DEVICES)


def tiles(layout=None, overrides=None):
    """{device: Tile} for every device of the netlist, drawn into layout."""
    return netlist.tiles(DEVICES, layout, overrides)


def subcircuit(made):
    """The schematic subcircuit of the switch from the netlist description."""
    return netlist.subcircuit(NAME, PORTS, DEVICES, made)


def spice(layout=None):
    """The device subcircuits followed by subcircuit(), ready to include in a deck."""
    made = tiles(layout)
    devices = {tile.name: tile.spice.strip() + "\n" for tile in made.values()}
    return "\n".join(list(devices.values()) + [subcircuit(made)])
