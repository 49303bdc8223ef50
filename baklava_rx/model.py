import math
from dataclasses import dataclass, fields

import numpy as np

TRIM_BITS = 6
RESET_CODE = 1 << (TRIM_BITS - 1)
THRESHOLD = 1e-6
RESIDUAL_LIMIT = 0.25e-6


class ParameterError(ValueError):
    pass


def _check(record):
    for field in fields(record):
        value = getattr(record, field.name)
        if isinstance(value, (float, int)) and not math.isfinite(value):
            raise ParameterError(f"{type(record).__name__}.{field.name} is not a number: {value}")


@dataclass
class Amplifier:
    """Small-signal elements of the two-stage Miller amplifier, nodes pd, n1, cc and out."""

    gm1: float
    mirror_pole_hz: float
    g1: float
    c1: float
    gm6: float
    g2: float
    c2: float
    cc: float
    cx: float
    cgd6: float
    cm6: float = 0.0
    cz: float = 0.0

    def __post_init__(self):
        _check(self)
        for name in ("gm1", "gm6", "cc", "mirror_pole_hz"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"Amplifier.{name} must be positive, not {getattr(self, name)}")

    def gain_bandwidth_hz(self):
        return self.gm1 / (2 * math.pi * (self.cc + self.cgd6))

    def second_pole_hz(self):
        miller = self.cc + self.cgd6
        return self.gm6 * miller / (2 * math.pi * (self.c1 * self.c2 + miller * (self.c1 + self.c2)))


@dataclass
class Network:
    """Feedback resistor and capacitor, and what else the photodiode node sees to ground."""

    rf: float
    cf: float
    cin: float
    gin: float = 0.0

    def __post_init__(self):
        _check(self)
        for name in ("rf", "cf", "cin"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"Network.{name} must be positive, not {getattr(self, name)}")

    def feedback_zero_hz(self):
        return 1 / (2 * math.pi * self.rf * self.cf)


@dataclass
class Nulling:
    """Triode Mz, g = beta (Vsg - Vth) at Vds = 0, with Vsg set by the replica stack."""

    beta: float
    vth: float
    gate_drive: float

    def __post_init__(self):
        _check(self)
        if self.beta <= 0:
            raise ParameterError(f"Nulling.beta must be positive, not {self.beta}")
        if self.gate_drive <= self.vth:
            raise ParameterError(
                f"Mz is off: gate drive {self.gate_drive:.3f} V is below its threshold {self.vth:.3f} V"
            )

    def resistance(self):
        return 1 / (self.beta * (self.gate_drive - self.vth))


def compensation_zero_hz(amplifier, rz):
    """Left-half-plane zero of Cc in series with Rz, infinite when Rz = 1/gm6."""
    excess = rz - 1 / amplifier.gm6
    return math.inf if excess <= 0 else 1 / (2 * math.pi * amplifier.cc * excess)


def transimpedance(amplifier, network, rz, frequency):
    """Closed-loop transimpedance out / i(pd) by nodal analysis, 1 A drawn out of pd."""
    a, n = amplifier, network
    frequency = np.atleast_1d(np.asarray(frequency, float))
    result = np.empty(frequency.shape, complex)
    gz = 1 / rz
    for index, f in enumerate(frequency):
        s = 2j * math.pi * f
        pole = 2 * math.pi * a.mirror_pole_hz

        # half the pair current reaches n1 through the mirror pole
        gm1 = a.gm1 * (1 + s / (2 * pole)) / (1 + s / pole)
        yf = 1 / n.rf + s * n.cf
        yz = gz + s * a.cz

        # rows pd, n1, cc, out
        admittance = np.array([
            [n.gin + s * n.cin + yf, 0, 0, -yf],
            [-gm1, a.g1 + s * a.c1 + yz + s * a.cgd6, -yz, -s * a.cgd6],
            [0, -yz, yz + s * (a.cc + a.cx), -s * a.cc],
            [-yf, a.gm6 - s * a.cm6, -s * a.cc, a.g2 + s * (a.c2 + a.cc + a.cgd6) + yf],
        ], complex)
        injected = np.array([-1, 0, 0, 0], complex)
        result[index] = np.linalg.solve(admittance, injected)[3]
    return result


def bandwidth_hz(frequency, response):
    """Last fall of |response| through 3 dB below its first point, interpolated linearly in frequency."""
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    if len(frequency) < 2 or len(frequency) != len(level) or not np.all(np.isfinite(level)):
        raise ParameterError("response is too short or holds a value that is not a number")
    edge = level[0] - 3
    falls = np.nonzero((level[:-1] >= edge) & (level[1:] < edge))[0]
    if len(falls) == 0:
        raise ParameterError("response never falls 3 dB below its first point")
    k = falls[-1]
    return frequency[k] + (edge - level[k]) * (frequency[k + 1] - frequency[k]) / (level[k + 1] - level[k])


def model_bandwidth_hz(amplifier, network, rz, start=1e4, stop=1e9, points_per_decade=200):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequency = np.logspace(math.log10(start), math.log10(stop), count)
    return bandwidth_hz(frequency, transimpedance(amplifier, network, rz, frequency))


@dataclass
class Dac:
    """Bit currents drawn out of pd when steered there, the half-unit cell and the fixed source into pd."""

    bits: tuple
    half: float
    source: float

    def __post_init__(self):
        self.bits = tuple(float(value) for value in self.bits)
        if len(self.bits) != TRIM_BITS:
            raise ParameterError(f"Dac needs {TRIM_BITS} bit currents, not {len(self.bits)}")
        _check(self)
        if not all(math.isfinite(value) and value > 0 for value in self.bits):
            raise ParameterError(f"Dac bit currents must be positive numbers: {self.bits}")

    @classmethod
    def ideal(cls, unit=0.2e-6):
        return cls(tuple(unit * 2**bit for bit in range(TRIM_BITS)), unit / 2, unit * RESET_CODE)

    def current(self, code, half=False):
        if not 0 <= code < 2**TRIM_BITS:
            raise ParameterError(f"trim code {code} is outside 0 to {2**TRIM_BITS - 1}")
        sunk = sum(value for bit, value in enumerate(self.bits) if code >> bit & 1)
        return sunk + (self.half if half else 0.0) - self.source


def search(offset, dac, noise=0.0, rng=None):
    """rx_cal's search on the zero tap, MSB first: a bit stays set when the decision is 0."""
    code = RESET_CODE
    for bit in reversed(range(TRIM_BITS)):
        level = dac.current(code) + offset
        if noise:
            level += noise * rng.standard_normal()
        if level > 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def residual(code, offset, dac, step):
    """Decision threshold after calibration (half cell on, threshold tap) less the nominal 1 uA."""
    return step - dac.current(code, half=True) - offset - THRESHOLD


@dataclass
class Spread:
    mean: float
    sigma: float

    def __post_init__(self):
        _check(self)
        if self.sigma < 0:
            raise ParameterError(f"a spread cannot be negative: {self.sigma}")

    @classmethod
    def of(cls, samples):
        samples = np.asarray(samples, float)
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise ParameterError("a spread needs at least two samples, all numbers")
        return cls(float(samples.mean()), float(samples.std(ddof=1)))

    def draw(self, rng):
        return self.mean + self.sigma * rng.standard_normal()


@dataclass
class Channel:
    """Spreads of the terms that calibration sees, currents input-referred in A.

    The DAC's unit current is drawn once for each draw, and its bits, half cell and fixed
    source are drawn as weights in units, because all of them follow one reference.
    """

    unit: Spread
    bits: list
    half: Spread
    source: Spread
    step: Spread
    amplifier_offset: Spread
    comparator_offset: Spread
    dark: float
    decision_noise: float

    def __post_init__(self):
        if len(self.bits) != TRIM_BITS:
            raise ParameterError(f"Channel needs {TRIM_BITS} bit spreads, not {len(self.bits)}")
        _check(self)
        if self.decision_noise < 0:
            raise ParameterError("decision noise cannot be negative")

    def draw(self, rng):
        unit = self.unit.draw(rng)
        dac = Dac(
            tuple(unit * bit.draw(rng) for bit in self.bits),
            unit * self.half.draw(rng),
            unit * self.source.draw(rng),
        )
        offset = self.dark + self.amplifier_offset.draw(rng) + self.comparator_offset.draw(rng)
        return dac, offset, self.step.draw(rng)


def calibration_record(channel, draws=500, seed=1):
    """Residual threshold error of each draw, and the share of draws within the limit in %."""
    rng = np.random.default_rng(seed)
    residuals = np.empty(draws)
    codes = np.empty(draws, int)
    for index in range(draws):
        dac, offset, step = channel.draw(rng)
        codes[index] = search(offset, dac, channel.decision_noise, rng)
        residuals[index] = residual(codes[index], offset, dac, step)
    share = 100.0 * np.count_nonzero(np.abs(residuals) <= RESIDUAL_LIMIT) / draws
    return residuals, codes, share
