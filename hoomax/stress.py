# ----------------------------------------------------------------------------
# stress.py: gate voltage, junction bias and input margin over a run
# ----------------------------------------------------------------------------

import re
from typing import NamedTuple

import numpy as np

from hoomax.bench import BenchError
from hoomax.measure import MeasureError

POLARITY = re.compile(r"(?:^|_)([np])fet(?:_|$)", re.IGNORECASE)

# input clamp, by the nets of its drain and source
CLAMP_CELL  = "hoomax_input"
CLAMP_PORTS = ("inp", "inn")

# lowest input allowed, below VSS
INPUT_BELOW = 0.3


class Stress(NamedTuple):
    value: float
    where: object
    kind:  str
    index: int


# ----------------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------------

class Waveforms:
    """Voltages of simulator nodes over one record, ground being zero."""

    def __init__(self, time, voltages):
        self.time = np.asarray(time, dtype=float)
        if self.time.ndim != 1 or self.time.size < 2:
            raise MeasureError(f"time of {self.time.size} points is no record")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise MeasureError("time is not a finite, increasing record")
        self.voltages = {}
        for node, values in voltages.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise MeasureError(f"node '{node}' has {values.size} points, the record {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"node '{node}' holds non-finite voltages")
            self.voltages[node.lower()] = values

    @classmethod
    def from_plot(cls, plot, nodes):
        """Voltages of nodes from a transient plot, each saved as v(node)."""
        return cls(plot.scale.real, {node: plot[f"v({node})"].real for node in nodes if node != "0"})

    def __call__(self, node):
        if node == "0":
            return np.zeros_like(self.time)
        try:
            return self.voltages[node.lower()]
        except KeyError:
            raise MeasureError(f"node '{node}' was not saved in the record") from None


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def polarity(model):
    """'n' or 'p' from a MOSFET model name."""
    match = POLARITY.search(model)
    if not match:
        raise MeasureError(f"model '{model}' names neither an nfet nor a pfet")
    return match.group(1).lower()


def terminals(device):
    """Drain and source nodes as the schematic device names them."""
    if device.swapped:
        return device.source, device.drain
    return device.drain, device.source


def gate_terms(device):
    """(kind, node, node) pairs whose difference in magnitude stresses the gate oxide."""
    drain, source = terminals(device)
    return [
        ("gate-source", device.gate, source),
        ("gate-drain",  device.gate, drain),
    ]


def junction_terms(device, substrate):
    """(kind, anode, cathode) of every junction, forward-biased when the anode is higher."""
    drain, source = terminals(device)
    if polarity(device.model) == "n":
        return [
            ("body-drain",  device.body, drain),
            ("body-source", device.body, source),
        ]
    return [
        ("drain-well",     drain,     device.body),
        ("source-well",    source,    device.body),
        ("substrate-well", substrate, device.body),
    ]


def clamp_devices(channel, cell=CLAMP_CELL, ports=CLAMP_PORTS):
    """Fingers in every instance of cell whose drain and source are the nets of its two ports."""
    blocks = [block for block in channel.blocks.values() if block.cell == cell]
    if not blocks:
        raise BenchError(f"the channel holds no instance of '{cell}'")
    found = []
    for block in blocks:
        missing = [port for port in ports if port not in block.ports]
        if missing:
            raise BenchError(f"'{cell}' has no port '{missing[0]}'")
        pair = {block.ports[port] for port in ports}
        found += [
            device for device in channel.devices
            if device.block == block.instance and {device.drain, device.source} == pair
        ]
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Each figure is the largest value over its candidates and the record, the
# first of equal ones kept: devices in order, then their terms, then time.

def largest(candidates):
    best = None
    for stress in candidates:
        if best is None or stress.value > best.value:
            best = stress
    if best is None:
        raise MeasureError("no candidates to pick the largest from")
    return best


def term_peak(waveforms, where, kind, first, second, magnitude=False):
    difference = waveforms(first) - waveforms(second)
    if magnitude:
        difference = np.abs(difference)
    index = int(np.argmax(difference))
    return Stress(float(difference[index]), where, kind, index)


def gate_voltage(devices, waveforms):
    """Largest |Vgs| or |Vgd| of any device over the record."""
    return largest(
        term_peak(waveforms, device, kind, first, second, magnitude=True)
        for device in devices
        for kind, first, second in gate_terms(device)
    )


def junction_bias(devices, waveforms, substrate, excluded=(), untied=False):
    """Largest forward bias of any junction of the devices not excluded, over the record.

    A junction whose two sides are one net (a body on its source) reads 0 V,
    so the figure never falls below 0. With untied, such junctions are left
    out and the figure is the largest bias across two nets, negative when
    every one of them is reversed.
    """
    skipped = {device.finger for device in excluded}
    return largest(
        term_peak(waveforms, device, kind, anode, cathode)
        for device in devices
        if device.finger not in skipped
        for kind, anode, cathode in junction_terms(device, substrate)
        if not (untied and anode == cathode)
    )


def input_margin(waveforms, inputs, vdd, vss, below=INPUT_BELOW):
    """Least of V - (VSS - below) and VDD - V over the inputs and the record."""
    candidates = []
    for node in inputs:
        for kind, first, second, offset in (("above VSS", node, vss, below), ("below VDD", vdd, node, 0.0)):
            margin = waveforms(first) - waveforms(second) + offset
            index = int(np.argmin(margin))
            candidates.append(Stress(-float(margin[index]), node, kind, index))
    worst = largest(candidates)
    return worst._replace(value=-worst.value)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(name, worst, time, source):
    """Figure lines of one stress figure and the text line naming where it occurs.

    name ends in _v, and the time and input of the worst point are printed
    under the name without it, as junction_worst_us for junction_v.
    """
    stem = name.removesuffix("_v")
    at_time  = float(time[worst.index])
    at_input = float(source[worst.index])
    where = worst.where.describe() if hasattr(worst.where, "describe") else str(worst.where)
    return [
        f"{name} = {worst.value:.6g}",
        f"{stem}_worst_us = {at_time * 1e6:.4f}",
        f"{stem}_worst_input_ua = {at_input * 1e6:.3f}",
    ], f"worst {name} {where}, {worst.kind}, at {at_time * 1e6:.4f} us and {at_input * 1e6:.3f} uA"
