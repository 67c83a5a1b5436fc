import bisect
import dataclasses

import numpy as np

from gatra.model import ModelError

FULL_SCALE = 1.2  # V, differential peak to peak
LEVELS = 9
MID_CODE = (LEVELS - 1) // 2
STEP = FULL_SCALE / (LEVELS - 1)
THRESHOLDS = (np.arange(LEVELS - 1) - (MID_CODE - 0.5)) * STEP  # -0.525 V to 0.525 V


def dac_voltage(codes):
    """Differential DAC voltage of each code, (code - 4) FS/8."""
    return (np.asarray(codes) - MID_CODE) * STEP


@dataclasses.dataclass(frozen=True)
class Conversion:
    samples: np.ndarray  # V, differential
    codes: np.ndarray  # D[n], 0 to 8
    delayed: np.ndarray  # D[n - 1]

    @property
    def pairs(self):
        """(current, delayed) code of every period, as the DAC selection and the PWL writer take them."""
        return [(int(current), int(delayed)) for current, delayed in zip(self.codes, self.delayed)]

    @property
    def error(self):
        """DAC voltage less input, NTF E with NTF = 1 - z^-1."""
        return dac_voltage(self.codes) - self.samples


def convert(samples, initial_code=MID_CODE):
    """Codes of the first-order delta-sigma sub-ADC for input samples (V, differential, within ±FS/2).

    The reference paper ("Highly Linear Noise-Shaped Pipelined ADC Utilizing a Relaxed Accuracy
    Front-End") gives the NSS sub-ADC in Section II only by its NTF, (1 - z^-1)^N with N = 1 here, and
    names the conventional feedforward structure for its first-order sub-ADC in Section IV.C. This is
    that structure: a delaying integrator of input less DAC output, with the input fed forward to the
    quantizer, so STF = 1 and NTF = 1 - z^-1. It is the same loop as error feedback, because the
    integrator holds exactly -E[n-1].

    The quantizer has 8 thresholds at (k - 3.5) FS/8, and the code is the number of thresholds at or
    below its input. The quantizer input stays within ±(FS/2 + FS/16) for inputs within ±FS/2, so it
    never overloads. The integrator starts at zero, and the delayed code of the first sample is
    initial_code (mid scale, which matches an empty waiting CB).
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ModelError(f"input samples must be a non-empty list of voltages, got shape {samples.shape}")
    bad = np.flatnonzero(~np.isfinite(samples))
    if bad.size:
        raise ModelError(f"input sample {bad[0]} is {float(samples[bad[0]])}, not a finite voltage")
    outside = np.flatnonzero(np.abs(samples) > FULL_SCALE / 2)
    if outside.size:
        raise ModelError(f"input sample {outside[0]} is {samples[outside[0]]:g} V, outside "
                         f"±{FULL_SCALE / 2:g} V (FS {FULL_SCALE:g} V differential)")
    initial_code = code("initial_code", initial_code)

    thresholds = THRESHOLDS.tolist()
    codes = []
    integrator = 0.0
    for sample in samples.tolist():
        quantizer_input = sample + integrator
        codes.append(bisect.bisect_right(thresholds, quantizer_input))
        integrator = quantizer_input - (codes[-1] - MID_CODE) * STEP
    codes = np.array(codes)
    delayed = np.concatenate(([initial_code], codes[:-1]))
    return Conversion(samples=samples, codes=codes, delayed=delayed)


def code(name, value):
    """A code of 0 to 8, or ModelError naming it."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be a whole code of 0 to {LEVELS - 1}, got {value!r}")
    if not 0 <= value < LEVELS:
        raise ModelError(f"{name} is {value}, outside 0 to {LEVELS - 1}")
    return int(value)
