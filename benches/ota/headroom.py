"""VDS - VDsat of every OTA device at both output extremes and every corner, on the schematic.

signoff renumbers the devices of an extracted netlist, so these margins are read from the schematic.
Usage: python benches/ota/headroom.py [SCHEMATIC] (default build/spice/ota.spice).
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from gatra import spice
from gatra.spice import CORNERS

SWING = 0.6  # differential output at each extreme, V (FS/2)
OUTPUT_VDSAT = 0.40  # output PMOS plus output NMOS at ss_hot, V, for a linear +-0.3 V swing per side
DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.I | re.M)


def devices(netlist):
    """(path, model) of every MOSFET, path as ngspice names it below instance xota."""
    found = []
    subckts = dict(re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist, re.I | re.M | re.S))
    subckts = {name.lower(): body for name, body in subckts.items()}

    def walk(body, prefix):
        for line in body.splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            name = words[0].lower()
            model = next((word.lower() for word in words[1:] if word.lower() in subckts or word.lower().startswith("sg13_lv_")), None)
            if model is None:
                continue
            if model.startswith("sg13_lv_"):
                if not re.fullmatch(r"xx\d+", prefix.rsplit(".", 1)[-1]):  # dummy units X0, X1 ... are off
                    found.append((f"{prefix}.{name}", model))
            else:
                walk(subckts[model], f"{prefix}.{name}")

    walk(subckts["ota"], "xota")
    if not found:
        raise SystemExit("no sg13_lv MOSFET found in subcircuit ota")
    return found


def deck(netlist, corner, swing, found):
    mos, res, cap, _, vdd, temp = CORNERS[corner]
    vectors = []
    for path, model in found:
        element = f"@n.{path}.n{model}"
        vectors.append(f"print {element}[vds] {element}[vdss] {element}[ids]")
    return f"""headroom {corner} {swing:+.2f} V
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
{netlist}
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ibias 2u
* A high-gain DC servo on the input holds the differential output at the extreme. Its swing is
* bounded so that Newton steps never put volts on a gate.
einp inp vcm vol='0.05*tanh(1e4*({swing} - (v(outp)-v(outn))))'
einn inn vcm vol='-0.05*tanh(1e4*({swing} - (v(outp)-v(outn))))'
cloadp outp 0 100f
cloadn outn 0 100f
xota inp inn outp outn vcm ibias 0 vdd vdd 0 ota
.nodeset v(outp)={0.6 + swing / 2} v(outn)={0.6 - swing / 2}
.control
op
print v(outp) v(outn)
{chr(10).join(vectors)}
.endc
.end
"""


def parse(output):
    """{name: value} of every `name = value` line ngspice printed; an unreadable value fails."""
    values = {}
    for name, text in re.findall(r"^(\S+) = (.*?)\s*$", output, re.M):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise SystemExit(f"unreadable operating-point value {name} = {text!r}") from None
    return values


def margins(values, found, corner):
    """[(device, vds, vdsat, vds - vdsat)] from the printed operating point."""
    rows = []
    for path, model in found:
        element = f"@n.{path}.n{model}"
        try:
            vds, vdss = abs(values[f"{element}[vds]"]), abs(values[f"{element}[vdss]"])
        except KeyError:
            raise SystemExit(f"{corner}: ngspice printed no operating point for {path}") from None
        rows.append((path.split(".", 1)[1], vds, vdss, vds - vdss))
    return rows


def least(rows):
    """The row with the smallest margin; the first of equals."""
    if not rows:
        raise SystemExit("no device rows to judge")
    return min(rows, key=lambda row: row[3])


def output_vdsat(rows, side):
    """VDsat of the output PMOS plus the output NMOS of one side ("a" drives OUTP, "b" OUTN), worst unit each."""
    def worst(device):
        found = [row[2] for row in rows if row[0].startswith(f"x{device}.x{side}")]
        if not found:
            raise SystemExit(f"no units of x{device} side {side} in the operating point")
        return max(found)
    return worst("driver") + worst("sink")


def run(netlist, corner, swing, found):
    with tempfile.TemporaryDirectory() as folder:
        spice.spiceinit(folder)
        Path(folder, "deck.sp").write_text(deck(netlist, corner, swing, found))
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=120)
    values = parse(result.stdout)
    if "v(outp)" not in values or "v(outn)" not in values:
        raise SystemExit(f"{corner}: no operating point\n{result.stdout[-2000:]}")
    return values["v(outp)"], values["v(outn)"], margins(values, found, corner)


def main(argv):
    netlist = Path(argv[0] if argv else "build/spice/ota.spice").read_text()
    found = devices(netlist)
    worst, limit_failed = None, False
    for corner in CORNERS:
        for swing in (SWING, -SWING):
            outp, outn, rows = run(netlist, corner, swing, found)
            print(f"{corner} {swing:+.2f} V: outp {outp:.3f} V, outn {outn:.3f} V")
            for name, vds, vdss, margin in rows:
                print(f"  {name:24s} vds {vds:6.3f}  vdsat {vdss:6.3f}  margin {margin:+6.3f}")
            row = least(rows)
            if worst is None or row[3] < worst[0]:
                worst = (row[3], corner, swing, row[0])
            if corner == "ss_hot":
                for side in "ab":
                    total = output_vdsat(rows, side)
                    verdict = "ok" if total <= OUTPUT_VDSAT else "over"
                    limit_failed |= total > OUTPUT_VDSAT
                    print(f"  output VDsat, side {side}: {total:.3f} V ({verdict}, at most {OUTPUT_VDSAT} V)")
    print(f"least margin {worst[0]:+.3f} V: {worst[3]} at {worst[1]}, {worst[2]:+.2f} V")
    if limit_failed:
        raise SystemExit("output VDsat over its budget at ss_hot")


if __name__ == "__main__":
    main(sys.argv[1:])
