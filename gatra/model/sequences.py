import dataclasses
import json
from pathlib import Path

from gatra.model import ModelError, dac, pwl, subadc

GAIN = 4
COMMON = 0.6  # V, input common mode
STEP = subadc.STEP  # FS/8
SETTLED = 1e-6  # s, the stretched amplify phase whose end gives V(settled)
SUPPLY_PERIODS = (2, 3)  # at IBIAS 2.3 uA, one of each CB, after period 1 from the operating point
LEAST_RATE = 1e9  # points per second of transient that a post script asks of a wrdata file
CLOCKS = dict(period=500e-9, nonoverlap=5e-9, early=2e-9, edge=1e-9, high=1.0, low=0.0)


@dataclasses.dataclass(frozen=True)
class Sequence:
    """Input (V, differential) and current code of every period; the delayed code is the code of the
    period before, and initial_code before period 1."""
    inputs: tuple
    codes: tuple
    measured: tuple  # period numbers, from 1
    initial_code: int = subadc.MID_CODE

    @property
    def pairs(self):
        return list(zip(self.codes, (self.initial_code,) + tuple(self.codes[:-1])))

    def residues(self):
        return residues(self.inputs, self.pairs)

    def repeated(self):
        """The sequence run twice, its measured periods those of the second run.

        CB1 and CB2 take turns by period and their offsets differ, so a sequence of odd length gets one
        period of input 0 and the initial code before its second run. Each period of the second run
        then uses the same CB and follows the same delayed code as its twin."""
        pad = len(self.codes) % 2
        return Sequence(self.inputs + (0.0,) * pad + self.inputs,
                        self.codes + (self.initial_code,) * pad + self.codes,
                        tuple(len(self.codes) + pad + number for number in self.measured), self.initial_code)


def residues(inputs, pairs):
    """OUTP - OUTN of each period in the model: G H_F (Vin - DAC).

    The DAC charge comes from the unit levels of dac.levels, D[n] + D[n-1] - 8 units, so the DAC part
    is 0.5 (D[n] + D[n-1] - 8) FS/8. The waiting CB of period 1 is taken as empty."""
    if len(inputs) != len(pairs):
        raise ModelError(f"{len(inputs)} inputs for {len(pairs)} code pairs")
    found, before = [], 0.0
    for value, (current, delayed) in zip(inputs, pairs):
        levels = dac.levels(current, delayed)
        charge = sum((second == "P") - (first == "P") for first, second in zip(levels.phase1, levels.phase2))
        found.append(GAIN * (0.5 * (value + before) - 0.5 * charge * STEP))
        before = value
    return found


# SETTLING
# Periods 3 and 5 step to -FS/2 and +FS/2 at the output through the DAC, periods 8 and 10 to +FS/2
# and -FS/2 through the input, from a CB that holds +-FS/4. Every step starts from zero, since CF is
# reset and the outputs are shorted in each sample phase. Every measured period has input 0, so that
# through the stretched amplify phase each floating plate sits at VCM: at ff_hot on the schematic,
# steps made with +-FS/8 held in both CA and CB drifted by 0.48 mV/us, from leakage, after settling.
SETTLING = Sequence(inputs=(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2 * STEP, 0.0, -2 * STEP, 0.0),
                    codes=(4, 5, 5, 3, 3, 4, 4, 4, 4, 4),
                    measured=(3, 5, 8, 10))

# GAIN
# Each path gets +FS/2 and -FS/2 after a period of the same input and code, so H_F sees one value
# twice: the input path at code 4 in periods 2 and 4, the DAC path at input 0 with codes 5 and 3 in
# periods 6 and 8. CB1 alone carries that input path. Then FS/16 is held for six periods at code 4,
# and -FS/16 for six, and the last period of each CB in both blocks is read. A held input repeats
# its residue, so whatever a reset leaves of one residue in the next enters that gain in full.
HELD = STEP / 2
GAIN_SEQUENCE = Sequence(inputs=(STEP, STEP, -STEP, -STEP, 0.0, 0.0, 0.0, 0.0) + (HELD,) * 6 + (-HELD,) * 6,
                         codes=(4, 4, 4, 4, 5, 5, 3, 3) + (4,) * 12,
                         measured=(2, 4, 6, 8, 13, 14, 19, 20))
PATHS = {"input": (2, 4), "dac": (6, 8), "held_cb2": (13, 19), "held_cb1": (14, 20)}


def clocks(periods):
    return pwl.Clocks(**CLOCKS, periods=periods)


def settling_plan(sequence=SETTLING, settled=SETTLED):
    """The settling transient: the sequence, then the sequence again with the amplify phase of each
    measured period stretched to settled, and the times that the post script reads."""
    run = sequence.repeated()
    timing = clocks(len(run.codes))
    amplify = {number: settled for number in run.measured}
    ends = pwl.amplify_ends(timing, amplify)
    model = run.residues()
    steps = [{"period": number, "residue": model[number - 1], "t_end": ends[number - 1],
              "t_settled": ends[stretched - 1]}
             for number, stretched in zip(sequence.measured, run.measured)]
    return {"bench": "settling", "run": run, "clocks": timing, "amplify": amplify, "stop": ends[-1],
            "steps": steps, "amplify_ends": ends[:len(sequence.codes)]}


def gain_plan(sequence=GAIN_SEQUENCE, paths=PATHS):
    timing = clocks(len(sequence.codes))
    ends = pwl.amplify_ends(timing)
    model = sequence.residues()
    records = {path: [{"period": number, "residue": model[number - 1], "t_end": ends[number - 1]}
                      for number in numbers] for path, numbers in paths.items()}
    periods = pwl.schedule(timing)
    first, last = SUPPLY_PERIODS
    supply = {"start": periods[first - 1][0], "end": periods[last - 1][2]}
    return {"bench": "gain", "run": sequence, "clocks": timing, "amplify": {}, "stop": ends[-1],
            "paths": records, "supply": supply}


# FILES

def include_text(plan, title, devices=(), missing=""):
    """Sources of every clock, DAC line and input, and a control block that gives the deck its
    transient's length (tran_stop) and the bootstrap nodes of devices to write (boot_nodes)."""
    from gatra.checks import waveforms

    run, timing = plan["run"], plan["clocks"]
    lines = ["* Written by gatra.build from gatra/model/sequences.py, do not edit", f"* {title}"]
    # Started in the sample phase, the MDAC's operating point is its reset. From the operating point
    # with every switch open, the output common mode of the schematic at tt took three periods to
    # come back within 10 mV of VCMO, and the supply current as long.
    lines += pwl.sources(run.pairs, timing, amplify=plan["amplify"], scale="vdd", sampling_at_start=True)
    lines += pwl.input_sources(run.inputs, timing, amplify=plan["amplify"], common=COMMON)
    lines += [".control", f"set tran_stop = {plan['stop']:.12g}"]
    if "supply" in plan:
        lines.append(f"set supply_stop = {plan['supply']['end']:.12g}")
    if devices:
        nodes = [f"v({node})" for node in waveforms.device_nodes(devices)]
        rows = [" ".join(nodes[start:start + 4]) for start in range(0, len(nodes), 4)]
        lines.append("set boot_nodes = ( " + "\n+ ".join(rows) + " )")
    if missing:
        lines.append(f"* boot_nodes is not set: {missing}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def record(plan):
    """What the post script needs, as JSON-ready values."""
    kept = {key: value for key, value in plan.items() if key not in ("run", "clocks", "amplify")}
    kept["least_points"] = round(plan["stop"] * LEAST_RATE)
    if "supply" in plan:
        kept["supply"] = dict(plan["supply"], least_points=round(plan["supply"]["end"] * LEAST_RATE))
    return kept


def write(folder):
    """settling.inc, settling.json, gain.inc and gain.json in folder; the paths written."""
    from gatra.checks import waveforms

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Before the bootstrap cell exists there is no MDAC to simulate. The include is still written,
    # so that make goes on, and the settling deck then stops on the unset boot_nodes. Any other
    # fault of the device tables stops the build.
    devices, missing = [], ""
    try:
        devices = waveforms.bootstrap_devices()
    except waveforms.MissingCell as error:
        missing = str(error)
        print(f"settling.inc holds no bootstrap nodes: {missing}")

    measured = ", ".join(map(str, SETTLING.measured))
    benches = (("settling", settling_plan(), f"settling steps of periods {measured}, then again with a "
                                             f"{SETTLED * 1e6:g} us amplify phase", devices, missing),
               ("gain", gain_plan(), "gain: " + ", ".join(f"{path} in periods {first} and {second}"
                                                        for path, (first, second) in PATHS.items()), (), ""))
    written = []
    for name, plan, title, probed, reason in benches:
        (folder / f"{name}.inc").write_text(include_text(plan, title, probed, reason))
        (folder / f"{name}.json").write_text(json.dumps(record(plan), indent=1) + "\n")
        written += [folder / f"{name}.inc", folder / f"{name}.json"]
    return written


def read_record(path, bench):
    """The record that write() left for bench, or ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; `make` writes it")
    try:
        kept = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(kept, dict) or kept.get("bench") != bench:
        raise ModelError(f"{path}: not the record of bench {bench}")
    return kept
