"""First-order NSS MDAC: split sampling capacitors, eight shared DAC units, CF with its reset, and the OTA.

Each side has one capacitor array whose top plates form the side's summing node. The side that samples
INP (p) sits on the OTA's INN input and takes its feedback from OUTP, so OUTP - OUTN = G H_F (Vin - DAC).
Input switches are bootstrapped; every other switch is a transmission gate, or an NMOS to VREFN. Every
phase and DAC line enters through two local inverters, which give the switch gates both polarities.
"""
from gatra import kit
from gatra.blocks import bootstrap, capacitors, netlist, ota
from gatra.primitives import caps, mos
from gatra.sizing import nss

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

SIDES = {"p": ("INP", "OUTP", "XP"), "n": ("INN", "OUTN", "XN")}  # input, output fed back, summing node


def _unit_check():
    """The drawn unit side lies within 5 nm of the side that gives the table's unit."""
    wanted = nss.unit_side(capacitors.UNIT)
    if abs(kit.parse_value(UNIT) - wanted) > 5e-9:
        raise ValueError(f"unit {UNIT} is not the {wanted * 1e6:.3f} um side of a {capacitors.UNIT * 1e15:g} fF cap_cmim")


def _devices():
    devices = {}

    def transistor(name, kind, width, fingers, drain, gate, source):
        bulk = "VSS" if kind == "nmos" else "VDD"
        devices[name] = (mos.mos, dict(kind=kind, width=width, length=LENGTH, fingers=fingers),
                         dict(D=drain, G=gate, S=source, B=bulk))

    def gate(name, size, a, b, on, off):
        """A transmission gate from a to b, closed while net on is high and net off is low."""
        nwidth, pwidth, fingers = size
        transistor(f"{name}_n", "nmos", nwidth, fingers, a, on, b)
        transistor(f"{name}_p", "pmos", pwidth, 2 * fingers, a, off, b)

    # CLOCK AND DAC LINE INVERTERS
    for line in PHASES + LINES:
        for index, (source, out, size) in enumerate(((line, f"{line}_B", FIRST_INVERTER),
                                                     (f"{line}_B", f"{line}_K", SECOND_INVERTER))):
            nwidth, pwidth, fingers = size
            transistor(f"inv{index + 1}_{line.lower()}_n", "nmos", nwidth, fingers, out, source, "VSS")
            transistor(f"inv{index + 1}_{line.lower()}_p", "pmos", pwidth, fingers, out, source, "VDD")

    for side, (source, output, summing) in SIDES.items():
        names = {letter: f"{capacitor}_{side.upper()}" for letter, capacitor in LETTERS.items()}
        array = {"TOP": summing, "DUM": "VSS", "CF": output}
        array.update({capacitor: names[letter] for letter, capacitor in LETTERS.items() if capacitor != "CF"})
        devices[f"array_{side}"] = (caps.mim_array, dict(unit=UNIT, columns=6, rows=6, placement=ARRAY,
                                                         names=LETTERS, pairs=DAC_PAIRS), array)

        # SAMPLING
        for capacitor, phase in (("CA", "P1"), ("CB1", "P1A"), ("CB2", "P1B")):
            devices[f"boot_{capacitor.lower()}_{side}"] = (
                _bootstrap, {}, dict(IN=source, OUT=f"{capacitor}_{side.upper()}", CK=f"{phase}_K",
                                          CKB=f"{phase}_B", VDD="VDD", VSS="VSS"))
        gate(f"top_{side}", SUMMING, summing, "VCMI", "P1E_K", "P1E_B")
        # CF is shorted while the top plates are held, so the OTA stays in a closed loop through the reset
        # instead of saturating, and releases with them.
        gate(f"cf_{side}", FEEDBACK_RESET, summing, output, "P1E_K", "P1E_B")

        # DELIVERY
        for capacitor, phase in (("CA", "P2"), ("CB1", "P2A"), ("CB2", "P2B")):
            gate(f"ret_{capacitor.lower()}_{side}", SAMPLE_RETURN, f"{capacitor}_{side.upper()}", "VCM",
                 f"{phase}_K", f"{phase}_B")

        # DAC UNITS
        # A high line puts its unit on the p side at VREFP and its unit on the n side at VREFN.
        for unit in range(1, 9):
            line = LINES[unit - 1]
            high, low = (f"{line}_K", f"{line}_B") if side == "p" else (f"{line}_B", f"{line}_K")
            plate = f"D{unit}_{side.upper()}"
            gate(f"refp{unit}_{side}", REFERENCE_P, plate, "VREFP", high, low)
            transistor(f"refn{unit}_{side}_n", "nmos", REFERENCE_N, 1, plate, low, "VREFN")

    gate("short", OUTPUT_SHORT, "OUTP", "OUTN", "P1_K", "P1_B")
    devices["ota"] = (ota.build, {}, dict(INP="XN", INN="XP", OUTP="OUTP", OUTN="OUTN", VCMO="VCMO",
                                          IBIAS="IBIAS", VDD="VDD", VSS="VSS"))
    return devices


def _bootstrap(layout=None):
    return netlist.schematic(bootstrap.NAME, bootstrap.PORTS, bootstrap.DEVICES, layout)


def schematic(layout=None):
    """The MDAC as a tile that holds its devices and subcircuit; its layout is not drawn yet."""
    return netlist.schematic(NAME, PORTS, DEVICES, layout)


_unit_check()
DEVICES = _devices()
