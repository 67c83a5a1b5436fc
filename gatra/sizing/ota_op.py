import dataclasses
import hashlib
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from gatra import kit, spice
from gatra.sizing import cm_loops
from gatra.sizing.nss import SizingError, number

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "ota.spice"
FIGURES_FILE = ROOT / "tests" / "cases" / "sizing_ota_op.toml"
CORNERS = spice.CORNERS
# every corner at the nominal bias, and ss_hot again at the low end that the speed rows run at
RUNS = tuple((corner, 2e-6) for corner in CORNERS) + (("ss_hot", 1.7e-6),)
PRINTED = ("gm_pair", "id_pair", "gm_load", "c_input", "idd", "out_cm")
COMMON_MODE = 0.6
COMMON_MODE_WINDOW = 0.05  # V, an operating point outside it is a wrong solution, not a figure
PAIR_UNITS = ("xa0", "xa1")  # side A of the ABBA pair, driven by INP
LOAD_UNITS = ("xa0", "xa1")


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    ibias: float  # A, sunk into IBIAS
    vdd: float
    temperature: float  # C
    gm_pair: float  # one side of the input pair, both units, S
    id_pair: float  # A
    gm_load: float  # first-stage PMOS load of the same side, S
    c_input: float  # gate capacitance of one side, overlaps included, F
    idd: float  # into the VDD pin, IBIAS not included, A
    out_cm: float  # V

    @property
    def gm_over_id(self):
        return self.gm_pair / self.id_pair

    @property
    def supply(self):
        """Everything the OTA draws: its VDD pin and IBIAS."""
        return self.idd + self.ibias

    @property
    def key(self):
        return f"{self.corner} {self.ibias * 1e6:.1f} uA"


@dataclasses.dataclass(frozen=True)
class Figures:
    netlist_sha256: str
    c_miller: float  # each Miller cap, F
    runs: tuple

    def run(self, corner, ibias=2e-6):
        for run in self.runs:
            if run.corner == corner and math.isclose(run.ibias, ibias, rel_tol=1e-6):
                return run
        raise SizingError(f"the OTA figures hold no run at {corner} with IBIAS {ibias * 1e6:.2f} uA")


# DECK

def vector(device, unit, model, value):
    return f"@n.xota.x{device}.{unit}.xm1.n{model}[{value}]"


def deck(netlist, corner, ibias):
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    mos, res, cap, _, vdd, temperature = CORNERS[corner]

    def total(device, model, values, units):
        return " + ".join(vector(device, unit, model, value) for unit in units for value in values)

    gate = ("cgs", "cgsol", "cgd", "cgdol", "cgb")
    return "\n".join([
        "OTA operating point for the sizing report",
        f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
        f".temp {temperature}",
        netlist,
        f"vdd vdd 0 {vdd}",
        "vsupply vdd vdd_ota 0",
        f"vcmo vcmo 0 {COMMON_MODE}",
        f"vinput input 0 {COMMON_MODE}",
        f"ibias vdd ibias {ibias!r}",
        "xota input input outp outn vcmo ibias 0 vdd_ota vdd_ota 0 ota",
        f".nodeset v(outp)={COMMON_MODE} v(outn)={COMMON_MODE}",
        ".control",
        "op",
        f"let gm_pair = {total('pair', 'sg13_lv_nmos', ['gm'], PAIR_UNITS)}",
        f"let id_pair = {total('pair', 'sg13_lv_nmos', ['ids'], PAIR_UNITS)}",
        f"let gm_load = {total('load', 'sg13_lv_pmos', ['gm'], LOAD_UNITS)}",
        f"let c_input = {total('pair', 'sg13_lv_nmos', gate, PAIR_UNITS)}",
        "let idd = i(vsupply)",
        "let out_cm = 0.5*(v(outp) + v(outn))",
        "print " + " ".join(PRINTED),
        ".endc",
        ".end",
        ""])


def ngspice(text, folder):
    """Output of ngspice -b on text, run single-threaded in folder."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1"), timeout=120)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran out of time in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {folder} with status {result.returncode}, see run.log")
    return result.stdout + result.stderr


def parse(output, corner):
    """{name: value} of the printed figures; a missing, repeated or garbled one fails."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if match is None or match.group(1).lower() not in PRINTED:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in values:
            raise SizingError(f"{corner}: ngspice printed {name} twice")
        try:
            values[name] = number(name, float(text))
        except (ValueError, SizingError):
            raise SizingError(f"{corner}: figure {name} is garbled: {text!r}") from None
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise SizingError(f"{corner}: ngspice printed no {', '.join(missing)}")
    if abs(values["out_cm"] - COMMON_MODE) > COMMON_MODE_WINDOW:
        raise SizingError(f"{corner}: the operating point has its output common mode at "
                          f"{values['out_cm']:.3f} V, more than {COMMON_MODE_WINDOW * 1e3:.0f} mV from "
                          f"{COMMON_MODE} V")
    for name in ("gm_pair", "id_pair", "gm_load", "c_input", "idd"):
        if values[name] <= 0:
            raise SizingError(f"{corner}: figure {name} is {values[name]!r}, not positive")
    return values


def miller(netlist):
    """Capacitance of each Miller cap (cc_a, cc_b) from the kit's cap_cmim figures."""
    found = {device: pieces for device, kind, _, _, pieces in cm_loops.passives(netlist)
             if device in ("cc_a", "cc_b") and kind == "cap_cmim"}
    if set(found) != {"cc_a", "cc_b"}:
        raise SizingError("the OTA netlist has no Miller caps cc_a and cc_b")
    values = {device: sum(cm_loops.mim(piece["w"], piece["l"]) for piece in pieces)
              for device, pieces in found.items()}
    if not math.isclose(values["cc_a"], values["cc_b"], rel_tol=1e-9):
        raise SizingError(f"Miller caps differ: cc_a {values['cc_a']:.4g} F, cc_b {values['cc_b']:.4g} F")
    return values["cc_a"]


def measure(netlist_path=NETLIST, folder=ROOT / "build" / "sizing"):
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SizingError(f"no OTA netlist at {netlist_path}, run make first")
    netlist = netlist_path.read_text()
    runs = []
    for corner, ibias in RUNS:
        run_folder = Path(folder) / f"{corner}_{ibias * 1e6:.1f}ua".replace(".", "p")
        output = ngspice(deck(netlist, corner, ibias), run_folder)
        _, _, _, _, vdd, temperature = CORNERS[corner]
        runs.append(Run(corner=corner, ibias=ibias, vdd=vdd, temperature=temperature, **parse(output, corner)))
    return Figures(digest(netlist), miller(netlist), tuple(runs))


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


# FIGURES FILE

def dumps(figures, command):
    lines = [f"# Generated by `{command}`: ngspice operating points of the OTA schematic in its",
             "# loop bench's bias (inputs and VCMO at 0.6 V). Run it again whenever the OTA changes.",
             f'netlist_sha256 = "{figures.netlist_sha256}"',
             f"c_miller = {figures.c_miller!r}"]
    for run in figures.runs:
        lines += ["", "[[run]]"]
        for field in dataclasses.fields(Run):
            value = getattr(run, field.name)
            lines.append(f'{field.name} = "{value}"' if isinstance(value, str) else f"{field.name} = {value!r}")
    return "\n".join(lines) + "\n"


def loads(text, source="OTA figures"):
    try:
        values = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{source} is not valid TOML: {error}") from None
    for name in ("netlist_sha256", "c_miller", "run"):
        if name not in values:
            raise SizingError(f"{source}: missing {name}")
    if not isinstance(values["run"], list) or not values["run"]:
        raise SizingError(f"{source}: no [[run]] table")
    names = [field.name for field in dataclasses.fields(Run)]
    runs = []
    for index, table in enumerate(values["run"]):
        missing = [name for name in names if name not in table]
        if missing:
            raise SizingError(f"{source}: run {index + 1} has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise SizingError(f"{source}: run {index + 1} has unknown {', '.join(unknown)}")
        if table["corner"] not in CORNERS:
            raise SizingError(f"{source}: run {index + 1} has unknown corner {table['corner']!r}")
        checked = {"corner": table["corner"]}
        for name in names[1:]:
            value = number(f"{source}: run {index + 1} {name}", table[name])
            if name not in ("temperature", "out_cm") and value <= 0:
                raise SizingError(f"{source}: run {index + 1} {name} must be positive, got {value!r}")
            checked[name] = value
        runs.append(Run(**checked))
    keys = [run.key for run in runs]
    if len(set(keys)) != len(keys):
        raise SizingError(f"{source}: a corner and bias appear twice")
    c_miller = number(f"{source}: c_miller", values["c_miller"])
    if c_miller <= 0:
        raise SizingError(f"{source}: c_miller must be positive, got {c_miller!r}")
    return Figures(str(values["netlist_sha256"]), c_miller, tuple(runs))


def load(path=FIGURES_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read OTA figures {path}: {error.strerror}") from None
    return loads(text, f"OTA figures {path}")


def freshness(figures, netlist_path=NETLIST):
    """Empty when the figures come from the netlist that make built last, else what differs."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        return f"a netlist that cannot be compared, because {netlist_path} is missing"
    if digest(netlist_path.read_text()) != figures.netlist_sha256:
        return (f"a netlist other than {netlist_path}; run "
                "`python -m gatra.sizing measure --write tests/cases/sizing_ota_op.toml` again")
    return ""
