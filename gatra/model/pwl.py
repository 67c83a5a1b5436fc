import dataclasses
from pathlib import Path

from gatra import kit
from gatra.model import ModelError, checked, dac
from gatra.model.subadc import FULL_SCALE, code
from gatra.sizing import nss

PHASES = ("p1", "p1e", "p2", "p1a", "p1b", "p2a", "p2b")
LINES = tuple(f"d{line}" for line in range(dac.UNITS))  # d0 drives unit 1
NODES = PHASES + LINES
INPUTS = ("inp", "inn")
LEVEL_LIMIT = 1.32  # V, the highest supply corner
POINTS_PER_LINE = 6


@dataclasses.dataclass(frozen=True)
class Clocks:
    """Timing and levels of the PWL sources; every field must be given.

    Each gap is measured from the end of one edge to the start of the next, so that both lines are
    fully low through it."""
    period: float = None  # s, sample and amplify phases take half each
    nonoverlap: float = None  # s, from P1 low to P2 rising and from P2 low to P1 rising
    early: float = None  # s, from P1E low to P1 starting to fall
    edge: float = None  # s, rise and fall time of every source
    high: float = None  # V
    low: float = None  # V
    periods: int = None

    def __post_init__(self):
        names = [field.name for field in dataclasses.fields(self)]
        missing = [name for name in names if getattr(self, name) is None]
        if missing:
            raise ModelError(f"missing clock parameter {', '.join(missing)}")

        for name in ("period", "nonoverlap", "early", "edge"):
            checked(nss.positive, name, getattr(self, name))
        if isinstance(self.periods, bool) or not isinstance(self.periods, int) or self.periods < 1:
            raise ModelError(f"periods must be a whole number of 1 or more, got {self.periods!r}")

        high, low = checked(nss.number, "high", self.high), checked(nss.number, "low", self.low)
        if low < 0:
            raise ModelError(f"low level {low:g} V lies below VSS")
        if high > LEVEL_LIMIT:
            raise ModelError(f"high level {high:g} V lies above {LEVEL_LIMIT:g} V, the highest supply corner")
        if low >= high:
            raise ModelError(f"low level {low:g} V must lie below high level {high:g} V")

        # The DAC lines switch inside the non-overlap gaps.
        if self.edge > self.nonoverlap:
            raise ModelError(f"nonoverlap {self.nonoverlap:g} s is shorter than the edge {self.edge:g} s, "
                             f"so the DAC lines cannot switch while P1 and P2 are both low")
        if self.p1e_high <= 0:
            raise ModelError(f"nonoverlap {self.nonoverlap:g} s is too large for the {self.period / 2:g} s "
                             f"sample phase with early {self.early:g} s and edge {self.edge:g} s, "
                             f"which leave P1E high for {self.p1e_high:g} s")

    @property
    def p1e_high(self):
        """Time P1E spends at its high level."""
        return self.period / 2 - 2 * self.nonoverlap - 3 * self.edge - self.early


def clocks_from(table, source="clocks"):
    """Clocks from {parameter: value}; times and levels may be strings such as "500n"."""
    if not isinstance(table, dict):
        raise ModelError(f"{source}: expected a table of clock parameters")
    names = [field.name for field in dataclasses.fields(Clocks)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise ModelError(f"{source}: unknown clock parameter {', '.join(unknown)}")
    values = dict(table)
    for name, value in table.items():
        if isinstance(value, str) and name != "periods":
            try:
                values[name] = kit.parse_value(value)
            except kit.KitError as error:
                raise ModelError(f"{source}: clock parameter {name}: {error}") from None
    try:
        return Clocks(**values)
    except ModelError as error:
        raise ModelError(f"{source}: {error}") from None


# CODES

def code_pairs(pairs, periods):
    """(current, delayed) of every period, from a list of pairs or a subadc.Conversion."""
    pairs = getattr(pairs, "pairs", pairs)
    try:
        pairs = list(pairs)
    except TypeError:
        raise ModelError(f"the code list must be a list of (current, delayed) pairs, got {pairs!r}") from None
    if len(pairs) != periods:
        raise ModelError(f"the code list holds {len(pairs)} pairs, but periods is {periods}")
    checked_pairs = []
    for number, pair in enumerate(pairs, start=1):
        try:
            current, delayed = pair
        except (TypeError, ValueError):
            raise ModelError(f"code pair of period {number} must be (current, delayed), got {pair!r}") from None
        checked_pairs.append((code(f"current code of period {number}", current),
                              code(f"delayed code of period {number}", delayed)))
    return checked_pairs


# SCHEDULE

def amplify_lengths(clocks, amplify=None):
    """Amplify-phase length of every period: half a period, or the length that amplify gives.

    amplify maps a period number (from 1) to a longer amplify phase in seconds. The sample phase
    always keeps half a period, so a stretched period is only longer at its end."""
    if not isinstance(clocks, Clocks):
        raise ModelError(f"clocks must be a Clocks, got {clocks!r}")
    if amplify is None:
        amplify = {}
    if not isinstance(amplify, dict):
        raise ModelError(f"amplify must map period numbers to amplify-phase lengths, got {amplify!r}")
    half = clocks.period / 2
    lengths = [half] * clocks.periods
    for number, length in amplify.items():
        if isinstance(number, bool) or not isinstance(number, int) or not 1 <= number <= clocks.periods:
            raise ModelError(f"stretched period {number!r} is not one of periods 1 to {clocks.periods}")
        length = checked(nss.positive, f"amplify phase of period {number}", length)
        if length < half:
            raise ModelError(f"amplify phase of period {number} is {length:g} s, shorter than the "
                             f"{half:g} s of an ordinary period")
        lengths[number - 1] = length
    return lengths


def schedule(clocks, amplify=None):
    """(start, amplify start, end) of every period; the amplify phase runs to the period's end."""
    half = clocks.period / 2
    times, extra = [], 0.0
    for index, length in enumerate(amplify_lengths(clocks, amplify)):
        # Without stretched periods the times come out exactly as index * period.
        start = index * clocks.period + extra
        extra += length - half
        times.append((start, start + half, (index + 1) * clocks.period + extra))
    return times


def amplify_ends(clocks, amplify=None):
    """End of the amplify phase of every period, period 1 first."""
    return [end for _, _, end in schedule(clocks, amplify)]


# WAVEFORMS

def pulse_points(pulses, clocks):
    """Points of a line that is high from each rise start to each fall end; a first pulse that rises
    at time 0 is high from the start."""
    points = [(0.0, clocks.low)]
    for rise, fall in pulses:
        if rise == 0 and len(points) == 1:
            points = [(0.0, clocks.high)]
        else:
            points += [(rise, clocks.low), (rise + clocks.edge, clocks.high)]
        points += [(fall - clocks.edge, clocks.high), (fall, clocks.low)]
    return points


def held_points(steps, edge):
    """Points of a line that holds each level from the centre of its step, given as (centre, level)."""
    first = steps[0][1]
    points = [(0.0, first)]
    previous = first
    for centre, level in steps[1:]:
        if level != previous:
            points += [(centre - edge / 2, previous), (centre + edge / 2, level)]
        previous = level
    return points


def step_points(steps, clocks):
    """Points of a line that holds each level from the centre of its step, given as (centre, high)."""
    levels = {True: clocks.high, False: clocks.low}
    return held_points([(centre, levels[high]) for centre, high in steps], clocks.edge)


def extended(shapes, end):
    for points in shapes.values():
        if points[-1][0] < end:
            points.append((end, points[-1][1]))
    return shapes


def waveforms(pairs, clocks, order="common-centroid", amplify=None, sampling_at_start=False):
    """{node: [(time, voltage), ...]} for every phase and DAC line over clocks.periods periods.

    Period 1 starts at time 0. P1A is the sample phase of odd periods and P1B of even ones, and each
    CB delivers in the amplify phase of the next period, so P2A falls in even periods and P2B in odd
    ones, period 1 included (CB2 then delivers whatever it held at the start). A DAC line is high
    where its unit's bottom plate goes to VREFP (dac.Levels), and it switches at the centre of the
    non-overlap gap before each phase: to the phase-1 levels of a code pair ahead of P1 and to its
    phase-2 levels ahead of P2. amplify stretches the amplify phase of some periods (amplify_lengths).

    With sampling_at_start, P1, P1E, P1A and P1B are high from time 0, so that the operating point that
    ngspice finds is the reset of period 1 rather than a state with every switch open. P1B takes part
    because CB2 delivers in period 1: left open at the operating point, its bottom plates float to
    wherever leakage puts them, and their common-mode step in P2B moved the output common mode by
    39 mV at the first amplify end at ff_hot."""
    if not isinstance(clocks, Clocks):
        raise ModelError(f"clocks must be a Clocks, got {clocks!r}")
    pairs = code_pairs(pairs, clocks.periods)
    times = schedule(clocks, amplify)
    half, gap = clocks.period / 2, clocks.nonoverlap

    pulses = {node: [] for node in PHASES}
    steps = {line: [] for line in LINES}
    for index, ((current, delayed), (start, middle, end)) in enumerate(zip(pairs, times)):
        sample = (0.0 if sampling_at_start and index == 0 else start + gap, start + half - gap)
        amplify_phase = (middle, end)
        pulses["p1"].append(sample)
        pulses["p1e"].append((sample[0], sample[1] - clocks.edge - clocks.early))
        pulses["p2"].append(amplify_phase)
        odd = index % 2 == 0
        pulses["p1a" if odd else "p1b"].append(sample)
        if sampling_at_start and index == 0:
            pulses["p1b"].append(sample)
        pulses["p2b" if odd else "p2a"].append(amplify_phase)

        selection = dac.levels(current, delayed, order)
        for line, first, second in zip(LINES, selection.phase1, selection.phase2):
            steps[line] += [(start + gap / 2, first == "P"), (middle - gap / 2, second == "P")]

    shapes = {node: pulse_points(pulses[node], clocks) for node in PHASES}
    shapes.update({line: step_points(steps[line], clocks) for line in LINES})
    return extended(shapes, times[-1][2])


def input_waveforms(inputs, clocks, amplify=None, common=0.6):
    """{"inp": points, "inn": points} for a differential input of one voltage a period.

    INP and INN sit at common +- vin/2. Each period's input is held from the centre of the non-overlap
    gap before its P1, the instant the DAC lines take their phase-1 levels, until the same instant of
    the next period, so it is steady over the whole sample phase."""
    if not isinstance(clocks, Clocks):
        raise ModelError(f"clocks must be a Clocks, got {clocks!r}")
    try:
        inputs = list(inputs)
    except TypeError:
        raise ModelError(f"the input list must be a list of voltages, got {inputs!r}") from None
    if len(inputs) != clocks.periods:
        raise ModelError(f"the input list holds {len(inputs)} voltages, but periods is {clocks.periods}")
    common = checked(nss.number, "input common mode", common)
    for number, value in enumerate(inputs, start=1):
        value = checked(nss.number, f"input of period {number}", value)
        if abs(value) > FULL_SCALE / 2:
            raise ModelError(f"input of period {number} is {value:g} V, outside ±{FULL_SCALE / 2:g} V")
    if common - FULL_SCALE / 4 < 0 or common + FULL_SCALE / 4 > LEVEL_LIMIT:
        raise ModelError(f"input common mode {common:g} V leaves the inputs outside 0 V to {LEVEL_LIMIT:g} V")

    times = schedule(clocks, amplify)
    centres = [start + clocks.nonoverlap / 2 for start, _, _ in times]
    shapes = {
        "inp": held_points([(centre, common + value / 2) for centre, value in zip(centres, inputs)], clocks.edge),
        "inn": held_points([(centre, common - value / 2) for centre, value in zip(centres, inputs)], clocks.edge),
    }
    return extended(shapes, times[-1][2])


# SPICE

def level(voltage, scale=None):
    """A source level; with scale, a multiple of that parameter, so 1 is written {scale}."""
    if scale is None:
        return f"{voltage:.12g}"
    if voltage == 0:
        return "0"
    if voltage == 1:
        return f"{{{scale}}}"
    return f"{{{scale}*{voltage:.12g}}}"


def source(node, points, scale=None):
    """`v<node> <node> 0 pwl(...)`, broken into continuation lines."""
    values = [f"{time:.12g} {level(voltage, scale)}" for time, voltage in points]
    rows = [" ".join(values[start:start + POINTS_PER_LINE]) for start in range(0, len(values), POINTS_PER_LINE)]
    return f"v{node} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def sources(pairs, clocks, order="common-centroid", amplify=None, scale=None, sampling_at_start=False):
    """Sources of every phase and DAC line. With scale (a parameter such as vdd) the levels of clocks
    are taken as fractions of that parameter, so one include serves every supply corner."""
    shapes = waveforms(pairs, clocks, order, amplify, sampling_at_start)
    if scale is not None and clocks.high > 1:
        raise ModelError(f"high level {clocks.high:g} is more than the whole of {scale}")
    return [source(node, points, scale) for node, points in shapes.items()]


def input_sources(inputs, clocks, amplify=None, common=0.6):
    return [source(node, points) for node, points in input_waveforms(inputs, clocks, amplify, common).items()]


def write(path, pairs, clocks, order="common-centroid"):
    """An ngspice include file of every phase and DAC line; nodes are named as in NODES."""
    text = sources(pairs, clocks, order)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* nss_mdac phases and DAC lines, {clocks.periods} periods, {order} selection\n"
                    + "\n".join(text) + "\n")
    return path
