"""Post script of the startup bench: prints settle_us when the final VREF lies in the vref_value window.

Usage: python benches/bandgap/startup.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402


def report(folder, window):
    """The lines to print for the run in folder; a core that did not start gets a reason and no figure."""
    data = waveforms.read(folder / "startup.txt", ["v(vref)", "v(vdd)"], least_points=100)
    vref = data.vector("v(vref)")
    start = bandgap.ramp_end(data.time, data.vector("v(vdd)"))
    lines = [f"supply ramp ends at {start * 1e6:.3f} us, final VREF {vref[-1]:.6f} V"]

    reason = bandgap.outside(vref[-1], window, "at the end of the run") or bandgap.unsteady(data.time, vref)
    if reason:
        return lines + [f"no settle_us: {reason}"]
    return lines + [f"settle_us = {bandgap.settle_time(data.time, vref, start) * 1e6:.6g}"]


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv), bandgap.vref_window())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        sys.exit(1)
