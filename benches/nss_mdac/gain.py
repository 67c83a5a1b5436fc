"""Post script of the gain bench: prints error_pct and idd_ua.

Usage: python benches/nss_mdac/gain.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import waveforms  # noqa: E402
from gatra.model import ModelError, sequences  # noqa: E402


def report(folder, plan):
    """The lines to print for the run in folder, figures last."""
    lines = []

    # GAIN
    outputs = waveforms.read(folder / "outputs.txt", ["v(outp)", "v(outn)"], plan["least_points"])
    ratios = {}
    for path, (first, second) in plan["paths"].items():
        ratios[path] = waveforms.path_gain(outputs, first, second)
        lines.append(f"{path} path: gain {sequences.GAIN * ratios[path]:.5f} from periods {first['period']} "
                     f"and {second['period']}")

    # SUPPLY
    window = plan["supply"]
    supply = waveforms.read(folder / "supply.txt", ["i(vdd)"], window["least_points"])
    idd = waveforms.supply_ua(supply, window["start"], window["end"])
    lines.append(f"supply current averaged from {window['start'] * 1e6:g} us to {window['end'] * 1e6:g} us")

    lines += [f"error_pct = {waveforms.gain_error_pct(ratios):.6g}", f"idd_ua = {idd:.6g}"]
    return lines


def main(argv):
    folder = waveforms.run_folder(argv)
    plan = sequences.read_record(ROOT / "build" / "benches" / "gain.json", "gain")
    print("\n".join(report(folder, plan)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (waveforms.WaveformError, ModelError) as problem:
        print(f"gain: {problem}", file=sys.stderr)
        sys.exit(1)
