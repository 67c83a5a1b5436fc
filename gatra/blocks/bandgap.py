"""Current-mode sub-1 V bandgap (Banba) with a buffered 0.6 V output and the MDAC's bias current.

Two diode-connected npn13G2 branches, FIRST units and RATIO times as many, each carry a PTAT current
through R1 and a CTAT current through R2. An NMOS-input amplifier holds the branch nodes A and B equal
and drives four equal PMOS legs: the two branches, R3 (node VR) and IBIAS_OUT. The layout will put the
four legs in one matched row with dummies. They are separate devices here because the mirror
generator draws a diode-connected reference, which these legs have not.

The kit gives every npn13G2 a 10 % sigma of emitter area, and VREF carries the first branch's VBE about
4.7 times, so one unit alone spreads VREF by about 12 mV sigma. FIRST = 4 halves that.

VR is copied to VREF by an NMOS source follower whose gate comes from a two-stage loop around a
small replica (VREP). The follower answers the DAC's charge at once, and the loop takes the VGS
out of VREF without ever seeing that charge. Both sinks mirror the core current, which holds the
follower's gm above 120 uS at ss_hot.
"""
import math

from gatra.blocks import netlist
from gatra.primitives import bipolar, caps, mos, pairs, resistors

NAME = "bandgap"
PORTS = ("VREF", "IBIAS_OUT", "VDD", "VSS")

# SIZING
FIRST = 4  # npn13G2 units of the first branch
RATIO = 8  # units of the second branch against the first
HALF_UNIT = "74.55u"  # rppd body of one string unit, about 37.9 kOhm at 0.5 um
R1_LENGTH = "133.7u"  # two segments, about 68 kOhm
STRING_RATIOS = (7, 7, 4)  # R2 of each branch and R3, in units of twice HALF_UNIT
LEG = dict(kind="pmos", width="12u", length="6u", fingers=2)  # 2 uA each
BIAS_LEG = dict(kind="pmos", width="2u", length="4u", fingers=1)  # about 0.5 uA into the bias diode
BIAS = dict(kind="nmos", width="1u", length="4u", fingers=1)  # bias diode and every tail unit
LOAD = dict(kind="pmos", width="3u", length="10u", fingers=1)  # same VSG as the legs, so no systematic offset
BUFFER_LOAD = dict(kind="pmos", width="1u", length="4u", fingers=1)
RESISTOR = dict(kind="rppd", width="0.5u")

# NETLIST
# name: (generator, arguments, {tile port: net})
DEVICES = {
    # core
    "leg_a": (mos.mos, LEG, dict(D="A", G="VG", S="VDD", B="VDD")),
    "leg_b": (mos.mos, LEG, dict(D="B", G="VG", S="VDD", B="VDD")),
    "leg_r3": (mos.mos, LEG, dict(D="VR", G="VG", S="VDD", B="VDD")),
    "leg_out": (mos.mos, LEG, dict(D="IBIAS_OUT", G="VG", S="VDD", B="VDD")),
    **{f"q1_{index}": (bipolar.npn, {}, dict(C="A", B="A", E="VSS", S="VSS")) for index in range(FIRST)},
    **{f"q2_{index}": (bipolar.npn, {}, dict(C="E2", B="E2", E="VSS", S="VSS")) for index in range(FIRST * RATIO)},
    "r1": (resistors.resistor, dict(RESISTOR, length=R1_LENGTH, segments=2), dict(PLUS="B", MINUS="E2", B="VSS")),
    "rstring": (resistors.resistor_string, dict(RESISTOR, unit_length=HALF_UNIT, ratios=STRING_RATIOS, dummies=1),
                dict(PLUS1="A", MINUS1="VSS", PLUS2="B", MINUS2="VSS", PLUS3="VR", MINUS3="VSS", B="VSS")),
    # error amplifier
    "pair": (pairs.abba_pair, dict(kind="nmos", width="10u", length="10u", fingers=2, dummies=1),
             dict(DA="X1", DB="VG", GA="B", GB="A", S="TAIL", B="VSS")),
    "load_a": (mos.mos, LOAD, dict(D="X1", G="X1", S="VDD", B="VDD")),
    "load_b": (mos.mos, LOAD, dict(D="VG", G="X1", S="VDD", B="VDD")),
    "tail": (mos.mos, BIAS, dict(D="TAIL", G="NB", S="VSS", B="VSS")),
    "bias_leg": (mos.mos, BIAS_LEG, dict(D="NB", G="VG", S="VDD", B="VDD")),
    "bias": (mos.mos, BIAS, dict(D="NB", G="NB", S="VSS", B="VSS")),
    # buffer amplifier, two stages
    "buffer_pair": (pairs.abba_pair, dict(kind="nmos", width="8u", length="4u", fingers=2, dummies=1),
                    dict(DA="X2", DB="O1", GA="VREP", GB="VR", S="BTAIL", B="VSS")),
    "buffer_load_a": (mos.mos, BUFFER_LOAD, dict(D="X2", G="X2", S="VDD", B="VDD")),
    "buffer_load_b": (mos.mos, BUFFER_LOAD, dict(D="O1", G="X2", S="VDD", B="VDD")),
    "buffer_tail": (mos.mos, BIAS, dict(D="BTAIL", G="NB", S="VSS", B="VSS")),
    "buffer_driver": (mos.mos, dict(kind="pmos", width="4u", length="4u", fingers=1),
                      dict(D="G", G="O1", S="VDD", B="VDD")),
    "buffer_sink": (mos.mos, dict(kind="nmos", width="2u", length="4u", fingers=1),
                    dict(D="G", G="NB", S="VSS", B="VSS")),
    "miller": (caps.mim, dict(width="26u", length="26u"), dict(PLUS="O1", MINUS="G")),
    # follower, and the replica inside the loop
    # Follower and replica keep the 7.5 : 1 ratio of their sinks, so both run at one current density.
    "follower": (mos.mos, dict(kind="nmos", width="75u", length="0.5u", fingers=15),
                 dict(D="VDD", G="GF", S="VREF", B="VSS")),
    "follower_sink": (mos.mos, dict(BIAS, width="15u", fingers=15), dict(D="VREF", G="NF", S="VSS", B="VSS")),
    "replica": (mos.mos, dict(kind="nmos", width="10u", length="0.5u", fingers=2),
                dict(D="VDD", G="G", S="VREP", B="VSS")),
    "replica_sink": (mos.mos, dict(BIAS, width="2u", fingers=2), dict(D="VREP", G="NB", S="VSS", B="VSS")),
    # The follower's gate sits behind a 2 us low-pass, so the charge that a DAC edge couples through its
    # gate-source capacitance returns with VREF and never reaches the loop. The gate takes more charge
    # while VREF is down, so each kick dips GF, and the filter, which holds only the average of GF at G,
    # leaves GF higher between kicks. The hold capacitor is large to keep that rise small. With 1 pF it
    # lifted VREF by about 90 uV over sixteen DAC periods at tt.
    "gate_filter": (resistors.resistor, dict(kind="rhigh", width="0.5u", length="85.6u", segments=2),
                    dict(PLUS="G", MINUS="GF", B="VSS")),
    "gate_hold": (caps.mim, dict(width="70u", length="70u"), dict(PLUS="GF", MINUS="VSS")),
    # The sink's gate is filtered as well, so the kick that its drain couples back stays off NB, which
    # sets the core's tail and the loop's own currents.
    "sink_filter": (resistors.resistor, dict(kind="rhigh", width="0.5u", length="617.6u", segments=8),
                    dict(PLUS="NB", MINUS="NF", B="VSS")),
    "sink_hold": (caps.mim, dict(width="26u", length="26u"), dict(PLUS="NF", MINUS="VSS")),
    "decoupling": (caps.mim, dict(width="38u", length="38u"), dict(PLUS="VREF", MINUS="VSS")),
    # start-up
    # It pulls VG down until VR passes 0.35 V (hot) to 0.45 V (cold), 60 % to 75 % of the final core
    # current, where the branch difference is well beyond five sigma of the amplifier's offset.
    "pullup": (mos.mos, dict(kind="pmos", width="0.3u", length="50u", fingers=1),
               dict(D="S", G="VSS", S="VDD", B="VDD")),
    "detector": (mos.mos, dict(kind="nmos", width="0.3u", length="12u", fingers=1),
                 dict(D="S", G="VR", S="VSS", B="VSS")),
    "inverter_p": (mos.mos, dict(kind="pmos", width="0.3u", length="0.5u", fingers=1),
                   dict(D="SB", G="S", S="VDD", B="VDD")),
    "inverter_n": (mos.mos, dict(kind="nmos", width="0.3u", length="0.5u", fingers=1),
                   dict(D="SB", G="S", S="VSS", B="VSS")),
    "kick_p": (mos.mos, dict(kind="pmos", width="0.3u", length="0.5u", fingers=1),
               dict(D="K", G="SB", S="VDD", B="VDD")),
    "kick_n": (mos.mos, dict(kind="nmos", width="0.3u", length="0.5u", fingers=1),
               dict(D="K", G="SB", S="VSS", B="VSS")),
    # Long, so that its leakage into VG at ff_hot stays near 3 nA, which the amplifier takes as 0.4 mV.
    "kick": (mos.mos, dict(kind="nmos", width="0.3u", length="12u", fingers=1),
             dict(D="VG", G="K", S="VSS", B="VSS")),
}


def nets():
    """{net: [(device, tile port)]}, in the order of DEVICES."""
    return netlist.nets(DEVICES)


def schematic(layout=None):
    """The bandgap's devices and subcircuit, with no layout of its own yet."""
    return netlist.schematic(NAME, PORTS, DEVICES, layout)


# START-UP CASE
OFFSET_NAME = "bandgap_offset"
OFFSET_SIGMA = 0.59e-3  # V, the error amplifier's input offset over 40 mismatch samples at tt
SOURCE = "Voffset B_OFFSET B {offset_v}"


def offset_schematic(layout=None):
    """The bandgap with a source of parameter offset_v in series with the error amplifier's B input.

    Only the start-up case of the tests runs it. The cell that is signed off has no such source.
    """
    generator, arguments, pins = DEVICES["pair"]
    devices = dict(DEVICES, pair=(generator, arguments, dict(pins, GA="B_OFFSET")))
    tile = netlist.schematic(OFFSET_NAME, PORTS, devices, layout)
    if SOURCE not in tile.spice:
        lines = tile.spice.strip().split("\n")
        lines[0] += " offset_v=0"
        lines.insert(-1, SOURCE)
        tile.spice = "\n".join(lines) + "\n"
    return tile


# SECOND MEASURE

THERMAL_VOLTAGE = 0.025852  # kT/q at 300.15 K


def vref(r1, r2, r3, vbe, ratio=RATIO, thermal_voltage=THERMAL_VOLTAGE):
    """VREF = (R3/R2)(VBE + (R2/R1) VT ln(ratio)) of the Banba core, in volts."""
    return r3 / r2 * (vbe + r2 / r1 * thermal_voltage * math.log(ratio))


def ptat_current(r1, ratio=RATIO, thermal_voltage=THERMAL_VOLTAGE):
    """Current of each diode branch, VT ln(ratio) / R1, in amperes."""
    return thermal_voltage * math.log(ratio) / r1


def leg_current(r1, r2, vbe, ratio=RATIO, thermal_voltage=THERMAL_VOLTAGE):
    """Current of each PMOS leg: the branch's PTAT part and its CTAT part VBE/R2."""
    return ptat_current(r1, ratio, thermal_voltage) + vbe / r2
