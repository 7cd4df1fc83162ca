# ----------------------------------------------------------------------------
# test_model.py: channel model and its fits
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hoomax import fit, model

AMPLITUDE = 20e-6
IDEAL_MEAN = 2 * AMPLITUDE / math.pi


# ============================================================================
# Model
# ============================================================================

def test_ideal_channel_gives_two_a_over_pi():
    channel = model.ideal_channel()
    assert channel.sine_mean(AMPLITUDE, 10e3) == pytest.approx(IDEAL_MEAN, rel=1e-6)
    assert channel.sine_mean(AMPLITUDE, 1e6) == pytest.approx(IDEAL_MEAN, rel=1e-6)


@pytest.mark.parametrize("g_pos, g_neg", [(1.01, 1.0), (1.0, 1.01), (0.98, 1.03)])
def test_half_wave_gain_moves_its_own_half_cycle(g_pos, g_neg):
    channel = model.with_core(model.ideal_channel(), g_pos=g_pos, g_neg=g_neg)
    positive, negative = channel.half_cycle_means(AMPLITUDE, 10e3)
    assert positive == pytest.approx(g_pos * IDEAL_MEAN, rel=1e-6)
    assert negative == pytest.approx(g_neg * IDEAL_MEAN, rel=1e-6)


def test_pole_gives_known_amplitude_and_phase_at_1_mhz():
    pole, frequency, points = 2e6, 1e6, 4096
    time = np.arange(points) / (points * frequency)
    phase = 2 * np.pi * frequency * time
    filtered = model.one_pole(AMPLITUDE * np.sin(phase), time[1] - time[0], pole)

    # in-phase and quadrature parts of the fundamental
    in_phase = 2 * np.mean(filtered * np.sin(phase))
    quadrature = 2 * np.mean(filtered * np.cos(phase))
    assert math.hypot(in_phase, quadrature) == pytest.approx(AMPLITUDE / math.sqrt(1.25), rel=1e-9)
    assert math.degrees(math.atan2(quadrature, in_phase)) == pytest.approx(-26.5651, abs=1e-3)


def test_pole_scales_rectified_mean_and_delays_the_zero():
    pole, frequency = 2e6, 1e6
    channel = model.with_core(model.ideal_channel(), pole_hz=pole)
    assert channel.pole_hz == pytest.approx(pole)
    time, x, output = channel.sine(AMPLITUDE, frequency)
    assert output.mean() == pytest.approx(IDEAL_MEAN / math.sqrt(1.25), rel=1e-6)

    # the output's minimum follows the input's zero by phase / omega
    middle = slice(len(time) // 4, 3 * len(time) // 4)
    delay = time[middle][np.argmin(output[middle])] - 0.5 / frequency
    assert delay == pytest.approx(math.atan(0.5) / (2 * np.pi * frequency), abs=time[1])


def test_chain_pole_sums_time_constants():
    assert model.chain_pole(10e6, 10e6) == pytest.approx(5e6)
    assert model.chain_pole(math.inf, 8e6) == pytest.approx(8e6)


def test_offset_and_static_error():
    channel = model.with_core(model.ideal_channel(), i_zero=100e-9)
    assert channel.offset() == pytest.approx(100e-9)
    error, where = channel.static_error()
    assert error == pytest.approx(100e-9, rel=1e-9)


@pytest.mark.parametrize("g_pos, g_neg, side", [(1.01, 1.02, -1), (1.02, 1.01, 1)])
def test_static_error_finds_the_worse_half(g_pos, g_neg, side):
    channel = model.with_core(model.ideal_channel(), g_pos=g_pos, g_neg=g_neg)
    error, where = channel.static_error()
    assert error == pytest.approx(0.02 * AMPLITUDE, rel=1e-9)
    assert where == pytest.approx(side * AMPLITUDE)


def test_input_mismatch_shifts_zero():
    channel = model.with_input(model.ideal_channel(), i2_dc=31e-6)
    assert channel.offset() == pytest.approx(0.5e-6)
    assert channel.transfer(-0.5e-6) == pytest.approx(0.0, abs=1e-15)


def test_output_conductance_with_load():
    # go = 50 nS at every d, 20 kOhm to 1.2 V against a reference of 1.0 V
    channel = model.with_core(model.ideal_channel(), go_0=50e-9, v_ref=1.0)
    go, load = 50e-9, channel.load
    x = 10e-6
    expected = (x - go * (load.voltage - 1.0)) / (1 + go * load.resistance)
    assert channel.transfer(x) == pytest.approx(expected, rel=1e-12)
    voltage = load.voltage + load.resistance * expected
    assert channel.core.at_voltage(x, voltage) == pytest.approx(expected, rel=1e-12)


def test_noise_integral():
    white, corner = 1e-24, 1e3
    expected = math.sqrt(white * (1e6 - 10 + corner * math.log(1e5)))
    assert model.integrated_noise(white, corner, 10, 1e6) == pytest.approx(expected)


def test_noise_chain():
    channel = model.Channel(
        model.InputBlock(30e-6, 30e-6, 1.0, 1.0, noise_white=4e-24, flicker_corner=1e4),
        model.Core(2.0, 1.0, 0, 0, 1e-6, 0, 0, 0, 0, 1.2, noise_white=1e-24, flicker_corner=0.0),
    )
    white, corner = channel.noise(10e-6)
    assert white == pytest.approx(4 * 4e-24 + 1e-24)
    assert corner == pytest.approx(4 * 4e-24 * 1e4 / white)
    white, _ = channel.noise(-10e-6)
    assert white == pytest.approx(4e-24 + 1e-24)


def test_bad_parameters_fail():
    with pytest.raises(model.ModelError):
        model.one_pole(np.zeros(8), 1e-9, -1.0)
    with pytest.raises(model.ModelError):
        model.crossover(np.zeros(3), 10e-9, 0.0)


# ============================================================================
# Fits
# ============================================================================

TRUE_CORE = model.Core(
    g_pos=1.0021, g_neg=0.9987, i_zero=31e-9, crossover_depth=16e-9, crossover_width=2.2e-6,
    handover_width=13e-9, go_0=24e-9, go_1=-1.6e-3, go_2=75.0, v_ref=1.2,
)


def core_record():
    """d as the bench sweeps it: finely near zero, coarsely out to full scale."""
    fine = np.arange(-200, 201) * 1e-9
    middle = np.arange(-20, 21) * 0.1e-6
    coarse = np.arange(-20, 21) * 1e-6
    d = np.unique(np.concatenate([fine, middle[np.abs(middle) > 0.2e-6], coarse[np.abs(coarse) > 2e-6]]))
    return d, TRUE_CORE.output(d)


def test_core_fit_recovers_known_parameters():
    d, iout = core_record()
    rng = np.random.default_rng(1)
    fitted = fit.core_shape(d, iout + rng.normal(0, 0.05e-9, d.size))
    values = fitted.values
    assert values["g_pos"] == pytest.approx(TRUE_CORE.g_pos, abs=2e-5)
    assert values["g_neg"] == pytest.approx(TRUE_CORE.g_neg, abs=2e-5)
    assert values["i_zero"] == pytest.approx(TRUE_CORE.i_zero, abs=0.2e-9)
    assert values["crossover_depth"] == pytest.approx(TRUE_CORE.crossover_depth, abs=0.5e-9)
    assert values["crossover_width"] == pytest.approx(TRUE_CORE.crossover_width, rel=0.05)
    assert values["handover_width"] == pytest.approx(TRUE_CORE.handover_width, abs=1e-9)
    assert fitted.residual < 0.3e-9


def test_input_fit_recovers_known_parameters():
    x = np.linspace(-20e-6, 20e-6, 41)
    fitted = fit.input_branches(x, 31e-6 - 1.001 * x, 30.5e-6 + 0.999 * x)
    assert fitted.values == pytest.approx({"i1_dc": 31e-6, "gain_1": 1.001, "i2_dc": 30.5e-6, "gain_2": 0.999})
    assert fitted.residual < 1e-15


def test_conductance_fit_recovers_known_parameters():
    voltage = np.linspace(1.0, 1.9, 7)
    levels = [-20e-6, -10e-6, -5e-6, 0.0, 5e-6, 10e-6, 20e-6]
    currents = [TRUE_CORE.at_voltage(level, voltage) for level in levels]
    values = fit.core_conductance(voltage, levels, currents).values
    assert values["go_0"] == pytest.approx(TRUE_CORE.go_0, rel=1e-6)
    assert values["go_1"] == pytest.approx(TRUE_CORE.go_1, rel=1e-6)
    assert values["go_2"] == pytest.approx(TRUE_CORE.go_2, rel=1e-6)


@pytest.mark.parametrize("gain", [1.0021, -0.5])
def test_pole_fit_recovers_known_pole(gain):
    frequency = np.logspace(3, 8, 101)
    response = gain / (1 + 1j * frequency / 8.3e6)
    values = fit.pole(frequency, response, 3e6).values
    assert values["gain"] == pytest.approx(gain, rel=1e-6)
    assert values["pole_hz"] == pytest.approx(8.3e6, rel=1e-4)


def test_noise_fit_recovers_known_spectrum():
    frequency = np.logspace(1, 6, 101)
    density = np.sqrt(model.noise_density(frequency, 7.6e-24, 1.3e4))
    values = fit.noise(frequency, density).values
    assert values["noise_white"] == pytest.approx(7.6e-24, rel=1e-3)
    assert values["flicker_corner"] == pytest.approx(1.3e4, rel=1e-3)


# ============================================================================
# Records that must fail
# ============================================================================

def test_truncated_input_sweep_fails():
    x = np.linspace(-20e-6, 10e-6, 31)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.input_branches(x, 30e-6 - x, 30e-6 + x)


def test_missing_vector_fails():
    x = np.linspace(-20e-6, 20e-6, 41)
    with pytest.raises(fit.FitError, match="missing"):
        fit.input_branches(x, 30e-6 - x, None)


def test_short_vector_fails():
    d, iout = core_record()
    with pytest.raises(fit.FitError, match="points against"):
        fit.core_shape(d, iout[:-5])


def test_core_sweep_without_the_crossover_fails():
    d = np.linspace(-20e-6, 20e-6, 41)
    with pytest.raises(fit.FitError, match="crossover"):
        fit.core_shape(d, TRUE_CORE.output(d))


def test_nan_in_record_fails():
    d, iout = core_record()
    iout[10] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.core_shape(d, iout)


def test_truncated_noise_spectrum_fails():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.noise(frequency, np.full(frequency.size, 1e-12))


def test_truncated_ac_response_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.pole(frequency, 1 / (1 + 1j * frequency / 8e6), 3e6)


def test_response_without_lag_fails():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(fit.FitError, match="pole"):
        fit.pole(frequency, np.ones(frequency.size, dtype=complex), 3e6)


def test_nested_sweeps_keep_each_point_once():
    fine = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    coarse = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    d, values = fit.nested_sweeps([(fine, fine * 10), (coarse, coarse * 10)])
    assert list(d) == [-1.0, -0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5, 1.0]
    assert list(values) == list(d * 10)


def test_nested_sweeps_refuse_a_short_vector():
    with pytest.raises(fit.FitError, match="length"):
        fit.nested_sweeps([(np.arange(5.0), np.arange(4.0))])
