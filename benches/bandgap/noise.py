"""Post script of the noise bench: prints noise_uv, VREF noise in the signal band with the folded part.

Usage: python benches/bandgap/noise.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402


def report(folder, window):
    vref = bandgap.operating_point(folder / "op.txt")
    reason = bandgap.outside(vref, window, "at the operating point")
    if reason:
        raise waveforms.WaveformError(reason)
    spectrum = waveforms.read(folder / "noise.txt", ["onoise_spectrum"], least_points=50, scale="frequency")
    total, inside, folded = bandgap.in_band_noise(spectrum.time, spectrum.vector("onoise_spectrum"))
    return [f"operating point VREF {vref:.6f} V",
            f"{bandgap.LOWEST:g} Hz to {bandgap.SIGNAL_BAND / 1e3:.1f} kHz: {inside * 1e6:.3f} uVrms; "
            f"folded from above {bandgap.NYQUIST / 1e6:g} MHz: {folded * 1e6:.3f} uVrms",
            f"noise_uv = {total * 1e6:.6g}"]


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv), bandgap.vref_window())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"noise: {problem}", file=sys.stderr)
        sys.exit(1)
