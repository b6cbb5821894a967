# ----------------------------------------------------------------------------
#  channel.py   model of the channel's errors and noise
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

BITS           = 10
PHOTOELECTRON  = 0.16e-12
FULL_SCALE     = 16e-12
DIVIDER        = 16
TRIM_CODE      = 1000

# MIM matching of the kit, 0.47 % for 1 um2, and the DAC unit of 2 x 2 um
MIM_MATCH      = 0.0047
DAC_UNIT_AREA  = 4.0
DAC_UNITS      = np.array([0.5, 1, 2, 4, 8, 16, 32, 64, 128, 256])


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Every figure that the model takes from the block runs of one corner."""

    # front end, code 0, into a virtual ground
    charges:           np.ndarray     # anode charge of each pulse, C
    front_gain:        np.ndarray     # collected charge against charge/16
    mirror_ratio:      np.ndarray     # gain of codes 0..15 against code 0, static
    mirror_idle:       float          # mirror's idle current at code 0, A
    cancel:            float          # cancel sink, A (negative: it sinks)
    window:            float          # release to sample, s

    # integrator into the DAC: charge at the summing node against top - vhold
    sum_charges:       np.ndarray
    sampled:           np.ndarray

    # DAC and comparator
    weights:           np.ndarray     # top-plate step of bits 0..9 at vref_run, V
    vref_run:          float
    offset:            float          # top - vhold at which cmp turns high, V

    # noise, rms
    front_noise:       float = 0.0    # charge at the anode, C
    integrator_noise:  float = 0.0    # charge at the anode, C
    comparator_noise:  float = 0.0    # V at the comparator input

    def check(self):
        arrays = (self.charges, self.front_gain, self.mirror_ratio, self.sum_charges, self.sampled, self.weights)
        scalars = (self.mirror_idle, self.cancel, self.window, self.vref_run, self.offset,
                   self.front_noise, self.integrator_noise, self.comparator_noise)
        if not all(np.all(np.isfinite(np.asarray(value, float))) for value in (*arrays, *scalars)):
            raise ModelError("a parameter is not a finite number")
        if len(self.charges) != len(self.front_gain) or len(self.charges) < 2:
            raise ModelError("front-end gains do not match their charges")
        if np.any(np.diff(self.charges) <= 0):
            raise ModelError("front-end charges are not rising")
        if len(self.mirror_ratio) != 16:
            raise ModelError(f"{len(self.mirror_ratio)} mirror ratios, expected 16")
        if len(self.sum_charges) != len(self.sampled) or len(self.sum_charges) < 2:
            raise ModelError("integrator levels do not match their charges")
        if len(self.weights) != BITS:
            raise ModelError(f"{len(self.weights)} DAC weights, expected {BITS}")
        if np.any(self.weights <= 0) or self.vref_run <= 0 or self.window <= 0:
            raise ModelError("a DAC weight, vref or the window is not positive")
        return self


# ============================================================================
#  Front end
# ============================================================================

def front_gain(parameters, charge):
    """Collected charge against charge/16 at code 0, interpolated in log charge."""
    charge = np.clip(np.asarray(charge, float), parameters.charges[0], parameters.charges[-1])
    return np.interp(np.log(charge), np.log(parameters.charges), parameters.front_gain)


def idle_current(parameters, code=0):
    """The mirror's idle current scales with the code and its cancel does not."""
    return parameters.mirror_idle * parameters.mirror_ratio[code] + parameters.cancel


def summing_charge(parameters, charge, code=0):
    charge = np.asarray(charge, float)
    signal = front_gain(parameters, np.maximum(charge, parameters.charges[0])) * charge / DIVIDER
    return signal * parameters.mirror_ratio[code] + idle_current(parameters, code) * parameters.window


# ============================================================================
#  Integrator and sampling
# ============================================================================

def integrator_curve(parameters):
    """Sampled level (top - vhold) as a polynomial in the summing-node charge:
    offset, gain 1/C_INT and swing terms, through the measured levels."""
    degree = min(3, len(parameters.sum_charges) - 1)
    scale = 1e-12
    return np.polynomial.Polynomial.fit(parameters.sum_charges / scale, parameters.sampled, degree,
                                        domain=[-1, 1], window=[-1, 1]), scale


def sampled_level(parameters, sum_charge):
    curve, scale = integrator_curve(parameters)
    return curve(np.asarray(sum_charge, float) / scale)


# ============================================================================
#  Successive approximation
# ============================================================================

def convert(level, weights, offset, noise=None):
    """Codes for sampled levels (top - vhold, V). cmp is high, and the trial bit
    is dropped, when the top plate with the kept and trial bits lies above
    vhold plus the comparator's offset."""
    level = np.atleast_1d(np.asarray(level, float))
    kept = np.zeros(level.shape)
    code = np.zeros(level.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = level + kept + weights[bit] - offset
        if noise is not None:
            trial = trial + noise[..., bit]
        keep = trial <= 0
        kept = kept + np.where(keep, weights[bit], 0.0)
        code = code + np.where(keep, 1 << bit, 0)
    return code


def dac_weights(parameters, vref):
    return parameters.weights * vref / parameters.vref_run


def channel_code(parameters, charge, vref, code=0, weights=None, offset=None, noise=None):
    weights = dac_weights(parameters, vref) if weights is None else weights
    offset = parameters.offset if offset is None else offset
    level = sampled_level(parameters, summing_charge(parameters, charge, code))
    return convert(level, weights, offset, noise)


# ============================================================================
#  Trim and linearity
# ============================================================================

def trim_vref(parameters, code=0, target=TRIM_CODE, charge=FULL_SCALE):
    """vref at the middle of the range that converts the full-scale charge to the target code."""
    def reading(vref):
        return int(channel_code(parameters, charge, vref, code)[0])

    low, high = 0.05, 2.0
    if not reading(high) < target <= reading(low):
        raise ModelError(f"no vref from {low} to {high} V gives code {target} at {charge * 1e12:g} pC")

    def edge(wanted):
        """Lowest vref whose code is at most wanted."""
        lo, hi = low, high
        for _ in range(60):
            middle = (lo + hi) / 2
            if reading(middle) <= wanted:
                hi = middle
            else:
                lo = middle
        return hi

    first, last = edge(target), edge(target - 1)
    if reading(first) != target:
        raise ModelError(f"code {target} is missing at {charge * 1e12:g} pC")
    return (first + last) / 2


def transitions(charges, codes):
    """Charge at which each code is first reached, for codes in the range."""
    codes = np.asarray(codes)
    if np.any(np.diff(codes) < 0):
        raise ModelError("codes fall with rising charge")
    found = {}
    for index in np.nonzero(np.diff(codes) > 0)[0]:
        for code in range(codes[index] + 1, codes[index + 1] + 1):
            found[code] = (charges[index] + charges[index + 1]) / 2
    return np.array(sorted(found)), np.array([found[code] for code in sorted(found)])


def integral_nonlinearity(charges, codes):
    """Worst distance of the code transitions from their least-squares line, in LSB."""
    steps, levels = transitions(charges, codes)
    if len(steps) < 3:
        raise ModelError("fewer than three code transitions in the range")
    slope, intercept = np.polyfit(levels, steps, 1)
    return float(np.max(np.abs(steps - (slope * levels + intercept))))


def charge_grid(low=PHOTOELECTRON, high=FULL_SCALE, points=40000):
    return np.linspace(low, high, points)


def channel_inl(parameters, code=0, vref=None):
    vref = trim_vref(parameters, code) if vref is None else vref
    charges = charge_grid(high=FULL_SCALE / (1 + code / 6))
    return integral_nonlinearity(charges, channel_code(parameters, charges, vref, code)), vref


# ============================================================================
#  Noise and mismatch
# ============================================================================

def input_noise(parameters, vref, code=0):
    """rms code noise before quantization: front end, integrator and comparator."""
    step = np.mean(dac_weights(parameters, vref)[1:] / (1 << np.arange(1, BITS)))
    curve, scale = integrator_curve(parameters)
    volts_per_coulomb = abs(curve.deriv()(0.5)) / scale
    gain = front_gain(parameters, FULL_SCALE / 2) * parameters.mirror_ratio[code] / DIVIDER
    charge = math.hypot(parameters.front_noise, parameters.integrator_noise)
    return math.hypot(charge * gain * volts_per_coulomb, parameters.comparator_noise) / step


def mismatch_sample(parameters, vref, generator, mirror_unit, idle_sigma, offset_sigma):
    """One mismatch draw: DAC units (kit MIM matching), mirror units, idle and offset."""
    unit_sigma = MIM_MATCH / math.sqrt(DAC_UNIT_AREA)
    weights = dac_weights(parameters, vref) * (1 + unit_sigma / np.sqrt(DAC_UNITS) * generator.standard_normal(BITS))

    # 96 input units, 6 fixed and 1, 2, 4, 8 switched output units
    input_error = mirror_unit / math.sqrt(96) * generator.standard_normal()
    fixed_error = mirror_unit / math.sqrt(6) * generator.standard_normal()
    bit_errors = mirror_unit / np.sqrt([1, 2, 4, 8]) * generator.standard_normal(4)
    units = np.array([1, 2, 4, 8])
    codes = np.arange(16)
    switched = np.array([np.sum(units * ((code >> np.arange(4)) & 1) * (1 + bit_errors)) for code in codes])
    ratio = (6 * (1 + fixed_error) + switched) / 6 / (1 + input_error)
    nominal = parameters.mirror_ratio / ((6 + codes) / 6)

    sample = dataclasses.replace(parameters, mirror_ratio=ratio * nominal,
                                 cancel=parameters.cancel + idle_sigma * generator.standard_normal())
    return sample, weights, parameters.offset + offset_sigma * generator.standard_normal()
