import dataclasses
import importlib.util
import os
import re
from pathlib import Path

import numpy as np

from gatra.model.subadc import FULL_SCALE
from gatra.primitives.mos import MODELS

# Every terminal pair of an sg13_lv device is held to the VGS maximum of the SG13G2 Process
# Specification, Rev. 1.2, Sections 2.1 and 2.2 (1.65 V at 125 C).
DEVICE_LIMIT = 1.65  # V
# Gate drive at both channel ends that exempts gate to bulk: the largest of the bootstrap bench's inverted_v
# over our corners (the kit's threshold with 0.9 V of source-to-bulk bias plus 50 mV), 0.661 V at ss_cold.
INVERSION = 0.665  # V
PRINTED = 5e-9  # relative resolution of the numbers that wrdata writes
PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("D", "B"), ("S", "B"), ("G", "B"))
MOS_TERMINALS = {"D", "G", "S", "B"}
THIN_OXIDE = tuple(kind for kind, model in MODELS.items() if model.startswith("sg13_lv_"))


class WaveformError(Exception):
    pass


class MissingCell(WaveformError):
    pass


# READING

@dataclasses.dataclass(frozen=True)
class Waveforms:
    """Vectors of one ngspice wrdata file (wr_singlescale and wr_vecnames), by their header names."""
    path: Path
    time: np.ndarray
    vectors: dict

    def vector(self, name):
        if name not in self.vectors:
            raise WaveformError(f"{self.path}: no column {name}; columns: {', '.join(self.vectors)}")
        return self.vectors[name]

    def node(self, node):
        """Voltage of a deck node. Node 0 is ground, and a node inside an extracted cell may be written
        in signoff's flat form (xmdac.xboot_ca_p_net for xmdac.xboot_ca_p.net)."""
        if node == "0":
            return np.zeros_like(self.time)
        for name in (f"v({node})", f"v({flat(node)})"):
            if name in self.vectors:
                return self.vectors[name]
        return self.vector(f"v({node})")

    def at(self, values, time):
        """values (one of this file's vectors) at time, by linear interpolation inside the data.

        The ends may be missed by the nine digits that wrdata prints, so a run that stops at 28 us
        still has the value at 28 us plus one rounding step."""
        first, last = self.time[0], self.time[-1]
        slack = PRINTED * max(abs(first), abs(last))
        if not first - slack <= time <= last + slack:
            raise WaveformError(f"{self.path}: time {time:.6g} s lies outside the data, "
                                f"{first:.6g} s to {last:.6g} s")
        return float(np.interp(time, self.time, values))


def flat(node):
    """The name that signoff gives a node below an instance of an extracted cell."""
    return re.sub(r"^(x[^.]*\.)((?:x[\w\[\]]*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), node)


def read(path, names=(), least_points=2, scale="time"):
    """The file's vectors; a missing file or column, a garbled or non-finite number, a row of another
    width, time that runs backwards or fewer than least_points rows fails.

    The first column is the scale, which an AC or noise sweep names frequency; it is kept as time."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file; did the deck's wrdata run?")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the file is empty")
    header = lines[0].split()
    if header[0] != scale or len(header) < 2:
        raise WaveformError(f"{path}: the first line must name the columns, {scale} first "
                            f"(set wr_singlescale and wr_vecnames); it reads {lines[0][:80]!r}")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: a column is named twice in {' '.join(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}; columns: {', '.join(header[1:])}")

    rows = lines[1:]
    if len(rows) < least_points:
        raise WaveformError(f"{path}: {len(rows)} points, fewer than the {least_points} needed")
    for number, row in enumerate(rows, start=2):
        if len(row.split()) != len(header):
            raise WaveformError(f"{path}: line {number} holds {len(row.split())} values, not {len(header)}")
    try:
        table = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), len(header))
    except ValueError:
        bad = next(word for row in rows for word in row.split() if not _is_number(word))
        raise WaveformError(f"{path}: garbled number {bad!r}") from None
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise WaveformError(f"{path}: {header[column]} is {table[row, column]} on line {row + 2}")

    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path}: {scale} does not run forward")
    return Waveforms(path, time, {name: table[:, index] for index, name in enumerate(header) if index})


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# OUTPUT

def differential(waveforms, time):
    return waveforms.at(waveforms.vector("v(outp)") - waveforms.vector("v(outn)"), time)


@dataclasses.dataclass(frozen=True)
class Step:
    period: int
    residue: float  # V, the model's
    end: float  # V at the end of the ordinary amplify phase
    settled: float  # V at the end of the stretched one

    @property
    def error_pct_fs(self):
        return abs(self.end - self.settled) / FULL_SCALE * 100


def settling_steps(waveforms, steps):
    """Step of each {period, residue, t_end, t_settled} record, read from OUTP - OUTN."""
    return [Step(step["period"], step["residue"], differential(waveforms, step["t_end"]),
                 differential(waveforms, step["t_settled"])) for step in steps]


def worst_step(measured):
    if not measured:
        raise WaveformError("no settling step to judge")
    return max(measured, key=lambda step: step.error_pct_fs)


def unreached(measured, tolerance):
    """Steps whose settled output lies further than tolerance (a fraction of the step) from the model's
    residue, so their settling error would not measure the step the bench meant."""
    return [step for step in measured if abs(step.settled - step.residue) > tolerance * abs(step.residue)]


def cm_error_mv(waveforms, times):
    """Largest |(OUTP + OUTN)/2 - VCMO| over times, in mV, and the time where it is largest."""
    if not times:
        raise WaveformError("no amplify end to judge")
    common = 0.5 * (waveforms.vector("v(outp)") + waveforms.vector("v(outn)")) - waveforms.vector("v(vcmo)")
    errors = [abs(waveforms.at(common, time)) * 1000 for time in times]
    worst = int(np.argmax(errors))
    return errors[worst], times[worst]


# GAIN

def path_gain(waveforms, first, second):
    """Gain of a path against its ideal, from the two residues of {residue, t_end} records, so that
    an offset common to both cancels; 1 is exact."""
    expected = first["residue"] - second["residue"]
    if expected == 0:
        raise WaveformError(f"residues of equal model value {first['residue']:g} V give no gain")
    measured = differential(waveforms, first["t_end"]) - differential(waveforms, second["t_end"])
    return measured / expected


def gain_error_pct(ratios):
    """Largest |gain/G - 1| over the paths, in percent."""
    if not ratios:
        raise WaveformError("no gain path to judge")
    return max(abs(ratio - 1) for ratio in ratios.values()) * 100


def supply_ua(waveforms, start, end, source="vdd"):
    """Current delivered by the voltage source over start to end, averaged, in uA."""
    if not end > start:
        raise WaveformError(f"supply window {start:g} s to {end:g} s is empty")
    current = -waveforms.vector(f"i({source})")
    inside = (waveforms.time > start) & (waveforms.time < end)
    times = np.concatenate(([start], waveforms.time[inside], [end]))
    values = np.concatenate(([waveforms.at(current, start)], current[inside], [waveforms.at(current, end)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start) * 1e6)


# DEVICE VOLTAGES

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos or pmos
    nodes: dict  # terminal D, G, S, B to a deck node, "0" for ground


@dataclasses.dataclass(frozen=True)
class Stress:
    device: str
    pair: str
    volts: float
    time: float

    def line(self):
        return (f"device {self.device}: largest counted pair {self.pair} {self.volts:.4f} V "
                f"at {self.time * 1e6:.4f} us")


def stress(waveforms, device, threshold=INVERSION):
    """The device's largest terminal-pair voltage over the run. Gate to bulk is left out wherever the
    channel is inverted at both ends (VGS and VGD of at least threshold, VSG and VDG for a PMOS)."""
    if device.kind not in THIN_OXIDE:
        raise WaveformError(f"device {device.name} is of kind {device.kind!r}, not one of {', '.join(THIN_OXIDE)}")
    if set(device.nodes) != MOS_TERMINALS:
        raise WaveformError(f"device {device.name} has terminals {sorted(device.nodes)}, not D, G, S and B")
    volts = {terminal: waveforms.node(node) for terminal, node in device.nodes.items()}
    polarity = 1 if device.kind == "nmos" else -1
    inverted = ((polarity * (volts["G"] - volts["S"]) >= threshold)
                & (polarity * (volts["G"] - volts["D"]) >= threshold))

    worst = None
    for first, second in PAIRS:
        across = np.abs(volts[first] - volts[second])
        if (first, second) == ("G", "B"):
            across = np.where(inverted, 0.0, across)
        index = int(np.argmax(across))
        if worst is None or across[index] > worst.volts:
            worst = Stress(device.name, f"{first}-{second}", float(across[index]), float(waveforms.time[index]))
    return worst


def stresses(waveforms, devices, threshold=INVERSION):
    if not devices:
        raise WaveformError("no device to judge")
    return [stress(waveforms, device, threshold) for device in devices]


def worst_stress(found):
    if not found:
        raise WaveformError("no device to judge")
    return max(found, key=lambda one: one.volts)


def over_limit(found, limit=DEVICE_LIMIT):
    return [one for one in found if one.volts > limit]


def deck_node(port):
    """Node of the bench decks on an nss_mdac port: the port's name in lower case, VSS on ground."""
    return "0" if port == "VSS" else port.lower()


def bootstrap_devices():
    """Every MOS device of every bootstrap circuit in nss_mdac, with its terminals as deck nodes.

    Devices and nets come from gatra.blocks.bootstrap.DEVICES, and the instances (boot_...) and
    their pins from gatra.blocks.nss_mdac.DEVICES. A net on a pin of the instance is the MDAC net on
    that pin (a deck node when that net is a port of the MDAC), and any other net lies inside the
    instance. Thick-oxide devices are left out."""
    if importlib.util.find_spec("gatra.blocks.bootstrap") is None:
        raise MissingCell("gatra.blocks.bootstrap does not exist, so the bootstrap devices are unknown")
    from gatra.blocks import bootstrap, nss_mdac

    instances = {name: pins for name, (_, _, pins) in nss_mdac.DEVICES.items() if name.startswith("boot_")}
    if not instances:
        raise WaveformError("nss_mdac holds no bootstrap instance (boot_...)")
    for name, pins in instances.items():
        if set(pins) != set(bootstrap.PORTS):
            raise WaveformError(f"nss_mdac's {name} has pins {sorted(pins)}, not the bootstrap ports "
                                f"{', '.join(bootstrap.PORTS)}")

    devices = []
    for instance, pins in instances.items():
        def node(net):
            if net in pins:
                outer = pins[net]
                return deck_node(outer) if outer in nss_mdac.PORTS else f"xmdac.{outer.lower()}"
            return f"xmdac.x{instance.lower()}.{net.lower()}"

        for name, (_, arguments, terminals) in bootstrap.DEVICES.items():
            if "G" not in terminals:
                continue  # capacitors and resistors
            kind = arguments.get("kind")
            if set(terminals) != MOS_TERMINALS or kind not in MODELS:
                raise WaveformError(f"bootstrap device {name} has terminals {sorted(terminals)} and kind "
                                    f"{kind!r}; the check knows only MOS kinds {', '.join(MODELS)}")
            if kind not in THIN_OXIDE:
                continue  # thick oxide, outside this limit
            devices.append(Device(f"{instance}/{name}", kind,
                                  {terminal: node(net) for terminal, net in terminals.items()}))
    if not devices:
        raise WaveformError("gatra.blocks.bootstrap.DEVICES holds no thin-oxide MOS device")
    return devices


def device_nodes(devices):
    """Every node that the device check reads, once, ground left out."""
    return list(dict.fromkeys(node for device in devices for node in device.nodes.values() if node != "0"))


def run_folder(argv):
    """The run folder of a post script: its first argument, or signoff's SIGNOFF_DIR."""
    if argv:
        return Path(argv[0])
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveformError("give the run folder, or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"])
