# ----------------------------------------------------------------------------
# test_supply_fault.py: rejection, ripple, excursions and recovery
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hoomax.measure import (
    MeasureError,
    Peak,
    coupling,
    excursions,
    peak_to_peak,
    recovery,
    rejection,
)

# the rejection deck's sweep, 20 points a decade from 100 Hz to 10 MHz
SWEEP = 10 ** np.linspace(2, 7, 101)


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def test_flat_response():
    response = np.full(SWEEP.shape, 57e-9 + 0j)
    assert rejection(SWEEP, response, 100, 100e3) == Peak(pytest.approx(57e-9), pytest.approx(100))
    found = coupling(SWEEP, response, 100e3, 10e6)
    assert found.value == pytest.approx(57e-9 / (2 * math.pi * 100e3), rel=1e-9)
    assert found.frequency == pytest.approx(100e3, rel=1e-9)


def test_capacitive_response():
    capacitance = 480e-15
    response = 1j * 2 * math.pi * SWEEP * capacitance
    found = rejection(SWEEP, response, 100, 100e3)
    assert found.value == pytest.approx(2 * math.pi * 100e3 * capacitance, rel=1e-9)
    assert found.frequency == pytest.approx(100e3, rel=1e-9)
    assert coupling(SWEEP, response, 100e3, 10e6).value == pytest.approx(capacitance, rel=1e-9)


def test_window_edges_are_included():
    response = np.full(SWEEP.shape, 1e-9 + 0j)
    response[60] = 5e-9
    response[61] = 9e-9
    response[0] = 7e-9j
    low = rejection(SWEEP, response, 100, 100e3)
    assert low == Peak(pytest.approx(7e-9), pytest.approx(100))
    response[0] = 1e-9
    assert rejection(SWEEP, response, 100, 100e3) == Peak(pytest.approx(5e-9), pytest.approx(100e3))


def test_edges_with_rounding_are_included():
    sweep = SWEEP.copy()
    sweep[60] = 99999.99999999955
    response = np.full(SWEEP.shape, 1e-9 + 0j)
    response[60] = 5e-9
    assert rejection(sweep, response, 100, 100e3) == Peak(pytest.approx(5e-9), pytest.approx(100e3))
    sweep[60] = 100000.00000000045
    assert coupling(sweep, response, 100e3, 10e6).frequency == pytest.approx(100e3)


def test_points_outside_the_window_do_not_count():
    response = np.full(SWEEP.shape, 1e-9 + 0j)
    response[59] = 4e-6
    response[-1] = 9e-6
    found = coupling(SWEEP, response, 100e3, 5e6)
    assert found.frequency == pytest.approx(100e3, rel=1e-9)
    assert found.value == pytest.approx(1e-9 / (2 * math.pi * 100e3), rel=1e-9)


def test_rejection_peak_inside_the_window():
    response = 100e-9 / (1 + 1j * (SWEEP / 10e3 - 10e3 / SWEEP))
    found = rejection(SWEEP, response, 100, 100e3)
    assert found == Peak(pytest.approx(100e-9), pytest.approx(10e3))


@pytest.mark.parametrize("low, high, message", [
    (50, 100e3,   "not inside the sweep"),
    (100e3, 20e6, "not inside the sweep"),
    (100e3, 100,  "empty"),
    (1e3, 1.05e3, "fewer than 2 points"),
])
def test_window_errors(low, high, message):
    with pytest.raises(MeasureError, match=message):
        rejection(SWEEP, np.ones(SWEEP.shape), low, high)


def test_garbled_sweep_fails():
    response = np.ones(SWEEP.shape, dtype=complex)
    with pytest.raises(MeasureError, match="non-finite"):
        rejection(SWEEP, np.where(SWEEP > 1e4, np.nan, response), 100, 100e3)
    with pytest.raises(MeasureError, match="not equal 1-D arrays"):
        rejection(SWEEP, response[:-1], 100, 100e3)
    with pytest.raises(MeasureError, match="rising sweep"):
        rejection(SWEEP[::-1], response, 100, 100e3)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

RIPPLE = 100e3


@pytest.fixture(scope="module")
def ripple_time():
    """80 us on random steps between 2 and 38 ns."""
    generator = np.random.default_rng(5)
    steps = 20e-9 * generator.uniform(0.1, 1.9, size=4200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 80e-6]
    return np.append(time, 80e-6)


def test_ripple_of_a_sine(ripple_time):
    signal = 10e-6 + 21e-9 * np.sin(2 * math.pi * RIPPLE * ripple_time)
    assert peak_to_peak(ripple_time, signal, RIPPLE, 30e-6, 5) == pytest.approx(42e-9, rel=1e-3)


def test_ripple_counts_whole_periods_only(ripple_time):
    signal = 10e-6 + 21e-9 * np.sin(2 * math.pi * RIPPLE * ripple_time)
    spiked = np.where((ripple_time > 10e-6) & (ripple_time < 12e-6), 11e-6, signal)
    assert peak_to_peak(ripple_time, spiked, RIPPLE, 30e-6, 5) == pytest.approx(42e-9, rel=1e-3)
    assert peak_to_peak(ripple_time, spiked, RIPPLE, 10e-6, 5) == pytest.approx(1e-6 + 21e-9, rel=1e-3)


@pytest.mark.parametrize("frequency, periods, message", [
    (RIPPLE, 2.5,  "not a whole number"),
    (RIPPLE, 0,    "not a whole number"),
    (RIPPLE, True, "not a whole number"),
    (0.0,    5,    "not positive"),
    (RIPPLE, 6,    "not inside the record"),
])
def test_ripple_errors(ripple_time, frequency, periods, message):
    with pytest.raises(MeasureError, match=message):
        peak_to_peak(ripple_time, np.zeros(ripple_time.shape), frequency, 30e-6, periods)


# ----------------------------------------------------------------------------
# Excursions and recovery
# ----------------------------------------------------------------------------

def test_overload_timeline():
    points, found = excursions(10e-6, 30e-6, (6e-6, 8e-6), 0.1e-6, 12e-6, 12e-6, 0.1e-6)
    expected = [
        (0, 10), (6, 10), (6.1, 30), (18.1, 30), (18.2, 10), (30.2, 10),
        (30.3, -10), (38.3, -10), (38.4, -30), (50.4, -30), (50.5, -10), (62.5, -10),
    ]
    assert [(round(time * 1e6, 9), round(current * 1e6, 9)) for time, current in points] == expected
    positive, negative = found
    assert (positive.name, positive.level, positive.peak) == ("positive", 10e-6, 30e-6)
    assert (negative.name, negative.level, negative.peak) == ("negative", -10e-6, -30e-6)
    assert negative.start == pytest.approx(38.3e-6)
    assert negative.back == pytest.approx(50.5e-6)
    assert negative.end == pytest.approx(62.5e-6)


FAULT_POINTS, (EXCURSION, _) = excursions(10e-6, 100e-6, (15e-6, 15e-6), 1e-6, 50e-6, 15e-6, 0.1e-6)


@pytest.fixture(scope="module")
def fault_time():
    """The first excursion on random steps, with a step at each corner as ngspice places one."""
    generator = np.random.default_rng(3)
    steps = 20e-9 * generator.uniform(0.1, 1.9, size=4500)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    corners = [corner for corner, _ in FAULT_POINTS if corner <= EXCURSION.end]
    return np.union1d(time[time < EXCURSION.end], corners)


def fault_source(time):
    corners, currents = zip(*FAULT_POINTS)
    return np.interp(time, corners, currents)


def fault_output(time, constant, wobble=0.0):
    """|source| with an exponential return of 8 uA and a wobble before the fault."""
    output = np.abs(fault_source(time))
    after = time >= EXCURSION.back
    output = output + np.where(after, 8e-6 * np.exp(-(time - EXCURSION.back) / constant), 0.0)
    return output + wobble * np.sin(2 * math.pi * time / 1e-6)


def test_recovery_of_an_exponential(fault_time):
    found = recovery(fault_time, fault_output(fault_time, 0.5e-6), fault_source(fault_time),
                     EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)
    assert found.static == pytest.approx(10e-6, rel=1e-9)
    assert found.time == pytest.approx(0.5e-6 * math.log(20), rel=2e-3)


def test_recovery_refuses_an_unsettled_stretch(fault_time):
    with pytest.raises(MeasureError, match="positive output moves 50.0 nA before the excursion"):
        recovery(fault_time, fault_output(fault_time, 0.5e-6, wobble=50e-9), fault_source(fault_time),
                 EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)


def test_recovery_refuses_a_source_off_its_timeline(fault_time):
    with pytest.raises(MeasureError, match="source is not held at 100 uA"):
        recovery(fault_time, fault_output(fault_time, 0.5e-6), np.minimum(fault_source(fault_time), 90e-6),
                 EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)
    with pytest.raises(MeasureError, match="source is not held at 10 uA"):
        recovery(fault_time, fault_output(fault_time, 0.5e-6), 0.9 * fault_source(fault_time),
                 EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)


def test_recovery_that_never_settles_fails(fault_time):
    with pytest.raises(MeasureError, match="never settles"):
        recovery(fault_time, fault_output(fault_time, 20e-6), fault_source(fault_time),
                 EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)


def test_recovery_of_a_truncated_record(fault_time):
    kept = fault_time < 70e-6
    with pytest.raises(MeasureError, match="not inside the record"):
        recovery(fault_time[kept], fault_output(fault_time, 0.5e-6)[kept], fault_source(fault_time)[kept],
                 EXCURSION, 400e-9, 40e-9, 2e-6, 1e-9)
