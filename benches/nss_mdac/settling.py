"""Post script of the settling bench: prints error_pct_fs, cm_error_mv and device_vmax_v.

Usage: python benches/nss_mdac/settling.py [RUN_FOLDER] (default $SIGNOFF_DIR).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gatra.checks import waveforms  # noqa: E402
from gatra.model import ModelError, sequences  # noqa: E402

# A settled output further than this share of its step from the model's residue stops the run, since
# its settling error would then belong to some other step.
STEP_TOLERANCE = 0.1


def report(folder, plan, devices):
    """The lines to print for the run in folder, figures last."""
    lines = []

    # STEPS
    outputs = waveforms.read(folder / "outputs.txt", ["v(outp)", "v(outn)", "v(vcmo)"], plan["least_points"])
    steps = waveforms.settling_steps(outputs, plan["steps"])
    for step in steps:
        lines.append(f"step of period {step.period} to {step.residue:+.3f} V: {step.end:+.6f} V at its end, "
                     f"{step.settled:+.6f} V at the end of the long phase, {step.error_pct_fs:.5f} %FS")
    far = waveforms.unreached(steps, STEP_TOLERANCE)
    if far:
        raise waveforms.WaveformError(
            "the settled output of period " + ", ".join(f"{step.period} is {step.settled:+.4f} V against "
                                                         f"{step.residue:+.3f} V" for step in far)
            + f", more than {STEP_TOLERANCE:.0%} of the step away, so the bench did not make its steps")
    worst = waveforms.worst_step(steps)
    cm_error, when = waveforms.cm_error_mv(outputs, plan["amplify_ends"])
    lines.append(f"worst step in period {worst.period}; worst output common mode at {when * 1e6:.4f} us")

    # BOOTSTRAP DEVICES
    probed = waveforms.read(folder / "devices.txt", least_points=plan["least_points"])
    found = waveforms.stresses(probed, devices)
    over = waveforms.over_limit(found)
    lines += [one.line() + (f", over {waveforms.DEVICE_LIMIT:g} V" if one in over else "") for one in found]

    lines += [f"error_pct_fs = {worst.error_pct_fs:.6g}", f"cm_error_mv = {cm_error:.6g}",
              f"device_vmax_v = {waveforms.worst_stress(found).volts:.6g}"]
    return lines


def main(argv):
    folder = waveforms.run_folder(argv)
    plan = sequences.read_record(ROOT / "build" / "benches" / "settling.json", "settling")
    print("\n".join(report(folder, plan, waveforms.bootstrap_devices())))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (waveforms.WaveformError, ModelError) as problem:
        print(f"settling: {problem}", file=sys.stderr)
        sys.exit(1)
