"""ngspice runs with the kit's models, for benches' own checks and tests on schematic netlists."""
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from gatra import kit

# name: (mos, res, cap, hbt, vdd, temp), as in the specification's corner table
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 1.2, 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.08, -40),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.08, 125),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.32, -40),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.32, 125),
}
TIMEOUT = 300  # s, a guard against a hung run; every deck here finishes in a few seconds
FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.M)


class SimulationError(Exception):
    pass


def header(corner):
    """.lib, .temp and the vdd parameter of a corner, with the thin- and thick-oxide MOS models."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, res, cap, hbt, vdd, temp = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n.lib cornerHBT.lib {hbt}\n.temp {temp}\n.param vdd={vdd}\n")


ROOT = Path(__file__).resolve().parents[1]


def spiceinit(folder):
    """The kit's .spiceinit in folder, set to one thread.

    This ngspice ignores OMP_NUM_THREADS and evaluates the devices on two threads unless told."""
    source = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.exists():
        raise SimulationError(f"the kit's ngspice set-up is missing: {source}")
    text = source.read_text()
    path = Path(folder) / ".spiceinit"
    path.write_text(text + ("" if text.endswith("\n") else "\n") + "set num_threads=1\n")
    return path


def run(deck, folder=None):
    """ngspice's output of deck (text) in folder, or in a folder of its own; an error fails."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="gatra_spice_") as scratch:
            return run(deck, Path(scratch))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    # Benches include $ROOT/build/..., which signoff sets to the project's root
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1", ROOT=str(ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"^\s*error\b|\bfatal\b", output, re.I | re.M):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-3000:]}")
    return output


def figures(output, names):
    """{name: value} of the `name = value` lines for names; a missing, repeated or unreadable one fails."""
    found = {}
    for name, text in FIGURE.findall(output):
        if name not in names:
            continue
        if name in found:
            raise SimulationError(f"figure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"figure {name} has an unreadable value {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures missing from ngspice's output: {', '.join(missing)}")
    return found
