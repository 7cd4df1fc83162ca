# ----------------------------------------------------------------------------
# test_stress.py: gate voltage, junction bias, clamp and input margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hoomax import raw, stress
from hoomax.bench import BenchError
from hoomax.measure import MeasureError
from hoomax.netlist import Block, Channel, Device, Netlist, channel_devices

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TIME = np.array([0.0, 1e-6, 2e-6, 3e-6])


def device(finger, model, drain, gate, source, body, block="xblk"):
    return Device(finger, (finger,), block, False, model, drain, gate, source, body)


def waves(**nodes):
    return stress.Waveforms(TIME, {name: np.asarray(values, dtype=float) for name, values in nodes.items()})


# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------

def test_ground_is_zero():
    assert np.array_equal(waves(a=[1, 2, 3, 4])("0"), np.zeros(4))


def test_unsaved_node_fails():
    with pytest.raises(MeasureError, match="node 'b' was not saved"):
        waves(a=[1, 2, 3, 4])("b")


@pytest.mark.parametrize("values, message", [
    ([1, 2, 3],          "has 3 points, the record 4"),
    ([1, np.nan, 3, 4],  "non-finite"),
])
def test_garbled_voltages_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        waves(a=values)


def test_plot_without_a_node_vector_fails():
    plot = raw.Plot(
        "r.raw", "Transient Analysis", "t", "d", ("real",), (4,), ["time", "v(a)"],
        {"time": TIME, "v(a)": np.ones(4)},
    )
    assert np.array_equal(stress.Waveforms.from_plot(plot, ["a", "0"])("a"), np.ones(4))
    with pytest.raises(raw.RawFileError, match="has no vector 'v\\(b\\)'"):
        stress.Waveforms.from_plot(plot, ["a", "b"])


# ----------------------------------------------------------------------------
# Device arithmetic
# ----------------------------------------------------------------------------

def test_polarity_from_the_model():
    assert stress.polarity(NFET) == "n"
    assert stress.polarity(PFET) == "p"
    with pytest.raises(MeasureError, match="neither an nfet nor a pfet"):
        stress.polarity("sky130_fd_pr__res_high_po_0p35")


def test_nfet_source_below_its_body():
    nfet = device("xn", NFET, "d", "g", "s", "0")
    found = stress.junction_bias([nfet], waves(d=[1, 1, 1, 1], g=[2, 2, 2, 2], s=[0, -0.2, -0.45, 0.1]), "0")
    assert found == stress.Stress(pytest.approx(0.45), nfet, "body-source", 2)


def test_pfet_drain_above_its_well():
    pfet = device("xp", PFET, "d", "g", "s", "w")
    found = stress.junction_bias(
        [pfet], waves(d=[1, 1.6, 1.2, 1], g=[0, 0, 0, 0], s=[1, 1, 1, 1], w=[1, 1, 1, 1]), "0",
    )
    assert found == stress.Stress(pytest.approx(0.6), pfet, "drain-well", 1)


def test_well_below_the_substrate():
    pfet = device("xp", PFET, "w", "g", "w", "w")
    found = stress.junction_bias([pfet], waves(g=[1, 1, 1, 1], w=[1, 0.5, -0.1, -0.25]), "0")
    assert found == stress.Stress(pytest.approx(0.25), pfet, "substrate-well", 3)


def test_swapped_finger_is_named_as_its_schematic_device():
    # a steering device drawn with C as its source, its schematic drain
    drawn = Device("xdut.xcore.x5", ("xsa",), "xcore", True, PFET, "a", "vsta", "c", "a", True)
    voltages = waves(a=[0.7, 0.7, 0.7, 0.7], vsta=[0, 0, 0, 0], c=[1.0, 1.33, 1.2, 1.0])
    found = stress.junction_bias([drawn], voltages, "0")
    assert (found.kind, found.index) == ("drain-well", 1)
    assert found.value == pytest.approx(0.63)
    gate = stress.gate_voltage([drawn], voltages)
    assert (gate.kind, gate.index, gate.value) == ("gate-drain", 1, pytest.approx(1.33))


def test_reverse_bias_is_negative():
    nfet = device("xn", NFET, "d", "g", "s", "0")
    found = stress.junction_bias([nfet], waves(d=[1, 2, 3, 4], g=[0, 0, 0, 0], s=[0.5, 0.5, 0.7, 0.6]), "0")
    assert found.value == pytest.approx(-0.5)
    assert found.kind == "body-source"


def test_gate_source_and_gate_drain():
    nfet = device("xn", NFET, "d", "g", "0", "0")
    pfet = device("xp", PFET, "d", "g", "s", "s")
    voltages = waves(d=[3, 3, 5, 3], g=[5.5, 0, 0, 1], s=[3, 3, 3, 3])
    assert stress.gate_voltage([nfet], voltages) == stress.Stress(5.5, nfet, "gate-source", 0)
    assert stress.gate_voltage([pfet], voltages) == stress.Stress(5.0, pfet, "gate-drain", 2)


def test_gate_magnitude_counts_either_sign():
    pfet = device("xp", PFET, "0", "g", "vdd", "vdd")
    found = stress.gate_voltage([pfet], waves(g=[0, 0, 0, 0], vdd=[3.3, 3.6, 3.3, 3.3]))
    assert found == stress.Stress(pytest.approx(3.6), pfet, "gate-source", 1)


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

LOW  = device("xlow", NFET, "d1", "g", "s", "0")
HIGH = device("xhigh", NFET, "d2", "g", "s", "0")
PICK = waves(d1=[-0.1, -0.1, -0.1, -0.1], d2=[0.2, -0.3, 0.2, 0.2], g=[1, 1, 1, 1], s=[1, 1, 1, 1])


@pytest.mark.parametrize("devices", [[LOW, HIGH], [HIGH, LOW]])
def test_larger_forward_bias_wins_in_either_order(devices):
    found = stress.junction_bias(devices, PICK, "0")
    assert (found.where, found.kind, found.index) == (HIGH, "body-drain", 1)
    assert found.value == pytest.approx(0.3)


LOW_GATE  = device("xlow", NFET, "0", "g1", "0", "0")
HIGH_GATE = device("xhigh", NFET, "0", "g2", "0", "0")
GATES     = waves(g1=[2, 2, 2, 2], g2=[1, 4.5, 2, 1])


@pytest.mark.parametrize("devices", [[LOW_GATE, HIGH_GATE], [HIGH_GATE, LOW_GATE]])
def test_larger_gate_voltage_wins_in_either_order(devices):
    assert stress.gate_voltage(devices, GATES) == stress.Stress(4.5, HIGH_GATE, "gate-source", 1)


def test_equal_values_keep_the_earlier_device():
    twin = device("xtwin", NFET, "d2", "g", "s", "0")
    assert stress.junction_bias([HIGH, twin], PICK, "0").where is HIGH
    assert stress.junction_bias([twin, HIGH], PICK, "0").where is twin


def test_no_devices_fail():
    with pytest.raises(MeasureError, match="no candidates"):
        stress.junction_bias([], PICK, "0")


# ----------------------------------------------------------------------------
# Input clamp
# ----------------------------------------------------------------------------

def clamp_channel(devices):
    block = Block("xinput", "hoomax_input", True, {"inp": "inp", "inn": "inn", "vss": "0"})
    return Channel(tuple(devices), {"xinput": block}, {"vss": "0"})


FORWARD = device("xfwd", NFET, "inp", "inp", "inn", "0", block="xinput")
REVERSE = device("xrev", NFET, "inn", "inn", "inp", "0", block="xinput")
SINK    = device("xsink", NFET, "inp", "b", "0", "0", block="xinput")
OTHER   = device("xother", NFET, "inp", "inp", "inn", "0", block="xcore")
CLAMPED = waves(inp=[1, 6.5, 1, 1], inn=[1, -0.6, 1, 1], b=[1, 1, 1, 1])


def test_clamp_found_by_nets_in_both_orders():
    assert stress.clamp_devices(clamp_channel([FORWARD, SINK, REVERSE, OTHER])) == [FORWARD, REVERSE]
    assert stress.clamp_devices(clamp_channel([REVERSE, SINK])) == [REVERSE]
    assert stress.clamp_devices(clamp_channel([SINK, OTHER])) == []


def test_clamp_junctions_are_left_out():
    devices = [FORWARD, REVERSE, SINK]
    clamp = stress.clamp_devices(clamp_channel(devices))
    with_clamp = stress.junction_bias(devices, CLAMPED, "0")
    without = stress.junction_bias(devices, CLAMPED, "0", clamp)
    assert (with_clamp.where, with_clamp.value) == (FORWARD, pytest.approx(0.6))
    assert (without.where, without.value) == (SINK, pytest.approx(0.0))


def test_clamp_gates_still_count():
    devices = [FORWARD, SINK]
    assert stress.gate_voltage(devices, CLAMPED).where is FORWARD


def test_clamp_in_schematic_and_flat_blocks(cases):
    schematic_text = (cases / "stress_schematic.spice").read_text()
    schematic = Netlist(schematic_text)
    top = schematic_text[:schematic_text.index(".ends top")] + ".ends top\n"
    flat = Netlist(top + (cases / "stress_flat.spice").read_text())
    nodes = ("vdd", "0", "inp", "inn", "out")
    for simulated, fingers in ((schematic, {"xdut.xin.xca", "xdut.xin.xcb"}),
                               (flat, {"xdut.xin.x0", "xdut.xin.x1", "xdut.xin.x2"})):
        channel = channel_devices(schematic, simulated, top="top", dut_nodes=nodes)
        found = stress.clamp_devices(channel, cell="front")
        assert {item.finger for item in found} == fingers


def test_clamp_cell_missing_fails():
    with pytest.raises(BenchError, match="no instance of 'hoomax_input'"):
        stress.clamp_devices(Channel((), {}, {}))
    block = Block("xinput", "hoomax_input", False, {"inp": "inp"})
    with pytest.raises(BenchError, match="has no port 'inn'"):
        stress.clamp_devices(Channel((), {"xinput": block}, {}))


# ----------------------------------------------------------------------------
# Input margin
# ----------------------------------------------------------------------------

def test_input_above_vdd():
    found = stress.input_margin(waves(inp=[1, 3.5, 1, 1], inn=[1, 1, 1, 1], vdd=[3.3] * 4), ["inp", "inn"], "vdd", "0")
    assert (found.where, found.kind, found.index) == ("inp", "below VDD", 1)
    assert found.value == pytest.approx(-0.2)


def test_input_below_vss():
    found = stress.input_margin(waves(inp=[1, 1, 1, 1], inn=[1, 1, -0.1, 1], vdd=[3.3] * 4), ["inp", "inn"], "vdd", "0")
    assert (found.where, found.kind, found.index) == ("inn", "above VSS", 2)
    assert found.value == pytest.approx(0.2)


@pytest.mark.parametrize("inputs", [["inp", "inn"], ["inn", "inp"]])
def test_least_margin_wins_in_either_order(inputs):
    voltages = waves(inp=[1, 3.1, 1, 1], inn=[1, 1, 1, -0.25], vdd=[3.3] * 4)
    found = stress.input_margin(voltages, inputs, "vdd", "0")
    assert (found.where, found.index) == ("inn", 3)
    assert found.value == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_names_time_input_and_device():
    nfet = device("xblk.xn", NFET, "d", "g", "s", "0")
    worst = stress.Stress(0.612345, nfet, "body-drain", 2)
    lines, note = stress.report("junction_v", worst, TIME, np.array([0, 10e-6, 30e-6, 10e-6]))
    assert lines == ["junction_v = 0.612345", "junction_worst_us = 2.0000", "junction_worst_input_ua = 30.000"]
    assert note == "worst junction_v xdut.xblk.xn, body-drain, at 2.0000 us and 30.000 uA"


# ----------------------------------------------------------------------------
# Untied junctions
# ----------------------------------------------------------------------------

TIED     = device("xtied", PFET, "0", "a", "s", "s")
REVERSED = device("xrev2", NFET, "d", "a", "0", "0")
UNTIED   = waves(a=[1, 1, 1, 1], s=[2, 2, 2, 2], d=[0.5, 0.2, 0.4, 0.6])


def test_untied_leaves_out_a_body_on_its_own_net():
    devices = [TIED, REVERSED]
    tied = stress.junction_bias(devices, UNTIED, "0")
    untied = stress.junction_bias(devices, UNTIED, "0", untied=True)
    assert (tied.where, tied.value) == (TIED, pytest.approx(0.0))
    assert (untied.where, untied.value) == (REVERSED, pytest.approx(-0.2))
    assert UNTIED.time[untied.index] == pytest.approx(1e-6)


def test_untied_picks_the_larger_in_both_orders():
    low  = device("xlow", NFET, "d", "a", "0", "0")
    high = device("xhigh", NFET, "e", "a", "0", "0")
    record = waves(a=[1, 1, 1, 1], d=[0.5, 0.5, 0.5, 0.5], e=[0.1, 0.1, 0.1, 0.1])
    for order in ([low, high], [high, low]):
        assert stress.junction_bias(order, record, "0", untied=True).where is high
