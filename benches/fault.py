# ----------------------------------------------------------------------------
# fault.py: +-100 uA transformer fault, device stress and recovery
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoomax import bench, measure, netlist, stress

TOP_FILE = ROOT / "ip" / "hoomax.spice"
TIMEOUT  = 600

LEVEL        = 10e-6
FAULT        = 100e-6
SETTLE       = 15e-6
RAMP         = 1e-6
FAULT_LENGTH = 50e-6
HOLD         = 15e-6
CHANGE       = 0.1e-6
STEP         = 20e-9

TOLERANCE     = 400e-9
STATIC_SPREAD = 40e-9
STATIC_LENGTH = 2e-6
SOURCE_ERROR  = 1e-9

INPUTS = ("inp", "inn")

POINTS, EXCURSIONS = measure.excursions(LEVEL, FAULT, (SETTLE, SETTLE), RAMP, FAULT_LENGTH, HOLD, CHANGE)
STOP = POINTS[-1][0]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def nodes(channel):
    """Every MOSFET net and both inputs, each once."""
    return list(dict.fromkeys(channel.nodes() + [channel.ports[port] for port in INPUTS]))


def vectors(channel):
    return ["i(vo)", "i(vm)"] + [f"v({node})" for node in nodes(channel)]


def deck_text(header, netlist_file, channel):
    # The 20 ns limit holds through the flat stretches too, as in the overload
    # bench. Gear integration is used because, at the ff corners, the return
    # from 100 uA left the trapezoidal rule ringing step to step by 0.5 uA in
    # the load capacitor's current, undamped to the end of the hold.
    return bench.transient_deck(
        "fault: +-100 uA for 50 us through the current-transformer model",
        header, netlist_file, TOP_FILE, bench.pwl(POINTS), vectors(channel),
        f"tran {STEP * 1e9:g}n {STOP * 1e6:.6g}u 0 {STEP * 1e9:g}n", "fault.raw",
        options=("method=gear",),
    )


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(plot, channel):
    time, output = measure.record(plot["time"], plot["i(vo)"])
    time, source = measure.record(plot["time"], plot["i(vm)"])
    if time[-1] < STOP * (1 - measure.EDGE_TOLERANCE):
        raise measure.MeasureError(f"record ends at {time[-1]:g} s, before {STOP:g} s")

    recoveries = {
        excursion.name: measure.recovery(
            time, output, source, excursion, TOLERANCE, STATIC_SPREAD, STATIC_LENGTH, SOURCE_ERROR,
        )
        for excursion in EXCURSIONS
    }
    slowest = measure.worst({name: result.time for name, result in recoveries.items()})

    waveforms = stress.Waveforms.from_plot(plot, nodes(channel))
    inputs    = [channel.ports[port] for port in INPUTS]
    clamp     = stress.clamp_devices(channel)
    margin    = stress.input_margin(waveforms, inputs, channel.ports["vdd"], channel.ports["vss"])
    gate      = stress.gate_voltage(channel.devices, waveforms)
    junction  = stress.junction_bias(channel.devices, waveforms, channel.ports["vss"], clamp)
    untied    = stress.junction_bias(channel.devices, waveforms, channel.ports["vss"], clamp, untied=True)

    lines = []
    notes = []
    for name, worst in (("input_margin_v", margin), ("gate_v", gate), ("junction_v", junction),
                        ("junction_untied_v", untied)):
        figure, note = stress.report(name, worst, time, source)
        lines += figure
        notes.append(note)
    lines.append(f"junction_excluded = {len(clamp)}")

    for excursion in EXCURSIONS:
        lines.append(f"static_{excursion.name}_ua = {recoveries[excursion.name].static * 1e6:.5f}")
    for excursion in EXCURSIONS:
        lines.append(f"recovery_{excursion.name}_us = {recoveries[excursion.name].time * 1e6:.4f}")
    lines.append(f"recovery_us = {slowest.value * 1e6:.4f}")

    for node in inputs:
        voltage = waveforms(node)
        index = int(np.argmax(voltage))
        lines.append(f"{node}_peak_v = {voltage[index]:.4f}")
        notes.append(f"peak {node} at {time[index] * 1e6:.4f} us and {source[index] * 1e6:.3f} uA")

    notes.append(f"worst recovery_us {slowest.key}")
    excluded = ", ".join(device.describe() for device in clamp) or "none"
    notes.append(f"input clamp left out of junction_v: {excluded}")
    return lines + notes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, header, netlist_file):
    channel = netlist.load_channel(TOP_FILE, netlist_file)
    plot = bench.run_transient(folder, "fault", deck_text(header, netlist_file, channel), TIMEOUT)
    return figures(plot, channel)


if __name__ == "__main__":
    sys.exit(bench.command_main("fault", run))
