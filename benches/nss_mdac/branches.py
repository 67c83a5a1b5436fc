"""Operating point of the MDAC schematic in its reset state, with the current of every branch from VDD.

Prints each MOS device whose source or drain is on VDD with its drain current, their sum with IBIAS, and
the VDD source's own current, at one corner (tt unless given). The gain bench's idd_ua is this static
current plus what the clock drivers and switches draw on their edges.
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from gatra import kit, spice

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "nss_mdac.spice"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
HIGH = ("p1", "p1e", "p1a")  # the reset of period 1


def subcircuits(text):
    """{name: (ports, [lines])} of every .subckt in text."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def devices(text, top="nss_mdac", prefix="xmdac", nets=None):
    """[(vector path, model, {terminal: top-level net})] of every MOS element below top."""
    cells = subcircuits(text)
    if top not in cells:
        raise SystemExit(f"no subcircuit {top} in the netlist")
    ports, lines = cells[top]
    nets = nets or {port: port for port in ports}
    found = []
    for words in lines:
        name, cell = words[0].lower(), None
        pins = [word for word in words[1:] if "=" not in word]
        cell = pins.pop()
        mapped = [nets.get(pin, f"{prefix}.{pin}") for pin in pins]
        if cell in MODELS:
            found.append((f"@n.{prefix}.{name}.n{cell}[ids]", cell, dict(zip("DGSB", mapped))))
        elif cell in cells:
            found += devices(text, cell, f"{prefix}.{name}", dict(zip(cells[cell][0], mapped)))
        elif not name.startswith("xc") and not cell.startswith(("rhigh", "rppd", "cap_cmim")):
            raise SystemExit(f"unknown element {cell} in {top}")
    return found


def deck(text, corner, ibias, vdd):
    ports = [f"{port.lower()}" for port in subcircuits(text)["nss_mdac"][0]]
    connect = {"vss": "0"}
    sources = [f"vdd vdd 0 {vdd}", "vrefp vrefp 0 0.6", "vrefn vrefn 0 0", "vcm vcm 0 0.6", "vcmi vcmi 0 0.6",
               "vcmo vcmo 0 0.6", "vinp inp 0 0.6", "vinn inn 0 0.6", f"ibias vdd ibias {ibias}"]
    for port in ports:
        if re.fullmatch(r"p1e?|p2|p1a|p1b|p2a|p2b|d[0-7]", port):
            sources.append(f"v{port} {port} 0 {vdd if port in HIGH else 0}")
    instance = "xmdac " + " ".join(connect.get(port, port) for port in ports) + " nss_mdac"
    supplied = [item for item in devices(text) if "VDD" in (item[2]["S"], item[2]["D"])]
    prints = [f"print {vector}" for vector, _, _ in supplied]
    return supplied, "\n".join(["MDAC operating point in reset", spice.header(corner), f".param vdd={vdd}", text,
                                *sources, instance, ".control", "op", "print -i(vdd)", *prints, ".endc", ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ibias", default="2.3u")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args(argv)
    if not NETLIST.exists():
        raise SystemExit(f"{NETLIST} is missing; run make")
    text = NETLIST.read_text()
    supplied, body = deck(text, arguments.corner, arguments.ibias, arguments.vdd)
    with tempfile.TemporaryDirectory(prefix="mdac_branches_") as folder:
        output = spice.run(body, folder)
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    total = values.get("-i(vdd)")
    if total is None:
        raise SystemExit("ngspice printed no -i(vdd)")
    rows = []
    for vector, _, _ in supplied:
        if vector.lower() not in values:
            raise SystemExit(f"ngspice printed no {vector}")
        rows.append((abs(values[vector.lower()]), vector))
    ibias = kit.parse_value(arguments.ibias)
    for current, vector in sorted(rows, reverse=True):
        if current >= 1e-9:
            print(f"{current * 1e6:9.3f} uA  {vector}")
    branches = sum(current for current, _ in rows) + ibias
    print(f"branches_ua = {branches * 1e6:.3f}  (devices on VDD and IBIAS {ibias * 1e6:g} uA)")
    print(f"vdd_source_ua = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
