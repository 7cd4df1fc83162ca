# ----------------------------------------------------------------------------
# static.py: DC transfer error and input clamp leakage
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoomax import bench, measure, netlist, raw, stress
from hoomax.bench import BenchError

TOP_FILE = ROOT / "ip" / "hoomax.spice"
TIMEOUT  = 600

FULL_SCALE = 20e-6
STEP       = 0.5e-6
POINTS     = int(round(2 * FULL_SCALE / STEP)) + 1


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The clamp is found by its nets, so its currents are saved under the fingers
# of the simulated netlist, schematic or extracted. ngspice writes a saved
# device current as i(@m...[id]), and gives id as a magnitude whichever way
# the channel conducts.

QUANTITIES = ("id", "ibd", "ibs")


def current_vector(device, quantity):
    return f"@m.{device.finger}.m{device.model}[{quantity}]"


def deck_text(header, netlist_file, clamp):
    vectors = ["i(vo)", "i(vm)"] + [current_vector(device, name) for device in clamp for name in QUANTITIES]
    lines = [
        "* static: DC transfer from -20 to +20 uA",
        f".include {header}",
        f".include {netlist_file}",
        bench.top_text(TOP_FILE),
        bench.source_bench("dc 0"),
        ".control",
        "set num_threads=1",
    ]
    for first in range(0, len(vectors), bench.SAVE_WIDTH):
        lines.append("save " + " ".join(vectors[first:first + bench.SAVE_WIDTH]))
    lines += [
        f"dc ict {-FULL_SCALE * 1e6:g}u {FULL_SCALE * 1e6:g}u {STEP * 1e6:g}u",
        "write static.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def saved(plot, device, quantity):
    return np.asarray(plot[f"i({current_vector(device, quantity)})"], dtype=float)


def clamp_channel(plot, clamp):
    """Sum of the clamp fingers' channel currents, a bound on the current between the inputs."""
    return sum(np.abs(saved(plot, device, "id")) for device in clamp)


def clamp_junction(plot, clamp, node):
    """Junction leakage of the clamp fingers from one input into the substrate."""
    total = np.zeros(len(plot.scale))
    for device in clamp:
        if device.drain == node:
            total = total + np.abs(saved(plot, device, "ibd"))
        if device.source == node:
            total = total + np.abs(saved(plot, device, "ibs"))
    return total


def figures(plot, clamp, inputs):
    source = np.asarray(plot["i(vm)"], dtype=float)
    output = np.asarray(plot["i(vo)"], dtype=float)
    if not (np.isfinite(source).all() and np.isfinite(output).all()):
        raise measure.MeasureError("the sweep holds a point that is not finite")
    if len(source) != POINTS:
        raise measure.MeasureError(f"the sweep holds {len(source)} points, not {POINTS}")
    if abs(source[0] + FULL_SCALE) > 1e-12 or abs(source[-1] - FULL_SCALE) > 1e-12:
        raise measure.MeasureError("the sweep does not run from -20 to +20 uA")
    for device in clamp:
        if inputs["inp"] not in (device.drain, device.source) or inputs["inn"] not in (device.drain, device.source):
            raise BenchError(f"clamp finger {device.finger} does not join INP and INN")

    error = np.abs(output - np.abs(source))
    zero = int(np.argmin(np.abs(source)))
    worst = int(np.argmax(error))
    channel = clamp_channel(plot, clamp)
    junction = np.maximum(clamp_junction(plot, clamp, inputs["inp"]), clamp_junction(plot, clamp, inputs["inn"]))
    return [
        f"error_na = {error[worst] * 1e9:.6g}",
        f"zero_error_na = {error[zero] * 1e9:.6g}",
        f"clamp_channel_pa = {channel.max() * 1e12:.6g}",
        f"clamp_junction_pa = {junction.max() * 1e12:.6g}",
        f"clamp_fingers = {len(clamp)}",
        f"worst error at {source[worst] * 1e6:.2f} uA",
    ]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, header, netlist_file):
    channel = netlist.load_channel(TOP_FILE, netlist_file)
    clamp = stress.clamp_devices(channel)
    if not clamp:
        raise BenchError("no input clamp found between INP and INN of hoomax_input")
    inputs = {port: channel.ports[port] for port in ("inp", "inn")}

    deck = folder / "static.sp"
    deck.write_text(deck_text(header, netlist_file, clamp))
    (folder / "static.raw").unlink(missing_ok=True)
    log, returncode = bench.run_ngspice(deck, folder / "static.log", TIMEOUT)
    bench.check_log(log, returncode, deck)
    plot = raw.read(folder / "static.raw").plot("dc transfer characteristic")
    return figures(plot, clamp, inputs)


if __name__ == "__main__":
    sys.exit(bench.command_main("static", run))
