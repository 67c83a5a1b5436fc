"""Tracking, on-resistance and device voltages of the bootstrapped switch's schematic at every corner.

Usage: python benches/bootstrap/run.py [--corner NAME ...] [--periods N] [--folder DIR]
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from gatra import kit, spice
from gatra.blocks import bootstrap, capacitors
from gatra.model.subadc import FULL_SCALE
from gatra.primitives import caps, mos

DECK = Path(__file__).with_name("tracking.sp")
MOS_PAIRS = ("G-S", "G-D", "D-S", "D-B", "S-B", "G-B")
CASES = ("every_slow", "every_fast", "alternate_slow", "alternate_fast")
LEVELS = ("low", "mid", "high")
INSTANCE = re.compile(rf"^(x\w+)\s+(.*?)\s+{bootstrap.NAME}\s*$", re.I | re.M)

# LIMITS
# Largest voltage on any terminal pair, V. Thin oxide takes the VGS maximum of the SG13G2 Process
# Specification Rev. 1.2, Sections 2.1 and 2.2 (1.65 V at 125 C), and thick oxide that of Sections 2.4
# and 2.5 (3.3 V at 27 C), which the specification gives only from the gate length in RATED_LENGTH up.
# It gives the MIM capacitor a breakdown voltage alone (BVMIM, 15 V at least), so the plates keep 1.65 V.
LIMITS = {"nmos": 1.65, "pmos": 1.65, "hv_nmos": 3.3, "hv_pmos": 3.3, "mim": 1.65}
RATED_LENGTH = {"hv_nmos": "0.6u", "hv_pmos": "0.5u"}


def instances(deck):
    """{instance: {port: node}} of every bootstrap switch in the deck."""
    found = {}
    for name, nodes in INSTANCE.findall(deck):
        nodes = nodes.lower().split()
        if len(nodes) != len(bootstrap.PORTS):
            raise SystemExit(f"{name} has {len(nodes)} nodes for the {len(bootstrap.PORTS)} ports of {bootstrap.NAME}")
        found[name.lower()] = dict(zip(bootstrap.PORTS, nodes))
    if not found:
        raise SystemExit(f"no instance of {bootstrap.NAME} in the deck")
    return found


def terminals():
    """{device: (kind, pairs)} from the netlist description, kind one of mos.MODELS or mim."""
    found = {}
    for device, (generator, arguments, _) in bootstrap.DEVICES.items():
        if generator is mos.mos:
            found[device] = (arguments["kind"], MOS_PAIRS)
        elif generator is caps.mim:
            found[device] = ("mim", ("PLUS-MINUS",))
        else:
            raise SystemExit(f"device {device}: no terminal pairs known for generator {generator.__name__}")
    return found


def pairs(switches):
    """{figure: (instance, device, pair)} of every terminal pair of every device in every switch."""
    return {f"pair_{instance}_{device}_{pair.replace('-', '')}".lower(): (instance, device, pair)
            for instance in switches for device, (_, listed) in terminals().items() for pair in listed}


def probes(switches):
    """Control lines that print the largest voltage of every terminal pair in every switch. Gate to bulk
    counts only while the gate is less than $inverted beyond the nearer of source and drain."""
    kinds = terminals()
    lines = []
    for name, (instance, device, pair) in pairs(switches).items():
        ports, pins = switches[instance], bootstrap.DEVICES[device][2]

        def node(terminal):
            net = pins[terminal]
            found = ports.get(net, f"{instance}.{net}".lower())
            return "0" if found == "0" else f"v({found})"

        first, second = (node(terminal) for terminal in pair.split("-"))
        expression = f"abs({first} - {second})"
        if pair == "G-B":
            drain, source = node("D"), node("S")
            if mos.BULKS[kinds[device][0]] == "ptap":
                overdrive = f"{first} - ({drain} + {source} - abs({drain} - {source}))/2"
            else:
                overdrive = f"({drain} + {source} + abs({drain} - {source}))/2 - {first}"
            expression += f" * (({overdrive}) lt $inverted)"
        lines += [f"let {name} = vecmax({expression})", f"print {name}"]
    return lines


def limits():
    """{device: volts} from the kind and length in the netlist description."""
    found = {}
    for device, (kind, _) in terminals().items():
        if kind not in LIMITS:
            raise SystemExit(f"device {device}: no voltage limit known for kind {kind}")
        if kind in RATED_LENGTH:
            length = bootstrap.DEVICES[device][1]["length"]
            if kit.parse_value(length) < kit.parse_value(RATED_LENGTH[kind]) - 1e-12:
                raise SystemExit(f"device {device}: {kind} of length {length} has no rating in the specification, "
                                 f"which rates it from {RATED_LENGTH[kind]} up")
        found[device] = LIMITS[kind]
    return found


def over(values, switches):
    """[(device, pair, instance, value, limit)] of every terminal pair above its device's limit."""
    limit = limits()
    return [(device, pair, instance, values[name], limit[device])
            for name, (instance, device, pair) in pairs(switches).items() if values[name] > limit[device]]


def assemble(corner, periods=None):
    """The deck for corner: title, corner, sampling capacitor and schematic, the bench, and the device
    probes at the end of its control block."""
    title, body = DECK.read_text().split("\n", 1)
    if periods is not None:
        body, count = re.subn(r"^(\.param periods=)\d+", rf"\g<1>{periods}", body, count=1, flags=re.M)
        if count != 1:
            raise SystemExit(f"no .param periods= line in {DECK}")
    if body.count(".endc") != 1:
        raise SystemExit(f"{DECK} must hold exactly one .endc")
    body = body.replace(".endc", "\n".join(probes(instances(body)) + [".endc"]))
    sampling = f".param cs={capacitors.farads('CA') * 1e15:g}f\n"
    return "\n".join([title, spice.header(corner) + sampling, bootstrap.spice(), body])


def read(output, switches):
    """{figure: value} from ngspice's output; a missing, repeated or unreadable figure fails."""
    names = [f"track_{case}_mv" for case in CASES]
    names += [f"r{state}_{level}_ohm" for level in LEVELS for state in ("on", "off")] + ["inverted_v"]
    return spice.figures(output, names + list(pairs(switches)))


def worst(values, switches):
    """{device: (value, pair, instance)}, the largest terminal-pair voltage of each device, the first of equals."""
    found = {}
    for name, (instance, device, pair) in pairs(switches).items():
        if device not in found or values[name] > found[device][0]:
            found[device] = (values[name], pair, instance)
    return found


def measure(corner, folder, periods=None):
    """({figure: value}, switches) of one corner's run in folder."""
    deck = assemble(corner, periods)
    switches = instances(deck)
    output = spice.run(deck, folder)
    (Path(folder) / "ngspice.log").write_text(output)
    return read(output, switches), switches


def report(corner, values, switches):
    lines = [f"corner {corner}"]
    for case in CASES:
        error = values[f"track_{case}_mv"]
        lines += [f"track_{case}_mv = {error:.4f}", f"track_{case}_pct_fs = {error / (10 * FULL_SCALE):.5f}"]
    lines += [f"ron_{level}_ohm = {values[f'ron_{level}_ohm']:.1f}" for level in LEVELS]
    lines += [f"roff_{level}_ohm = {values[f'roff_{level}_ohm']:.3g}" for level in LEVELS]
    lines.append(f"inverted_v = {values['inverted_v']:.3f}")
    limit = limits()
    for device, (value, pair, instance) in worst(values, switches).items():
        lines += [f"vmax_{device} = {value:.4f}", f"pair_{device} = {pair} in {instance}",
                  f"limit_{device} = {limit[device]:g}"]
    found = over(values, switches)
    lines.append("over_limit = " + (", ".join(f"{device} {pair} in {instance}" for device, pair, instance, _, _ in found)
                                    if found else "none"))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="tracking, on-resistance and device voltages of the bootstrapped switch")
    parser.add_argument("--corner", action="append", choices=list(spice.CORNERS), help="default: all five")
    parser.add_argument("--periods", type=int, help="periods to simulate, default the deck's 14")
    parser.add_argument("--folder", type=Path, help="keep each corner's run and figures in FOLDER/CORNER")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="bootstrap_") as scratch:
        root = arguments.folder or Path(scratch)
        for corner in arguments.corner or list(spice.CORNERS):
            values, switches = measure(corner, root / corner, arguments.periods)
            text = report(corner, values, switches)
            (root / corner / "figures.txt").write_text(text + "\n")
            print(text + "\n", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
