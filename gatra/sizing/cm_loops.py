"""Common-mode model of the OTA's two CMFB loops, with return ratios from a schematic operating point.

Both sides are tied together, so every node is the common mode of a pair of nets and every device
counts with both of its sides. Each loop is opened on the gate side of its series rppd by Tian's
double injection, as the loop bench does, so the two return ratios have the same definition.
"""
import dataclasses
import math
import re

import numpy as np
from scipy.optimize import brentq

from gatra import kit
from gatra.blocks import capacitors

# KIT FIGURES
# Typical corner at 27 C, from the kit's resistors_mod.lib, cornerRES.lib and cornerCAP.lib. The rhigh
# subcircuit narrows the body by 0.04 um and its r3_cmc model narrows it again by 0.04 um (xw), and
# rppd widens it twice by 0.006 um. Each resistor segment puts the body capacitance of its half
# length, head included, at each of its ends.
RESISTORS = {
    "rhigh": dict(sheet=1360.0, width_change=-0.08e-6, contact=80e-6),  # contact ohm m, per end
    "rppd": dict(sheet=260.0, width_change=0.012e-6, contact=35e-6),
}
RESISTOR_HEAD = 0.86e-6
BODY_AREA = 90e-6  # F/m2, 0.09 fF/um2
BODY_PERIMETER = 25e-12  # F/m, 0.025 fF/um
MIM_AREA = 1.5e-3  # F/m2, 1.5 fF/um2
MIM_PERIMETER = 40e-12  # F/m, 0.04 fF/um

TRANSISTOR_VALUES = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd", "cjs", "cdg")

# common-mode node of each net that a resistor or capacitor touches
PASSIVE_NODES = {"o1n": "o1", "o1p": "o1", "outp": "out", "outn": "out",
                 "cms1": "cms1", "cms2": "cms2", "cmg1": "rs1", "cmg2": "rs2"}
NODES = ("o1", "out", "cms1", "rs1", "cmg1", "cms2", "rs2", "cmg2", "cd1", "vcmfb", "sum", "tail")
BREAKS = {"cm1": ("rs1", "cmg1"), "cm2": ("rs2", "cmg2")}  # loop: (driving side, driven side)
STAGE = capacitors.amplify_network()


@dataclasses.dataclass
class Bench:
    """Each output of the loop bench: c_load to ground, and c_feedback to a summing node that holds
    c_summing and a common-mode conductance g_summing to the quiet node."""
    c_load: float = STAGE["c_load"]
    c_feedback: float = STAGE["c_feedback"]
    c_summing: float = STAGE["c_sample"] + STAGE["c_dac"]
    g_summing: float = 1e-6


@dataclasses.dataclass
class Loop:
    low: complex  # return ratio at 10 Hz
    crossings: list  # Hz, every unity crossing
    margins: list  # degrees, one for each crossing

    @property
    def low_db(self):
        return 20 * math.log10(abs(self.low))

    @property
    def margin(self):
        if not self.margins:
            raise ValueError("the loop never crosses unity")
        return min(self.margins)

    @property
    def crossing(self):
        return self.crossings[self.margins.index(self.margin)]


def worst(margins):
    """The loop of {loop: margin} with the smallest margin."""
    return min(margins, key=margins.get)


# NETLIST

def subcircuits(netlist):
    """{name: (ports, body lines)} of every subcircuit, names in lower case."""
    found = {}
    for head, body in re.findall(r"^\.subckt\s+([^\n]*)\n(.*?)^\.ends", netlist, re.I | re.M | re.S):
        words = head.lower().split()
        found[words[0]] = (words[1:], [line.lower().split() for line in body.splitlines() if line.strip()])
    return found


def instances(cell, netlist):
    """[(name, nets, subcircuit)] of the subcircuit instances in cell, names without the X."""
    bodies = subcircuits(netlist)
    if cell not in bodies:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    found = []
    for words in bodies[cell][1]:
        if words[0].startswith("x"):
            *nets, model = [word for word in words[1:] if "=" not in word]
            found.append((words[0][1:], nets, model))
    return found


def transistors(netlist, cell="ota"):
    """{device: {unit: model}} of the MOSFETs below cell. A device that is one transistor has the
    single unit None."""
    bodies = subcircuits(netlist)
    found = {}
    for device, _, tile in instances(cell, netlist):
        units = {}
        for unit, _, model in instances(tile, netlist) if tile in bodies else []:
            if model.startswith("sg13_lv_"):
                units[None] = model
            elif model in bodies:
                inner = [inner for _, _, inner in instances(model, netlist) if inner.startswith("sg13_lv_")]
                if len(inner) == 1:
                    units[unit] = inner[0]
        if units:
            found[device] = units
    return found


def passives(netlist, cell="ota"):
    """[(device, kind, first node, second node, pieces)] of the resistors and capacitors below cell,
    with pieces a list of {parameter: value} in series order."""
    bodies = subcircuits(netlist)
    found = []
    for device, nets, tile in instances(cell, netlist):
        if tile not in bodies:
            continue
        ports, lines = bodies[tile]
        pieces = []
        for words in lines:
            kind = next((word for word in words[1:] if word in ("rhigh", "rppd", "cap_cmim")), None)
            if kind:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                pieces.append((kind, words[1:3], values))
        if not pieces:
            continue
        kinds = {kind for kind, _, _ in pieces}
        if len(kinds) > 1:
            raise ValueError(f"device {device} mixes {', '.join(sorted(kinds))}")
        chain = [ends for _, ends, _ in pieces]
        if chain[0][0] != "plus" or chain[-1][1] != "minus" or any(
                chain[k][1] != chain[k + 1][0] for k in range(len(chain) - 1)):
            raise ValueError(f"device {device} is not one chain from PLUS to MINUS")
        pins = dict(zip(ports, nets))
        first, second = (PASSIVE_NODES.get(pins[port]) for port in ("plus", "minus"))
        if first is None or second is None:
            raise ValueError(f"device {device} joins {pins['plus']} and {pins['minus']}, not sense or output nets")
        found.append((device, kinds.pop(), first, second, [values for _, _, values in pieces]))
    return found


# PASSIVES

def resistor(kind, width, length):
    """(ohms, farads) of one segment: its resistance with both contacts, and the body capacitance
    that the kit's model puts at each of its ends."""
    figures = RESISTORS[kind]
    width, length = kit.parse_value(width), kit.parse_value(length)
    ohms = figures["sheet"] * length / (width + figures["width_change"]) + 2 * figures["contact"] / width
    head = length + RESISTOR_HEAD
    farads = BODY_AREA * 0.5 * head * width + BODY_PERIMETER * (head + width)
    return ohms, farads


def mim(width, length):
    width, length = kit.parse_value(width), kit.parse_value(length)
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)


def chain(s, segments):
    """y11, y12, y22 of resistor segments [(ohms, farads at each end)] in series."""
    total = np.broadcast_to(np.eye(2, dtype=complex), s.shape + (2, 2))
    for ohms, farads in segments:
        shunt = np.zeros(s.shape + (2, 2), complex)
        shunt[..., 0, 0] = shunt[..., 1, 1] = 1
        shunt[..., 1, 0] = s * farads
        series = np.zeros(s.shape + (2, 2), complex)
        series[..., 0, 0] = series[..., 1, 1] = 1
        series[..., 0, 1] = ohms
        total = total @ shunt @ series @ shunt
    a, b, d = total[..., 0, 0], total[..., 0, 1], total[..., 1, 1]
    return d / b, -1 / b, a / b


# OPERATING POINT

def element(device, unit, model):
    path = f"xota.x{device}" + (f".x{unit}" if unit else "") + ".xm1"
    return f"@n.{path}.n{model}"


def probe_deck(netlist, mos="mos_tt", res="res_typ", cap="cap_typ", temperature=27, vdd=1.2):
    """An operating-point deck of the OTA, biased as in the loop bench, that prints every value the model reads."""
    prints = []
    for device, units in transistors(netlist).items():
        for unit, model in units.items():
            name = element(device, unit, model)
            prints.append("print " + " ".join(f"{name}[{value}]" for value in TRANSISTOR_VALUES))
    return "\n".join([
        "OTA operating point for the common-mode loop model",
        f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
        f".temp {temperature}", f".param vdd={vdd}",
        netlist,
        "vdd vdd 0 {vdd}", "vcmo vcmo 0 0.6", "vinput input 0 0.6", "ibias vdd ibias 2u",
        "xota input input outp outn vcmo ibias 0 vdd vdd 0 ota",
        ".nodeset v(outp)=0.6 v(outn)=0.6",
        ".control", "op", "print v(outp) v(outn)", *prints, ".endc", ".end", ""])


def read_operating_point(output):
    """{name: value} from the "name = value" lines that ngspice printed."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(@\S+|v\(\S+\))\s*=\s*(.*?)\s*$", line, re.I)
        if match is None:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"operating-point value {name} is garbled: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"operating-point value {name} is not finite: {text!r}")
        values[name] = value
    return values


class Devices:
    """Operating-point values summed over the units of a device whose names start with one of prefixes."""

    def __init__(self, values, units):
        self.values, self.units = values, units

    def __call__(self, device, name, prefixes=None):
        if device not in self.units:
            raise ValueError(f"no device {device} in the netlist")
        chosen = [unit for unit in self.units[device] if prefixes is None or (unit and unit[0] in prefixes)]
        if not chosen:
            raise ValueError(f"device {device} has no unit starting with any of {prefixes!r}")
        total = 0.0
        for unit in chosen:
            key = f"{element(device, unit, self.units[device][unit])}[{name}]"
            if key not in self.values:
                raise ValueError(f"missing operating-point value {key}")
            total += self.values[key]
        return total

    def gate(self, device, prefixes=None):
        """Gate capacitance to source and bulk, overlap included."""
        return sum(self(device, name, prefixes) for name in ("cgs", "cgsol", "cgb"))

    def miller(self, device, prefixes=None):
        """Gate-drain capacitance, overlap included."""
        return self(device, "cgd", prefixes) + self(device, "cgdol", prefixes)


# NETWORK

class Network:
    """Nodal admittances of the common-mode model. Node rsk is the gate end of rsk, and each loop
    break is a source between rsk and cmgk."""

    def __init__(self, values, netlist, bench=None):
        self.bench = bench or Bench()
        self.devices = Devices(values, transistors(netlist))
        self.passives = passives(netlist)
        self.elements = []  # (kind, a, b, value)
        self.build()

    def capacitor(self, a, b, farads):
        self.elements.append(("c", a, b, farads))

    def conductor(self, a, b, siemens):
        self.elements.append(("g", a, b, siemens))

    def transconductor(self, drain, gate, siemens, farads=0.0):
        """(siemens - s farads) v(gate) drawn out of drain, farads being the transcapacitance cdg."""
        self.elements.append(("gm", drain, gate, (siemens, farads)))

    def common_source(self, name, drain, gate, prefixes=None):
        """Units of a device with source and bulk at AC ground."""
        device = self.devices
        self.transconductor(drain, gate, device(name, "gm", prefixes), device(name, "cdg", prefixes))
        self.conductor(drain, None, device(name, "gds", prefixes))
        self.capacitor(drain, gate, device.miller(name, prefixes))
        self.capacitor(drain, None, device(name, "cjd", prefixes))
        self.capacitor(gate, None, device.gate(name, prefixes))

    def diode(self, name, node, prefixes=None):
        """Diode-connected units. The drain charge follows the gate, which takes cdg off the node."""
        device = self.devices
        self.conductor(node, None, device(name, "gm", prefixes) + device(name, "gds", prefixes))
        self.capacitor(node, None, device.gate(name, prefixes) + device(name, "cjd", prefixes)
                       - device(name, "cdg", prefixes))

    def build(self):
        device = self.devices
        sides = ("a", "b")

        # FIRST STAGE
        self.common_source("load", "o1", "cmg1", sides)
        for cascode in ("cascode_a", "cascode_b"):
            self.capacitor("o1", None, device.miller(cascode) + device(cascode, "cjd"))

        # INPUT PAIR AND TAIL
        # The output common mode reaches the summing nodes through CF and the tail follows them. The
        # tail's conductance and capacitance turn that into first-stage current, which the cascodes
        # pass to o1 while they hold the pair's drains still.
        gm, gmb, gds = (device("pair", name, sides) for name in ("gm", "gmb", "gds"))
        self.transconductor("o1", "sum", gm)
        self.transconductor("o1", "tail", -(gm + gmb + gds))
        self.transconductor("tail", "sum", -gm)
        self.transconductor("tail", "tail", gm + gmb + gds)
        self.capacitor("sum", "tail", device("pair", "cgs", sides) + device("pair", "cgsol", sides))
        self.capacitor("sum", None, device.miller("pair", sides) + device("pair", "cgb", sides))
        self.capacitor("tail", None, device("pair", "cjs", sides))
        self.capacitor("tail", None, sum(device("pair", name, "x") for name in ("cgb", "cjs", "cjd")))
        self.conductor("tail", None, device("bias", "gds", "o"))
        self.capacitor("tail", None, device.miller("bias", "o") + device("bias", "cjd", "o"))

        # SECOND STAGE
        self.common_source("driver", "out", "o1", sides)
        self.common_source("sink", "out", "vcmfb", sides)

        # COMMON-MODE AMPLIFIER
        # With an ideal tail, side A passes gm_a (gm_b + gmb_b) / (gm_a + gmb_a + gm_b + gmb_b) of its
        # gate voltage, about half its gm, and its source follows the gate by the rest.
        gm_a, gm_b = device("cm_pair", "gm", "a"), device("cm_pair", "gm", "b")
        gmb_a, gmb_b = device("cm_pair", "gmb", "a"), device("cm_pair", "gmb", "b")
        share = (gm_b + gmb_b) / (gm_a + gmb_a + gm_b + gmb_b)
        self.transconductor("cd1", "cmg2", share * gm_a, share * device("cm_pair", "cdg", "a"))
        self.conductor("cd1", None, device("cm_pair", "gds", "a"))
        self.capacitor("cd1", "cmg2", device.miller("cm_pair", "a"))
        self.capacitor("cd1", None, device("cm_pair", "cjd", "a"))
        self.capacitor("cmg2", None, device("cm_pair", "cgb", "a")
                       + share * (device("cm_pair", "cgs", "a") + device("cm_pair", "cgsol", "a")))
        self.diode("cm_mirror", "cd1", "r")
        self.common_source("cm_mirror", "vcmfb", "cd1", "o")
        self.diode("sink_ref", "vcmfb")
        self.conductor("vcmfb", None, device("icm", "gds"))
        self.capacitor("vcmfb", None, device.miller("icm") + device("icm", "cjd"))

        # SENSE NETWORKS, BYPASS AND MILLER CAPACITORS
        for name, kind, first, second, pieces in self.passives:
            if kind == "cap_cmim":
                self.capacitor(first, second, sum(mim(piece["w"], piece["l"]) for piece in pieces))
            else:
                segments = [resistor(kind, piece["w"], piece["l"]) for piece in pieces]
                self.elements.append(("chain", first, second, segments))

    def admittance(self, s):
        """(frequency, node, node) admittance matrix at the complex frequencies s."""
        index = {node: k for k, node in enumerate(NODES)}
        y = np.zeros(s.shape + (len(NODES), len(NODES)), complex)

        def add(a, b, value):
            if a is not None and b is not None:
                y[..., index[a], index[b]] += value

        for kind, a, b, value in self.elements:
            if kind == "gm":
                add(a, b, value[0] - s * value[1])
                continue
            if kind == "chain":
                y11, y12, y22 = chain(s, value)
            else:
                y11 = y22 = value * (s if kind == "c" else 1)
                y12 = -y11
            add(a, a, y11)
            add(b, b, y22)
            add(a, b, y12)
            add(b, a, y12)

        # BENCH NETWORK, BOTH SIDES
        bench = self.bench
        add("out", "out", 2 * s * (bench.c_load + bench.c_feedback))
        add("sum", "sum", 2 * (bench.g_summing + s * (bench.c_summing + bench.c_feedback)))
        add("out", "sum", -2 * s * bench.c_feedback)
        add("sum", "out", -2 * s * bench.c_feedback)
        return y

    def return_ratio(self, loop, frequencies):
        """Tian's return ratio of loop "cm1" or "cm2" at frequencies in Hz."""
        s = 2j * np.pi * np.asarray(frequencies, float)
        size = len(NODES)
        matrix = np.zeros(s.shape + (size + 2, size + 2), complex)
        matrix[..., :size, :size] = self.admittance(s)
        for k, (driving, driven) in enumerate(BREAKS.values()):
            # branch current from the driving side into the driven side, and v(driven) - v(driving) = source
            matrix[..., NODES.index(driving), size + k] += 1
            matrix[..., NODES.index(driven), size + k] -= 1
            matrix[..., size + k, NODES.index(driven)] = 1
            matrix[..., size + k, NODES.index(driving)] = -1
        branch = size + list(BREAKS).index(loop)
        driving = NODES.index(BREAKS[loop][0])

        series = np.zeros(s.shape + (size + 2, 1), complex)
        series[..., branch, 0] = 1
        shunt = np.zeros(s.shape + (size + 2, 1), complex)
        shunt[..., driving, 0] = 1
        voltage = np.linalg.solve(matrix, series)[..., driving, 0]
        current = np.linalg.solve(matrix, shunt)[..., branch, 0]
        return -(voltage + current) / (1 + voltage + current)

    def loop(self, loop, frequencies=None):
        """Return ratio at 10 Hz, unity crossings and their phase margins, the phase unwrapped from
        the lowest frequency."""
        if frequencies is None:
            frequencies = np.logspace(0, 10, 401)
        ratio = self.return_ratio(loop, frequencies)
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        excess = np.log(np.abs(ratio))

        def log_excess(log_frequency):
            return np.log(abs(self.return_ratio(loop, [10 ** log_frequency])[0]))

        crossings, margins = [], []
        for k in np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]:
            crossing = 10 ** brentq(log_excess, math.log10(frequencies[k]), math.log10(frequencies[k + 1]))
            angle = math.degrees(np.angle(self.return_ratio(loop, [crossing])[0]))
            angle += 360 * round((phase[k] - angle) / 360)
            crossings.append(crossing)
            margins.append(180 + angle)
        return Loop(self.return_ratio(loop, [10.0])[0], crossings, margins)


def loops(values, netlist, bench=None):
    """{"cm1": Loop, "cm2": Loop} of the OTA in netlist at the operating point values."""
    network = Network(values, netlist, bench)
    return {name: network.loop(name) for name in BREAKS}
