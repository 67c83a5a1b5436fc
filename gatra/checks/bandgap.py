import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np

from gatra.blocks import capacitors
from gatra.checks.waveforms import WaveformError
from gatra.model.subadc import FULL_SCALE
from gatra.sizing.nss import ARCHITECTURE, BETA

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "bandgap.limits.toml"

# DAC MODEL
DAC_ARRAY = capacitors.farads("CDAC")  # F, the eight units of one side
TOP_PLATE_KICK = BETA * FULL_SCALE / 2  # V, where a top plate starts in the amplify phase
OTA_TAU = 41e-9  # s, the OTA's time constant at ss_hot
CHARGE_TOLERANCE = 0.02  # of C VREF, for the charge of a whole phase
SLOW_TOLERANCE = 0.1  # of the hand figure, for the top plates' slow draw
REFERENCE_LEAD = 10e-9  # s before the first P1E rising, 7.5 ns ahead of the first DAC edge
SETTLED_LIMIT = 3e-6  # V, a tenth of the load error row at 0.6 V, over STEADY_SPAN before the DAC starts

# SAMPLING
SIGNAL_BAND = ARCHITECTURE.sample_rate / (2 * ARCHITECTURE.osr)  # Hz
NYQUIST = ARCHITECTURE.sample_rate / 2
LOWEST = 1.0  # Hz, where the noise integral starts

# STARTUP
SETTLE_BAND = 0.01  # of the final VREF
STEADY_SPAN = 5e-6  # s at the end of the run over which VREF must hold still
STEADY_TOLERANCE = 1e-3  # of the final VREF, over STEADY_SPAN
# Line and tempco figures rest on changes of about a millivolt, so VREF must hold far stiller there.
FINE_LIMIT = 20e-6  # V over STEADY_SPAN

TEMPCO_RANGE = (-40.0, 125.0)  # C
HALF = 0.5  # of the marker level, where an edge is read


def vref_window(path=LIMITS):
    """(min, max) of the vref_value row in the locked limits."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        row = next(row for row in rows if row["name"] == "vref_value")
        return float(row["min"]), float(row["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise WaveformError(f"{path}: no vref_value row with min and max ({error})") from None


def outside(vref, window, where):
    """A sentence saying why a VREF outside window stops the figure, or None when it lies inside. A core
    that latched low and one that started far off both end here."""
    low, high = window
    if low <= vref <= high:
        return None
    return f"VREF {where} is {vref:.4f} V, outside the vref_value window of {low:g} V to {high:g} V"


def operating_point(path, name="v(vref)"):
    """One value of the single row that wrdata writes after op; a missing file, column or garbled
    number fails."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file; did the deck's op run?")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise WaveformError(f"{path}: expected a header and one row of values")
    if name not in lines[0]:
        raise WaveformError(f"{path}: no column {name}; columns: {', '.join(lines[0])}")
    word = lines[1][lines[0].index(name)]
    try:
        value = float(word)
    except ValueError:
        raise WaveformError(f"{path}: garbled number {word!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}: {name} is {value}")
    return value


# EDGES

def crossings(time, values, rising, level=HALF):
    """Times where values cross level upward (rising) or downward, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(data, name, start, end):
    """Integral of one vector of data from start to end, trapezoidal."""
    if not end > start:
        raise WaveformError(f"window {start:g} s to {end:g} s is empty")
    values = data.vector(name)
    inside = (data.time > start) & (data.time < end)
    times = np.concatenate(([start], data.time[inside], [end]))
    points = np.concatenate(([data.at(values, start)], values[inside], [data.at(values, end)]))
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(times)))


# LOAD ERROR

@dataclasses.dataclass(frozen=True)
class Block:
    """One run of DAC periods of one code pair, read from its markers."""
    name: str
    starts: tuple  # s, P1E rising
    sample_ends: tuple  # s, P1E falling
    kick_ends: tuple  # s, where the top plates start to return
    amplify_ends: tuple  # s, P2 falling


def block(data, name, p1e, p2, kick):
    """The block whose markers are the vectors p1e, p2 and kick of data."""
    starts = crossings(data.time, data.vector(p1e), rising=True)
    sample = crossings(data.time, data.vector(p1e), rising=False)
    kicks = crossings(data.time, data.vector(kick), rising=False)
    amplify = crossings(data.time, data.vector(p2), rising=False)
    if not len(sample):
        raise WaveformError(f"{data.path}: block {name} has no sample phase ({p1e} never falls)")
    if not len(starts) == len(sample) == len(kicks) == len(amplify):
        raise WaveformError(f"{data.path}: block {name} has {len(starts)} sample starts, {len(sample)} sample "
                            f"ends, {len(kicks)} kicks and {len(amplify)} amplify ends")
    order = np.column_stack((starts, sample, kicks, amplify)).ravel()
    if np.any(np.diff(order) <= 0):
        raise WaveformError(f"{data.path}: the edges of block {name} are out of order")
    return Block(name, tuple(starts), tuple(sample), tuple(kicks), tuple(amplify))


def reference_time(blocks):
    """Where the settled VREF is read: just before the first block's first P1E, ahead of its first edge."""
    return min(one.starts[0] for one in blocks) - REFERENCE_LEAD


def settled_vref(data, time, span=STEADY_SPAN, limit=SETTLED_LIMIT, vref="v(vref)"):
    """VREF at time, where it must have held within limit over the span before."""
    if time - span < data.time[0]:
        raise WaveformError(f"the DAC starts at {time * 1e6:.3f} us, less than {span * 1e6:g} us into the run")
    values = data.vector(vref)
    window = (data.time >= time - span) & (data.time <= time)
    reason = unsteady(data.time[window], values[window], span, limit)
    if reason:
        raise WaveformError(f"before the DAC starts, {reason}")
    settled = data.at(values, time)
    if settled <= 0:
        raise WaveformError(f"settled VREF is {settled:g} V")
    return settled


@dataclasses.dataclass(frozen=True)
class PhaseError:
    block: str
    period: int
    phase: str  # sample or amplify
    time: float  # s
    vref: float  # V
    settled: float  # V

    @property
    def error_pct(self):
        return abs(self.vref - self.settled) / self.settled * 100

    def line(self):
        return (f"block {self.block} period {self.period} {self.phase} end at {self.time * 1e6:.4f} us: "
                f"VREF {self.vref:.7f} V against {self.settled:.7f} V settled, {self.error_pct:.5f} %")


def phase_errors(data, blocks, settled, vref="v(vref)"):
    values = data.vector(vref)
    found = []
    for one in blocks:
        for period, (sample, amplify) in enumerate(zip(one.sample_ends, one.amplify_ends), start=1):
            found.append(PhaseError(one.name, period, "sample", sample, data.at(values, sample), settled))
            found.append(PhaseError(one.name, period, "amplify", amplify, data.at(values, amplify), settled))
    return found


def worst(errors, phase):
    chosen = [error for error in errors if error.phase == phase]
    if not chosen:
        raise WaveformError(f"no {phase} end to judge")
    return max(chosen, key=lambda error: error.error_pct)


# CHARGE

@dataclasses.dataclass(frozen=True)
class Charge:
    what: str
    measured: float  # C
    expected: float  # C
    tolerance: float  # of expected

    @property
    def passed(self):
        return abs(self.measured - self.expected) <= self.tolerance * abs(self.expected)

    def line(self):
        return (f"{self.what}: {self.measured * 1e15:.2f} fC drawn, {self.expected * 1e15:.2f} fC by hand"
                + ("" if self.passed else f", off by more than {self.tolerance:.0%}"))


def charges(data, one, settled, current="i(vdac)", vref="v(vref)", array=DAC_ARRAY, kick=TOP_PLATE_KICK,
            tau=OTA_TAU):
    """Charge that the DAC draws from VREF in each phase of the block, against the hand figures.

    Every phase moves one array from VSS to VREF, so it draws array VREF. In the amplify phase the
    rising array's top plate starts kick above VCMI and returns with tau, so from the kick's end to the
    phase end it draws array kick (1 - exp(-t/tau)) on top of array times VREF's own recovery."""
    found = []
    values = data.vector(vref)
    for period in range(len(one.amplify_ends)):
        sample_end, kick_end, amplify_end = one.sample_ends[period], one.kick_ends[period], one.amplify_ends[period]
        label = f"block {one.name} period {period + 1}"
        if period:
            found.append(Charge(f"{label} sample phase", integral(data, current, one.amplify_ends[period - 1],
                                                                   sample_end), array * settled, CHARGE_TOLERANCE))
        found.append(Charge(f"{label} amplify phase", integral(data, current, sample_end, amplify_end),
                            array * settled, CHARGE_TOLERANCE))
        recovery = array * (data.at(values, amplify_end) - data.at(values, kick_end))
        slow = integral(data, current, kick_end, amplify_end) - recovery
        found.append(Charge(f"{label} top plates' return", slow,
                            array * kick * (1 - math.exp(-(amplify_end - kick_end) / tau)), SLOW_TOLERANCE))
    return found


# STARTUP

def ramp_end(time, supply, fraction=0.99999):
    """First time the supply reaches fraction of its final value, the end of a linear ramp within a
    ten-thousandth of its length."""
    final = supply[-1]
    if final <= 0:
        raise WaveformError(f"the supply ends at {final:g} V")
    reached = np.flatnonzero(supply >= fraction * final)
    return float(time[reached[0]])


def unsteady(time, vref, span=STEADY_SPAN, limit=None):
    """A sentence when VREF moves by more than limit (V) over the last span, else None. The limit is
    STEADY_TOLERANCE of the final VREF unless given."""
    if time[-1] - time[0] < 0.99 * span:  # the points of a window may fall just inside it
        raise WaveformError(f"the run lasts {(time[-1] - time[0]) * 1e6:g} us, less than {span * 1e6:g} us")
    if limit is None:
        limit = STEADY_TOLERANCE * abs(vref[-1])
    last = vref[time >= time[-1] - span]
    spread = float(last.max() - last.min())
    if spread > limit:
        return (f"VREF moves by {spread * 1e3:.4f} mV over the last {span * 1e6:g} us, more than "
                f"{limit * 1e3:.4f} mV, so it has not settled")
    return None


def settle_time(time, vref, start, band=SETTLE_BAND):
    """Time from start until VREF stays within band of its final value, 0 if it already is."""
    final = vref[-1]
    away = np.abs(vref - final) > band * abs(final)
    if not away.any():
        return 0.0
    last = int(np.flatnonzero(away)[-1])
    if last + 1 >= len(time):
        raise WaveformError("VREF is outside its band at the last point")
    # where |VREF - final| falls through the band between the last point outside and the next
    error = np.abs(vref[last:last + 2] - final)
    edge = band * abs(final)
    fraction = (error[0] - edge) / (error[0] - error[1])
    leaves = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, float(leaves - start))


# TEMPCO AND LINE

def box_tempco(temperatures, values, span=TEMPCO_RANGE):
    """(max - min) / (mean (Tmax - Tmin)) in ppm/K, over values at temperatures that cover span."""
    temperatures, values = np.asarray(temperatures, dtype=float), np.asarray(values, dtype=float)
    if len(temperatures) != len(values) or len(values) < 3:
        raise WaveformError(f"{len(values)} values at {len(temperatures)} temperatures; the box needs three or more")
    low, high = span
    if not math.isclose(temperatures.min(), low) or not math.isclose(temperatures.max(), high):
        raise WaveformError(f"the temperatures run from {temperatures.min():g} C to {temperatures.max():g} C, "
                            f"not {low:g} C to {high:g} C")
    return float((values.max() - values.min()) / (values.mean() * (high - low)) * 1e6)


def plateau(time, supply, level, tolerance=1e-4):
    """(first, last) time of the last stretch over which the supply holds level within tolerance."""
    held = np.abs(supply - level) <= tolerance
    if not held.any():
        raise WaveformError(f"the supply never holds {level:g} V")
    last = int(np.flatnonzero(held)[-1])
    first = last
    while first > 0 and held[first - 1]:
        first -= 1
    if first == last:
        raise WaveformError(f"the supply passes {level:g} V without holding it")
    return float(time[first]), float(time[last])


def line_regulation(supplies, values):
    """Largest |dVREF/dVDD| between neighbouring supplies, in mV/V."""
    order = np.argsort(supplies)
    supplies, values = np.asarray(supplies, dtype=float)[order], np.asarray(values, dtype=float)[order]
    if len(supplies) < 2 or np.any(np.diff(supplies) <= 0):
        raise WaveformError(f"line regulation needs two or more distinct supplies, got {supplies.tolist()}")
    return float(np.max(np.abs(np.diff(values) / np.diff(supplies))) * 1e3)


# SPECTRA

@dataclasses.dataclass(frozen=True)
class Tone:
    amplitude: float  # V, peak
    mean: float  # V


def tone(time, values, frequency):
    """Amplitude of the sine at frequency in values, fitted by least squares with an offset and a
    linear drift. time must span whole cycles."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    cycles = (time[-1] - time[0]) * frequency
    if len(time) < 20 or cycles < 1 or abs(cycles - round(cycles)) > 0.01:
        raise WaveformError(f"the fit needs whole cycles of {frequency:g} Hz and 20 points, got {cycles:.3f} "
                            f"cycles in {len(time)} points")
    phase = 2 * np.pi * frequency * (time - time[0])
    basis = np.column_stack((np.ones_like(time), time - time.mean(), np.sin(phase), np.cos(phase)))
    weights = np.gradient(time)  # the solver's steps are uneven
    solution, *_ = np.linalg.lstsq(basis * weights[:, None] ** 0.5, values * weights ** 0.5, rcond=None)
    return Tone(float(math.hypot(solution[2], solution[3])), float(solution[0]))


def power_integral(frequency, power, low, high):
    """Integral of power (V^2/Hz) from low to high, each segment taken as a power law in f."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise WaveformError(f"{low:g} Hz to {high:g} Hz lies outside the sweep, "
                            f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    if np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise WaveformError("the spectrum must rise in frequency and hold positive values")
    points = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    levels = np.exp(np.interp(np.log(points), np.log(frequency), np.log(power)))
    total = 0.0
    for (f1, f2), (p1, p2) in zip(zip(points, points[1:]), zip(levels, levels[1:])):
        slope = math.log(p2 / p1) / math.log(f2 / f1) + 1
        total += p1 * f1 * (math.log(f2 / f1) if abs(slope) < 1e-9 else ((f2 / f1) ** slope - 1) / slope)
    return total


def in_band_noise(frequency, density, band=SIGNAL_BAND, nyquist=NYQUIST, lowest=LOWEST):
    """VREF noise in the signal band in Vrms, from a density in V/sqrt(Hz).

    Sampling folds everything above nyquist into 0 to nyquist, and band/nyquist of it lands in the
    band, so the result is sqrt(P(lowest..band) + band/nyquist P(nyquist..end))."""
    power = np.asarray(density, dtype=float) ** 2
    inside = power_integral(frequency, power, lowest, band)
    folded = power_integral(frequency, power, nyquist, frequency[-1]) * band / nyquist
    return math.sqrt(inside + folded), math.sqrt(inside), math.sqrt(folded)
