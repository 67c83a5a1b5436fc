"""Post script of the vref bench: prints vref_v, load_error_pct, sample_error_pct, idd_ua and ibias_ua.

Usage: python benches/bandgap/vref.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import bandgap, waveforms  # noqa: E402

COLUMNS = ["v(vref)", "i(vdac)", "i(vdd)", "i(vibias)", "v(p1ea)", "v(p2a)", "v(p1eb)", "v(p2b)",
           "v(kicka)", "v(kickb)"]
BLOCKS = (("8->8", "v(p1ea)", "v(p2a)", "v(kicka)"), ("0->0", "v(p1eb)", "v(p2b)", "v(kickb)"))
SUPPLY_WINDOW = 1e-6  # s before the DAC starts


def report(folder):
    """The lines to print for the run in folder, figures last."""
    data = waveforms.read(folder / "outputs.txt", COLUMNS, least_points=1000)
    blocks = [bandgap.block(data, *markers) for markers in BLOCKS]
    reference = bandgap.reference_time(blocks)
    settled = bandgap.settled_vref(data, reference)
    lines = [f"settled VREF {settled:.7f} V at {reference * 1e6:.4f} us"]

    # LOAD ERROR
    errors = bandgap.phase_errors(data, blocks, settled)
    lines += [error.line() for error in errors]
    amplify, sample = bandgap.worst(errors, "amplify"), bandgap.worst(errors, "sample")

    # CHARGE AGAINST THE HAND FIGURES
    # A DAC model that draws the wrong charge stops the run, so no load error is printed for it.
    drawn = []
    for one in blocks:
        found = bandgap.charges(data, one, settled)
        lines += [charge.line() for charge in found[-3:]]
        drawn += found
    wrong = [charge for charge in drawn if not charge.passed]
    if wrong:
        raise waveforms.WaveformError(f"the DAC model drew {len(wrong)} charges off the hand figures, first "
                                      f"{wrong[0].line()}")

    # SUPPLY AND BIAS, BEFORE THE DAC STARTS
    idd = waveforms.supply_ua(data, reference - SUPPLY_WINDOW, reference)
    ibias = data.at(data.vector("i(vibias)"), reference) * 1e6
    lines.append(f"worst amplify end: {amplify.line()}")
    lines.append(f"worst sample end: {sample.line()}")

    lines += [f"vref_v = {settled:.6g}", f"load_error_pct = {amplify.error_pct:.6g}",
              f"sample_error_pct = {sample.error_pct:.6g}", f"idd_ua = {idd:.6g}", f"ibias_ua = {ibias:.6g}"]
    return lines


def main(argv):
    print("\n".join(report(waveforms.run_folder(argv))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waveforms.WaveformError as problem:
        print(f"vref: {problem}", file=sys.stderr)
        sys.exit(1)
