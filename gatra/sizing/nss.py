import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.integrate import quad

from gatra import kit
from gatra.blocks import capacitors
from gatra.sizing import cm_loops

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CMIM_MISMATCH = 0.01e-6  # relative sigma times the side of a square unit (1 % um), kit figure
UNITY_TOLERANCE_DB = 1e-6  # rounding of the grid and closed-form peaks, far below any real excess


class SizingError(ValueError):
    pass


# INPUT CHECKS

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, got {value!r}")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise SizingError(f"{name} must be positive, got {value!r}")
    return value


def fraction(name, value):
    value = number(name, value)
    if not 0 < value < 1:
        raise SizingError(f"{name} must lie between 0 and 1, got {value!r}")
    return value


def feedback_factor(value):
    value = number("feedback factor beta", value)
    if not 0 < value <= 1:
        raise SizingError(f"feedback factor beta must lie in (0, 1], got {value!r}")
    return value


def noise_order(value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"order L must be a whole number, got {value!r}")
    if value < 1:
        raise SizingError(f"order L must be 1 or more, got {value}")
    return value


def oversampling(value):
    value = number("OSR", value)
    if value < 1:
        raise SizingError(f"OSR must be 1 or more, got {value!r}")
    return value


# INTER-STAGE GAIN ERROR (EQS. 3 AND 4)

@dataclasses.dataclass(frozen=True)
class GainError:
    """The three terms of eq. 4, each divided by the ideal gain CS/CF."""
    capacitor: float
    finite_gain: float
    settling: float

    @property
    def total(self):
        return self.capacitor + self.finite_gain + self.settling


def gain_error(beta, dc_gain, tau, time, mismatch=0.0):
    """Eq. 4 for an open-loop gain dc_gain (V/V), settling time constant tau over time, and
    mismatch = dC/CS."""
    beta = feedback_factor(beta)
    loop = beta * positive("DC gain A", dc_gain)
    decay = math.exp(-positive("amplify time t", time) / positive("time constant tau", tau))
    closed = loop / (1 + loop)
    return GainError(number("capacitor mismatch dC/CS", mismatch) * closed * (1 - decay),
                     -1 / (1 + loop), -closed * decay)


def from_db(value):
    return 10 ** (number("gain in dB", value) / 20)


def loop_time_constant(crossing):
    """Closed-loop time constant of a single-pole loop that crosses unity at crossing (Hz)."""
    return 1 / (2 * math.pi * positive("loop crossing", crossing))


# SETTLING SUPPRESSION (EQ. 8)

def suppression_printed(order, osr):
    """Eq. 8 as printed, with pi squared."""
    order, osr = noise_order(order), oversampling(osr)
    return (20 * order + 10) * math.log10(osr) - 10 * math.log10(math.pi ** 2 / (2 * order + 1))


def suppression(order, osr):
    """Eq. 8 in the form of eq. 21, with pi to the power 2L."""
    order, osr = noise_order(order), oversampling(osr)
    return (20 * order + 10) * math.log10(osr) - 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1))


def suppression_exact(order, osr):
    """In-band power of a white error shaped by |HF NTF|^2 = sin^2L(w), against the same error
    unshaped over the whole Nyquist band, in dB."""
    order, osr = noise_order(order), oversampling(osr)
    inband, _ = quad(lambda w: math.sin(w) ** (2 * order), 0, math.pi / osr, epsabs=0, epsrel=1e-12)
    return -10 * math.log10(inband / math.pi)


def nepers(decibels):
    return number("suppression in dB", decibels) * math.log(10) / 20


def settling_constants(error):
    """M ln2, the time constants that bring a step to within error (M = log2(1/error) bits)."""
    return math.log(1 / fraction("settling error", error))


def relaxed_constants(error, order, osr):
    """(M ln2 - x), with x the settling suppression of eq. 8 in nepers."""
    constants = settling_constants(error) - nepers(suppression(order, osr))
    if constants <= 0:
        raise SizingError(f"order {order} at OSR {osr} suppresses more than the whole settling "
                          f"requirement of {error:g}, so eq. 8 leaves no bound")
    return constants


# GM BOUND (EQS. 6 AND 7)

def gm_bound(time_constants, capacitance, beta, period):
    """Eq. 7, gm > 2 n C_L / (k Ts), for n time constants within half the period Ts."""
    return (2 * positive("time constants", time_constants) * positive("load C_L", capacitance)
            / (feedback_factor(beta) * positive("period Ts", period)))


def tail_current(gm, gm_over_id):
    """Current of a pair whose devices each give gm at gm_over_id, both sides."""
    return 2 * positive("gm", gm) / positive("gm/Id", gm_over_id)


# FILTER AND NTF (SECTION II.D)

def response(coefficients, ntf_order, frequencies):
    """|HF NTF| with HF = sum a_k z^-k and NTF = (1 - z^-1)^L at frequencies given as fractions of fs."""
    coefficients = [number(f"filter coefficient a{k}", value) for k, value in enumerate(coefficients)]
    if not coefficients:
        raise SizingError("the filter has no coefficients")
    delay = np.exp(-2j * np.pi * np.asarray(frequencies, float))
    filter_ = sum(value * delay ** k for k, value in enumerate(coefficients))
    return np.abs(filter_ * (1 - delay) ** noise_order(ntf_order))


def grid_peak(coefficients, ntf_order=1, points=200001):
    """(peak in dB, frequency as a fraction of fs) of |HF NTF| over 0 to fs/2."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise SizingError(f"the grid needs 3 or more points, got {points!r}")
    frequencies = np.linspace(0, 0.5, points)
    magnitude = response(coefficients, ntf_order, frequencies)
    index = int(np.argmax(magnitude))
    return 20 * math.log10(magnitude[index]), float(frequencies[index])


def first_order_peak(a0, a1):
    """(peak in dB, frequency as a fraction of fs) of |(a0 + a1 z^-1)(1 - z^-1)| in closed form.

    With c = cos(w), |H|^2 = (a0 + a1)^2 + d^2 - 2 d^2 c - 4 a0 a1 c^2 and d = a1 - a0, a parabola in
    c over [-1, 1]."""
    a0, a1 = number("filter coefficient a0", a0), number("filter coefficient a1", a1)
    difference, product = a1 - a0, a0 * a1
    candidates = [(0.0, 1.0), (4 * difference ** 2, -1.0)]
    if product > 0:
        vertex = -difference ** 2 / (4 * product)
        if vertex >= -1:
            candidates.append(((a0 + a1) ** 2 + difference ** 2 + difference ** 4 / (4 * product), vertex))
    power, cosine = max(candidates)
    if power <= 0:
        raise SizingError(f"filter a0 = {a0}, a1 = {a1} gives |HF NTF| = 0 everywhere")
    return 10 * math.log10(power), math.acos(cosine) / (2 * math.pi)


def within_unity(peak_db, tolerance_db=UNITY_TOLERANCE_DB):
    """Section II.D: |HF NTF| must not exceed 0 dB anywhere from 0 to fs/2."""
    return number("peak", peak_db) <= tolerance_db


def mismatch_peaks(sigma, draws, seed):
    """Peaks (dB) of |HF NTF| for HF = 0.5 (1 + z^-1) with each coefficient drawn as 0.5 (1 + sigma n),
    n standard normal, and both scaled so that they sum to 1, since the sum is the stage's gain."""
    sigma = number("coefficient mismatch", sigma)
    if sigma < 0:
        raise SizingError(f"coefficient mismatch must not be negative, got {sigma!r}")
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise SizingError(f"draws must be a whole number of 1 or more, got {draws!r}")
    rng = np.random.default_rng(seed)
    coefficients = 0.5 * (1 + sigma * rng.standard_normal((draws, 2)))
    coefficients /= coefficients.sum(axis=1, keepdims=True)
    return np.array([first_order_peak(a0, a1)[0] for a0, a1 in coefficients])


def band_edge_droop(order, osr):
    """|HF| in dB at the band edge fs/(2 OSR) for HF = ((1 + z^-1)/2)^N."""
    order, osr = noise_order(order), oversampling(osr)
    return 20 * order * math.log10(math.cos(math.pi / (2 * osr)))


def shaped_power(coefficients, ntf_order, points=200001):
    """Mean of |HF NTF|^2 over 0 to fs/2, the residue power against a white error of unit power."""
    frequencies = np.linspace(0, 0.5, points)
    return float(np.trapezoid(response(coefficients, ntf_order, frequencies) ** 2, frequencies) / 0.5)


# SQNR (EQ. 21)

def sqnr(bits, order, osr):
    bits, order, osr = positive("bits M", bits), noise_order(order), oversampling(osr)
    return (6.02 * bits + 1.76 + (20 * order + 10) * math.log10(osr)
            - 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1)))


# CAPACITOR MISMATCH

def unit_side(capacitance):
    """Side of a square cap_cmim of capacitance, from the kit's area and perimeter figures."""
    capacitance = positive("unit capacitance", capacitance)
    area, perimeter = cm_loops.MIM_AREA, 4 * cm_loops.MIM_PERIMETER
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)


def ratio_sigma(unit, numerator, denominator):
    """Relative sigma of (numerator units)/(denominator units) of one side."""
    sigma = CMIM_MISMATCH / unit_side(unit)
    return sigma * math.sqrt(1 / positive("units", numerator) + 1 / positive("units", denominator))


# NOISE

@dataclasses.dataclass(frozen=True)
class Noise:
    """In-band, input-referred, differential noise powers (V^2)."""
    summing: float  # kT/C of the summing node, through CF
    sampling: float  # kT/C of the waiting CB
    ota: float

    @property
    def total(self):
        return self.summing + self.sampling + self.ota

    @property
    def rms(self):
        return math.sqrt(self.total)


def input_noise(c_sample, c_feedback, c_miller, beta, temperature, osr, ota_factor):
    """Noise of one NSS referred to its input, with CA = CB = CS/2, a summing node of CF/beta, and
    an OTA whose input-referred density is 4kT ota_factor/gm1 per side, settling through c_miller.
    Every term is white after sampling, so 1/OSR of it lies in band."""
    c_sample, c_feedback = positive("CS", c_sample), positive("CF", c_feedback)
    c_miller, beta = positive("Cc", c_miller), feedback_factor(beta)
    osr, ota_factor = oversampling(osr), positive("OTA noise factor", ota_factor)
    kelvin = number("temperature", temperature) + KELVIN
    if kelvin <= 0:
        raise SizingError(f"temperature must lie above -273.15 C, got {temperature!r}")
    energy = BOLTZMANN * kelvin
    referred = 2 * (c_feedback / c_sample) ** 2 / osr  # output to input, two sides, in band
    return Noise(summing=referred * energy / (beta * c_feedback),
                 sampling=referred * energy * (c_sample / 2) / c_feedback ** 2,
                 ota=referred * energy * ota_factor / (beta * c_miller))


def signal_rms(full_scale, dbfs):
    """RMS of a sine at dbfs, full_scale being the differential peak-to-peak range."""
    dbfs = number("signal level in dBFS", dbfs)
    if dbfs > 0:
        raise SizingError(f"signal level must not exceed 0 dBFS, got {dbfs!r}")
    return positive("full scale", full_scale) / 2 * 10 ** (dbfs / 20) / math.sqrt(2)


def ratio_db(signal, error):
    return 20 * math.log10(positive("signal", signal) / positive("error", error))


def error_budget(signal, sndr_db):
    """In-band RMS error that leaves sndr_db."""
    return positive("signal", signal) / 10 ** (number("SNDR", sndr_db) / 20)


# STAGE

@dataclasses.dataclass(frozen=True)
class Stage:
    sample_rate: float  # Hz
    amplify_time: float  # s
    osr: float
    order: int  # L of the sub-ADC's NTF
    levels: int  # of the sub-ADC
    gain: float  # G
    c_sample: float  # CS per side, F
    c_dac: float  # F
    c_feedback: float  # F
    c_unit: float  # F
    beta: float
    c_next: float  # next stage's load per side, F
    load: float  # C_L of eq. 7 per side, wiring included, F
    full_scale: float  # differential peak to peak, V
    signal_dbfs: float  # level of the sndr bench's sine
    settling_error: float  # settling row, fraction of FS
    gain_error: float  # gain row, fraction
    dc_gain_db: float  # ota_dc_gain row
    sndr_db: float  # sndr row

    def __post_init__(self):
        for field in dataclasses.fields(self):
            name, value = field.name, getattr(self, field.name)
            if name == "order":
                noise_order(value)
            elif name == "osr":
                oversampling(value)
            elif name == "levels":
                if isinstance(value, bool) or not isinstance(value, int) or value < 2:
                    raise SizingError(f"levels must be a whole number of 2 or more, got {value!r}")
            elif name == "beta":
                feedback_factor(value)
            elif name in ("settling_error", "gain_error"):
                fraction(name, value)
            elif name == "signal_dbfs":
                if number(name, value) > 0:
                    raise SizingError(f"signal_dbfs must not exceed 0 dBFS, got {value!r}")
            else:
                positive(name, value)
        if self.amplify_time > 1 / self.sample_rate:
            raise SizingError(f"amplify_time {self.amplify_time:g} s is longer than the period "
                              f"{1 / self.sample_rate:g} s")
        if not math.isclose(self.c_sample / self.c_feedback, self.gain, rel_tol=1e-9):
            raise SizingError(f"gain G = {self.gain:g} but CS/CF = {self.c_sample / self.c_feedback:g}")

    @property
    def settling_period(self):
        """Ts of eqs. 6 and 7, whose half is the amplify time."""
        return 2 * self.amplify_time

    @property
    def bits(self):
        """M of eq. 6 for the settling row."""
        return math.log2(1 / self.settling_error)

    @property
    def network_load(self):
        """The next stage and CF in series with the summing node, the part of load that the network sets."""
        return self.c_next + self.c_feedback * (1 - self.beta)

    def ratio_mismatch(self, sigmas=3):
        """dC/CS of the differential CS/CF ratio at sigmas, from the kit's cap_cmim mismatch."""
        units = self.c_sample / self.c_unit, self.c_feedback / self.c_unit
        return sigmas * ratio_sigma(self.c_unit, *units) / math.sqrt(2)


# The architecture's OTA section puts the output load at about 600 fF per side: the network of the
# capacitor table, the output sense resistors' bypass caps, the rhigh bodies and wiring.
LOAD = 600e-15
# Below the 0.141 of the capacitors and the pair's input, to leave room for the summing node's switches
# and wiring, which are not built yet.
BETA = 0.13


def architecture():
    """The architecture's stage, its capacitors taken from gatra.blocks.capacitors."""
    network = capacitors.amplify_network()
    return Stage(
        sample_rate=2e6, amplify_time=250e-9, osr=6, order=1, levels=9, gain=4,
        c_sample=network["c_sample"], c_dac=network["c_dac"], c_feedback=network["c_feedback"],
        c_unit=network["c_unit"], beta=BETA, c_next=network["c_load"], load=LOAD,
        full_scale=1.2, signal_dbfs=-1, settling_error=0.0025, gain_error=0.02, dc_gain_db=54, sndr_db=66)


ARCHITECTURE = architecture()

COUNTS = ("order", "levels")


def stage_from(values, source="stage"):
    """A Stage from {parameter: value}; capacitances and times may be strings such as "800f"."""
    if not isinstance(values, dict):
        raise SizingError(f"{source}: expected a table of parameters")
    names = [field.name for field in dataclasses.fields(Stage)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{source}: missing parameter {', '.join(missing)}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise SizingError(f"{source}: unknown parameter {', '.join(unknown)}")
    parsed = {}
    for name in names:
        value = values[name]
        if isinstance(value, str) and name not in COUNTS:
            try:
                value = kit.parse_value(value)
            except kit.KitError as error:
                raise SizingError(f"{source}: parameter {name}: {error}") from None
        parsed[name] = value
    try:
        return Stage(**parsed)
    except SizingError as error:
        raise SizingError(f"{source}: {error}") from None


def load_stage(path):
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read stage file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"stage file {path} is not valid TOML: {error}") from None
    return stage_from(values, f"stage file {path}")
