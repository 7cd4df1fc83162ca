# ----------------------------------------------------------------------------
# model.py: behavioural model of the hoomax channel
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

FULL_SCALE = 20e-6
SWEEP_STEP = 10e-9


class ModelError(ValueError):
    """Parameters or a waveform that the model cannot take."""


# ============================================================================
# Input block: regulated cascodes, Idc sinks and fold mirror
# ============================================================================

@dataclass(frozen=True)
class InputBlock:
    """Branch currents I1 into A and I2 into B against the CT source current x."""

    i1_dc:          float
    i2_dc:          float
    gain_1:         float
    gain_2:         float
    pole_hz:        float = math.inf
    noise_white:    float = 0.0
    flicker_corner: float = 0.0

    def branches(self, x):
        """I1 = I1dc - a1 x,  I2 = I2dc + a2 x."""
        x = np.asarray(x, dtype=float)
        return self.i1_dc - self.gain_1 * x, self.i2_dc + self.gain_2 * x


def difference(i1, i2):
    """d = (I2 - I1) / 2, the half difference that the core rectifies."""
    return 0.5 * (np.asarray(i2) - np.asarray(i1))


# ============================================================================
# Core: min-max selector and output mirror
# ============================================================================

@dataclass(frozen=True)
class Core:
    """IOUT against the half difference d of the branch currents, at the IOUT voltage v_ref."""

    g_pos:           float
    g_neg:           float
    i_zero:          float
    crossover_depth: float
    crossover_width: float
    handover_width:  float
    go_0:            float
    go_1:            float
    go_2:            float
    v_ref:           float
    pole_hz:         float = math.inf
    noise_white:     float = 0.0
    flicker_corner:  float = 0.0

    def output(self, d):
        """IOUT(d) = Izero + g(d) s(d) + crossover(s(d))."""
        d = np.asarray(d, dtype=float)
        s = handover(d, self.handover_width)
        return (
            self.i_zero
            + half_wave(d, s, self.g_pos, self.g_neg)
            + crossover(s, self.crossover_depth, self.crossover_width)
        )

    def conductance(self, d):
        """go(d) = go0 + go1 |d| + go2 d^2."""
        magnitude = np.abs(np.asarray(d, dtype=float))
        return self.go_0 + self.go_1 * magnitude + self.go_2 * magnitude**2

    def at_voltage(self, d, voltage):
        """IOUT(d, V) = IOUT(d) - go(d) (V - Vref)."""
        return self.output(d) - self.conductance(d) * (voltage - self.v_ref)


def handover(d, width):
    """s = sqrt(d^2 + w^2) - w, |d| rounded over the hand-over width w."""
    if width < 0:
        raise ModelError(f"hand-over width {width:g} A is negative")
    return np.sqrt(d**2 + width**2) - width


def half_wave(d, s, g_pos, g_neg):
    """g+ s for d >= 0 and g- s for d < 0."""
    return np.where(d >= 0, g_pos, g_neg) * s


def crossover(s, depth, width):
    """Ix (1 - exp(-s / wx)), the extra gain near zero, Ix / wx at s = 0."""
    if depth == 0:
        return np.zeros_like(s)
    if not width > 0:
        raise ModelError(f"crossover width {width:g} A must be positive")
    return depth * -np.expm1(-s / width)


# ============================================================================
# Load and dynamics
# ============================================================================

@dataclass(frozen=True)
class Load:
    """RL to VL, the specification's output load."""

    resistance: float = 20e3
    voltage:    float = 1.2


def loaded(core, d, load):
    """IOUT with V = VL + RL IOUT: (IOUT(d) - go (VL - Vref)) / (1 + go RL)."""
    go = core.conductance(d)
    return (core.output(d) - go * (load.voltage - core.v_ref)) / (1.0 + go * load.resistance)


def one_pole(signal, sample_interval, pole_hz):
    """Periodic steady state through H(f) = 1 / (1 + j f / fp); the record holds whole periods."""
    signal = np.asarray(signal, dtype=float)
    if math.isinf(pole_hz):
        return signal.copy()
    if not pole_hz > 0:
        raise ModelError(f"pole {pole_hz:g} Hz must be positive")
    frequency = np.fft.rfftfreq(signal.size, sample_interval)
    response = 1.0 / (1.0 + 1j * frequency / pole_hz)
    return np.fft.irfft(np.fft.rfft(signal) * response, n=signal.size)


def chain_pole(*poles):
    """1/fp = sum of 1/fp_k, so the chain keeps the blocks' summed time constants."""
    rate = sum(1.0 / pole for pole in poles)
    return 1.0 / rate if rate > 0 else math.inf


def noise_density(frequency, white, corner):
    """S(f) = Sw (1 + fc / f), in A^2/Hz."""
    return white * (1.0 + corner / np.asarray(frequency, dtype=float))


def integrated_noise(white, corner, low, high):
    """sqrt( Sw ((f2 - f1) + fc ln(f2 / f1)) ), in A rms."""
    return math.sqrt(white * ((high - low) + corner * math.log(high / low)))


# ============================================================================
# Channel
# ============================================================================

@dataclass(frozen=True)
class Channel:
    """The input block, the core and the load in a chain."""

    input: InputBlock
    core:  Core
    load:  Load = Load()

    @property
    def pole_hz(self):
        return chain_pole(self.input.pole_hz, self.core.pole_hz)

    def transfer(self, x):
        """Iout against the CT source current x, static."""
        i1, i2 = self.input.branches(x)
        return loaded(self.core, difference(i1, i2), self.load)

    def waveform(self, x, sample_interval):
        """Iout of a periodic input record, the chain's pole on the input side."""
        return self.transfer(one_pole(x, sample_interval, self.pole_hz))

    def sine(self, amplitude, frequency, points=4096):
        """Time, input and output of one period of a sine."""
        time = np.arange(points) / (points * frequency)
        x = amplitude * np.sin(2 * np.pi * frequency * time)
        return time, x, self.waveform(x, time[1] - time[0])

    def sine_mean(self, amplitude, frequency, points=4096):
        return float(self.sine(amplitude, frequency, points)[2].mean())

    def half_cycle_means(self, amplitude, frequency, points=4096):
        """Output means over the positive and the negative half-periods of the input."""
        if points % 2:
            raise ModelError(f"{points} points do not split into two half-periods")
        output = self.sine(amplitude, frequency, points)[2]
        return float(output[: points // 2].mean()), float(output[points // 2 :].mean())

    def static_error(self, full_scale=FULL_SCALE, step=SWEEP_STEP):
        """Largest |Iout - |x|| over the fine DC sweep, and the input where it falls."""
        count = int(round(2 * full_scale / step)) + 1
        x = np.linspace(-full_scale, full_scale, count)
        error = np.abs(self.transfer(x) - np.abs(x))
        worst = int(np.argmax(error))
        return float(error[worst]), float(x[worst])

    def gains(self):
        """Channel half-wave gains g+ and g-, from the input gains and the core's."""
        input_gain = 0.5 * (self.input.gain_1 + self.input.gain_2)
        return input_gain * self.core.g_pos, input_gain * self.core.g_neg

    def offset(self):
        """Iout at zero input."""
        return float(self.transfer(0.0))

    def noise(self, x):
        """Output white level and flicker corner at DC input x: S = g^2 S_d + S_core."""
        i1, i2 = self.input.branches(x)
        d = difference(i1, i2)
        gain = (self.core.g_pos if d >= 0 else self.core.g_neg) ** 2
        white = gain * self.input.noise_white + self.core.noise_white
        flicker = gain * self.input.noise_white * self.input.flicker_corner \
            + self.core.noise_white * self.core.flicker_corner
        return white, (flicker / white if white > 0 else 0.0)


def ideal_channel():
    """Unit gains, no offset, no crossover, no conductance and no pole."""
    return Channel(
        InputBlock(i1_dc=30e-6, i2_dc=30e-6, gain_1=1.0, gain_2=1.0),
        Core(g_pos=1.0, g_neg=1.0, i_zero=0.0, crossover_depth=0.0, crossover_width=1e-6,
             handover_width=0.0, go_0=0.0, go_1=0.0, go_2=0.0, v_ref=1.2),
    )


def with_core(channel, **changes):
    return replace(channel, core=replace(channel.core, **changes))


def with_input(channel, **changes):
    return replace(channel, input=replace(channel.input, **changes))
