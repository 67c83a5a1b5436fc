"""Post script of the tempco bench: prints tc_ppm_k, the box-method coefficient over -40 C to 125 C.

Usage: python benches/bandgap/tempco.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402


def report(folder, window):
    """The lines to print; a temperature at which the core did not start gets a reason and no figure."""
    files = sorted(folder.glob("tempco_*.txt"))
    if not files:
        raise waveforms.WaveformError(f"{folder}: no tempco_*.txt; did the deck's runs write them?")
    runs = []
    for path in files:
        data = waveforms.read(path, ["v(vref)", "temperature"], least_points=100)
        runs.append((float(data.vector("temperature")[-1]), data))
    runs.sort(key=lambda run: run[0])

    lines, temperatures, values, reasons = [], [], [], []
    for temperature, data in runs:
        vref = data.vector("v(vref)")
        lines.append(f"{temperature:g} C: VREF {vref[-1]:.6f} V")
        reason = (bandgap.outside(vref[-1], window, f"at {temperature:g} C")
                  or bandgap.unsteady(data.time, vref, limit=bandgap.FINE_LIMIT))
        if reason:
            reasons.append(reason)
        temperatures.append(temperature)
        values.append(vref[-1])
    if reasons:
        return lines + [f"no tc_ppm_k: {reason}" for reason in reasons]
    return lines + [f"tc_ppm_k = {bandgap.box_tempco(temperatures, values):.6g}"]


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv), bandgap.vref_window())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"tempco: {problem}", file=sys.stderr)
        sys.exit(1)
