import dataclasses
from pathlib import Path

from gatra import kit
from gatra.model import ModelError, checked, dac
from gatra.model.subadc import code
from gatra.sizing import nss

PHASES = ("p1", "p1e", "p2", "p1a", "p1b", "p2a", "p2b")
LINES = tuple(f"d{line}" for line in range(dac.UNITS))  # d0 drives unit 1
NODES = PHASES + LINES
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


# WAVEFORMS

def pulse_points(pulses, clocks):
    """Points of a line that is high from each rise start to each fall end."""
    points = [(0.0, clocks.low)]
    for rise, fall in pulses:
        points += [(rise, clocks.low), (rise + clocks.edge, clocks.high),
                   (fall - clocks.edge, clocks.high), (fall, clocks.low)]
    return points


def step_points(steps, clocks):
    """Points of a line that holds each level from the centre of its step, given as (centre, high)."""
    levels = {True: clocks.high, False: clocks.low}
    first = steps[0][1]
    points = [(0.0, levels[first])]
    previous = first
    for centre, high in steps[1:]:
        if high != previous:
            points += [(centre - clocks.edge / 2, levels[previous]), (centre + clocks.edge / 2, levels[high])]
        previous = high
    return points


def waveforms(pairs, clocks, order="common-centroid"):
    """{node: [(time, voltage), ...]} for every phase and DAC line over clocks.periods periods.

    Period 1 starts at time 0. P1A is the sample phase of odd periods and P1B of even ones, and each
    CB delivers in the amplify phase of the next period, so P2A falls in even periods and P2B in odd
    ones, period 1 included (CB2 then delivers whatever it held at the start). A DAC line is high
    where its unit's bottom plate goes to VREFP (dac.Levels), and it switches at the centre of the
    non-overlap gap before each phase: to the phase-1 levels of a code pair ahead of P1 and to its
    phase-2 levels ahead of P2."""
    if not isinstance(clocks, Clocks):
        raise ModelError(f"clocks must be a Clocks, got {clocks!r}")
    pairs = code_pairs(pairs, clocks.periods)
    half, gap = clocks.period / 2, clocks.nonoverlap

    pulses = {node: [] for node in PHASES}
    steps = {line: [] for line in LINES}
    for index, (current, delayed) in enumerate(pairs):
        start = index * clocks.period
        sample = (start + gap, start + half - gap)
        amplify = (start + half, start + clocks.period)
        pulses["p1"].append(sample)
        pulses["p1e"].append((sample[0], sample[1] - clocks.edge - clocks.early))
        pulses["p2"].append(amplify)
        odd = index % 2 == 0
        pulses["p1a" if odd else "p1b"].append(sample)
        pulses["p2b" if odd else "p2a"].append(amplify)

        selection = dac.levels(current, delayed, order)
        for line, first, second in zip(LINES, selection.phase1, selection.phase2):
            steps[line] += [(start + gap / 2, first == "P"), (start + half - gap / 2, second == "P")]

    end = clocks.periods * clocks.period
    shapes = {node: pulse_points(pulses[node], clocks) for node in PHASES}
    shapes.update({line: step_points(steps[line], clocks) for line in LINES})
    for points in shapes.values():
        if points[-1][0] < end:
            points.append((end, points[-1][1]))
    return shapes


# SPICE

def source(node, points):
    """`v<node> <node> 0 pwl(...)`, broken into continuation lines."""
    values = [f"{time:.12g} {voltage:.12g}" for time, voltage in points]
    rows = [" ".join(values[start:start + POINTS_PER_LINE]) for start in range(0, len(values), POINTS_PER_LINE)]
    return f"v{node} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def sources(pairs, clocks, order="common-centroid"):
    return [source(node, points) for node, points in waveforms(pairs, clocks, order).items()]


def write(path, pairs, clocks, order="common-centroid"):
    """An ngspice include file of every phase and DAC line; nodes are named as in NODES."""
    text = sources(pairs, clocks, order)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* nss_mdac phases and DAC lines, {clocks.periods} periods, {order} selection\n"
                    + "\n".join(text) + "\n")
    return path
