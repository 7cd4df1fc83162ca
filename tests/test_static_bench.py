# ----------------------------------------------------------------------------
# test_static_bench.py: transfer error and clamp leakage of the static bench
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hoomax import raw, stress
from hoomax.bench import BenchError
from hoomax.measure import MeasureError
from hoomax.netlist import Netlist, channel_devices, read_with_includes

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("static_bench", ROOT / "benches" / "static.py")
static = importlib.util.module_from_spec(spec)
spec.loader.exec_module(static)


@pytest.fixture(scope="module")
def channel():
    schematic = Netlist(read_with_includes(static.TOP_FILE))
    return channel_devices(schematic, schematic)


@pytest.fixture(scope="module")
def clamp(channel):
    return stress.clamp_devices(channel)


def inputs(channel):
    return {port: channel.ports[port] for port in ("inp", "inn")}


def sweep_plot(clamp, error=None, leak=None, points=static.POINTS, drop=None):
    """A made-up sweep: the output is |Iin| plus error, the clamp currents as given."""
    source = np.linspace(-static.FULL_SCALE, static.FULL_SCALE, points)
    output = np.abs(source) + (np.zeros(points) if error is None else error)
    vectors = {"v(v-sweep)": source, "i(vm)": source, "i(vo)": output}
    leak = leak or {}
    for device in clamp:
        for quantity in static.QUANTITIES:
            value = leak.get((device.finger, quantity), 0.0)
            vectors[f"i({static.current_vector(device, quantity)})"] = np.full(points, value)
    if drop is not None:
        del vectors[drop]
    names = list(vectors)
    return raw.Plot("made.raw", "DC transfer characteristic", "made", "now", ("real",), (points,), names, vectors)


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_clamp_of_the_channel_found(clamp):
    assert [device.finger for device in clamp] == ["xdut.xinput.xclp", "xdut.xinput.xcln"]


def test_known_error_and_zero_error(channel, clamp):
    error = np.zeros(static.POINTS)
    error[3] = 250e-9
    error[static.POINTS // 2] = -40e-9
    found = figures(static.figures(sweep_plot(clamp, error), clamp, inputs(channel)))
    assert found["error_na"] == pytest.approx(250.0)
    assert found["zero_error_na"] == pytest.approx(40.0)


def test_largest_error_in_both_orders(channel, clamp):
    for first, second in ((100e-9, 300e-9), (300e-9, 100e-9)):
        error = np.zeros(static.POINTS)
        error[5], error[70] = first, second
        assert figures(static.figures(sweep_plot(clamp, error), clamp, inputs(channel)))["error_na"] == pytest.approx(300.0)


def test_clamp_channel_and_junction_leakage(channel, clamp):
    forward, reverse = clamp
    leak = {
        (forward.finger, "id"): 2e-12, (reverse.finger, "id"): 3e-12,
        # forward has its drain on INP, reverse its source on INP
        (forward.finger, "ibd"): -400e-12, (reverse.finger, "ibs"): -250e-12,
        (forward.finger, "ibs"): -100e-12, (reverse.finger, "ibd"): -50e-12,
    }
    found = figures(static.figures(sweep_plot(clamp, leak=leak), clamp, inputs(channel)))
    assert found["clamp_channel_pa"] == pytest.approx(5.0)
    assert found["clamp_junction_pa"] == pytest.approx(650.0)
    assert found["clamp_fingers"] == 2


def test_missing_clamp_vector_fails(channel, clamp):
    plot = sweep_plot(clamp, drop=f"i({static.current_vector(clamp[0], 'ibd')})")
    with pytest.raises(raw.RawFileError, match="has no vector"):
        static.figures(plot, clamp, inputs(channel))


def test_short_sweep_fails(channel, clamp):
    with pytest.raises(MeasureError, match="holds 40 points"):
        static.figures(sweep_plot(clamp, points=40), clamp, inputs(channel))


def test_non_finite_point_fails(channel, clamp):
    error = np.zeros(static.POINTS)
    error[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        static.figures(sweep_plot(clamp, error), clamp, inputs(channel))


def test_clamp_finger_off_the_inputs_fails(channel, clamp):
    stray = dataclasses.replace(clamp[0], source="xdut.b")
    with pytest.raises(BenchError, match="does not join INP and INN"):
        static.figures(sweep_plot([stray]), [stray], inputs(channel))
