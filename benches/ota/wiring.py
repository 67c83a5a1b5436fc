"""Extracted wiring capacitance of named nets, from the Cw elements of a netlist that signoff extracted.

Usage: python benches/ota/wiring.py [NETLIST] [NET ...]
(default build/extracted/ota.spice, after `signoff extract signoff/nss_mdac.toml ota`).
"""
import re
import sys
from pathlib import Path

NETS = ("INP", "INN", "OUTP", "OUTN", "O1P", "O1N")
PAIRS = (("INP", "INN"), ("OUTP", "OUTN"), ("O1P", "O1N"))
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CAPACITOR = re.compile(r"^cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


class WiringError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if match is None:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def wiring(text, nets=NETS):
    """{net: farads} summed over every Cw element that touches the net; names compare without case."""
    totals = {net.lower(): 0.0 for net in nets}
    seen = set()
    found = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lower().startswith("cw"):
            continue
        match = CAPACITOR.match(line.strip())
        if match is None:
            raise WiringError(f"line {number}: unparsed wiring capacitor {line!r}")
        first, second, value = match.groups()
        capacitance = farads(value)
        if capacitance < 0:
            raise WiringError(f"line {number}: negative capacitance {value}")
        found += 1
        for node in {first.lower(), second.lower()}:
            if node in totals:
                totals[node] += capacitance
                seen.add(node)
    if not found:
        raise WiringError("no Cw element in the netlist; is it an extracted one?")
    missing = [net for net in nets if net.lower() not in seen]
    if missing:
        raise WiringError(f"no wiring capacitance on {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def table(totals):
    lines = ["| net | wiring (fF) |", "|---|---|"]
    lines += [f"| {net} | {value * 1e15:.2f} |" for net, value in totals.items()]
    for first, second in PAIRS:
        if first in totals and second in totals:
            lines.append(f"| {first} - {second} | {(totals[first] - totals[second]) * 1e15:+.2f} |")
    return "\n".join(lines)


def main(argv):
    path = Path(argv[0] if argv else "build/extracted/ota.spice")
    if not path.exists():
        raise SystemExit(f"{path}: no such netlist; run signoff extract first")
    try:
        print(table(wiring(path.read_text(), argv[1:] or NETS)))
    except WiringError as error:
        raise SystemExit(f"{path}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
