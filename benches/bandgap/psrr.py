"""Post script of the psrr bench: prints psrr_db, the supply rejection of VREF at 10 kHz.

Usage: python benches/bandgap/psrr.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402

FREQUENCY = 10e3  # Hz
CYCLES = 2  # fitted at the end of the run
LEAST_RIPPLE = 1e-3  # V on the supply, below which the deck drove no sine


def report(folder, window):
    data = waveforms.read(folder / "psrr.txt", ["v(vref)", "v(vdd)"], least_points=100)
    start = data.time[-1] - CYCLES / FREQUENCY
    held = data.time >= start
    supply = bandgap.tone(data.time[held], data.vector("v(vdd)")[held], FREQUENCY)
    if supply.amplitude < LEAST_RIPPLE:
        raise waveforms.WaveformError(f"the supply carries {supply.amplitude * 1e3:.3f} mV at {FREQUENCY:g} Hz, "
                                      f"less than {LEAST_RIPPLE * 1e3:g} mV")
    vref = bandgap.tone(data.time[held], data.vector("v(vref)")[held], FREQUENCY)
    lines = [f"fitted from {start * 1e6:.1f} us: supply {supply.amplitude * 1e3:.4f} mV, VREF {vref.amplitude * 1e6:.4f} uV "
             f"at {FREQUENCY / 1e3:g} kHz about {vref.mean:.6f} V"]
    reason = bandgap.outside(vref.mean, window, "under the ripple")
    if reason:
        return lines + [f"no psrr_db: {reason}"]
    return lines + [f"psrr_db = {20 * math.log10(supply.amplitude / vref.amplitude):.6g}"]


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv), bandgap.vref_window())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"psrr: {problem}", file=sys.stderr)
        sys.exit(1)
