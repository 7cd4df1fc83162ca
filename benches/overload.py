# ----------------------------------------------------------------------------
# overload.py: recovery from +-30 uA beyond full scale
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoomax import bench, measure, netlist, stress

TOP_FILE = ROOT / "ip" / "hoomax.spice"
TIMEOUT  = 600

LEVEL           = 10e-6
OVERLOAD        = 30e-6
RAMP            = 0.1e-6
OVERLOAD_LENGTH = 12e-6
HOLD            = 12e-6
CHANGE          = 0.1e-6
STEP            = 20e-9

TOLERANCE     = 400e-9
STATIC_SPREAD = 40e-9
STATIC_LENGTH = 2e-6
SOURCE_ERROR  = 1e-9

# The -10 uA level gets 8 us after the pass through zero.
SETTLES = (6e-6, 8e-6)

POINTS, EXCURSIONS = measure.excursions(LEVEL, OVERLOAD, SETTLES, RAMP, OVERLOAD_LENGTH, HOLD, CHANGE)
STOP = POINTS[-1][0]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(header, netlist_file, channel):
    # The 20 ns limit holds through the flat stretches too. At 100 ns the
    # trapezoidal rule leaves a step-to-step ringing of up to 200 nA on the output.
    vectors = ["i(vo)", "i(vm)"] + [f"v({node})" for node in channel.nodes()]
    return bench.transient_deck(
        "overload: +-30 uA beyond full scale and recovery to the +-10 uA output",
        header, netlist_file, TOP_FILE, bench.pwl(POINTS), vectors,
        f"tran {STEP * 1e9:g}n {STOP * 1e6:.6g}u 0 {STEP * 1e9:g}n", "overload.raw",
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

    waveforms = stress.Waveforms.from_plot(plot, channel.nodes())
    clamp = stress.clamp_devices(channel)
    junction = stress.junction_bias(channel.devices, waveforms, channel.ports["vss"], clamp)
    junction_lines, junction_note = stress.report("junction_v", junction, time, source)
    untied = stress.junction_bias(channel.devices, waveforms, channel.ports["vss"], clamp, untied=True)
    untied_lines, untied_note = stress.report("junction_untied_v", untied, time, source)

    lines = [
        f"static_positive_ua = {recoveries['positive'].static * 1e6:.5f}",
        f"static_negative_ua = {recoveries['negative'].static * 1e6:.5f}",
        f"recovery_positive_us = {recoveries['positive'].time * 1e6:.4f}",
        f"recovery_negative_us = {recoveries['negative'].time * 1e6:.4f}",
        f"recovery_us = {slowest.value * 1e6:.4f}",
        *junction_lines,
        f"junction_excluded = {len(clamp)}",
        junction_note,
        *untied_lines,
        untied_note,
    ]
    excluded = ", ".join(device.describe() for device in clamp) or "none"
    lines.append(f"input clamp left out of junction_v: {excluded}")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, header, netlist_file):
    channel = netlist.load_channel(TOP_FILE, netlist_file)
    plot = bench.run_transient(folder, "overload", deck_text(header, netlist_file, channel), TIMEOUT)
    return figures(plot, channel)


if __name__ == "__main__":
    sys.exit(bench.command_main("overload", run))
