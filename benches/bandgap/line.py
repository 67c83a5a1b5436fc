"""Post script of the line bench: prints reg_mv_v, the change of VREF per volt of supply.

Usage: python benches/bandgap/line.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402

SUPPLIES = (1.08, 1.32)  # V, the ends of the supply range


def report(folder, window):
    """The lines to print; a supply level at which the core is not in the window, or still moves, gets
    a reason and no figure."""
    data = waveforms.read(folder / "line.txt", ["v(vref)", "v(vdd)"], least_points=100)
    vref, supply = data.vector("v(vref)"), data.vector("v(vdd)")
    lines, values, reasons = [], [], []
    for level in SUPPLIES:
        start, end = bandgap.plateau(data.time, supply, level)
        held = (data.time >= start) & (data.time <= end)
        value = data.at(vref, end)
        lines.append(f"VDD {level:.3f} V from {start * 1e6:.2f} us to {end * 1e6:.2f} us: VREF {value:.6f} V")
        reason = (bandgap.outside(value, window, f"at VDD {level:.3f} V")
                  or bandgap.unsteady(data.time[held], vref[held], limit=bandgap.FINE_LIMIT))
        if reason:
            reasons.append(reason)
        values.append(value)
    if reasons:
        return lines + [f"no reg_mv_v: {reason}" for reason in reasons]
    return lines + [f"reg_mv_v = {bandgap.line_regulation(SUPPLIES, values):.6g}"]


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv), bandgap.vref_window())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"line: {problem}", file=sys.stderr)
        sys.exit(1)
