# ----------------------------------------------------------------------------
# rejection.py: supply rejection and coupling into the output
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoomax import measure, raw

REJECTION_LOW  = 100.0
REJECTION_HIGH = 100e3
COUPLING_LOW   = 100e3
COUPLING_HIGH  = 10e6

# load source of each copy of the channel and its DC input, as in the deck
INPUTS = {"vo1": -20e-6, "vo2": -10e-6, "vo3": 0.0, "vo4": 10e-6, "vo5": 20e-6}


def label(current):
    """Figure-name form of a DC input: m20, m10, 0, p10, p20."""
    if current == 0:
        return "0"
    return f"{'p' if current > 0 else 'm'}{abs(current) * 1e6:g}"


plot = raw.read(Path(os.environ["SIGNOFF_DIR"]) / "rejection.raw").plot("ac analysis")
frequency = plot["frequency"].real

# VDD carries 1 V of AC, so the load current is the response in A/V
rejections = {}
couplings  = {}
for source, current in INPUTS.items():
    response = plot[f"i({source})"]
    rejections[current] = measure.rejection(frequency, response, REJECTION_LOW, REJECTION_HIGH)
    couplings[current]  = measure.coupling(frequency, response, COUPLING_LOW, COUPLING_HIGH)

# worst input, the first of equal ones kept
rejection_input = measure.worst({current: peak.value for current, peak in rejections.items()}).key
coupling_input  = measure.worst({current: peak.value for current, peak in couplings.items()}).key

print(f"rejection_na_v = {rejections[rejection_input].value * 1e9:.4f}")
print(f"rejection_worst_hz = {rejections[rejection_input].frequency:.6g}")
print(f"rejection_worst_input_ua = {rejection_input * 1e6:g}")
for current, peak in rejections.items():
    print(f"rejection_{label(current)}_na_v = {peak.value * 1e9:.4f}")
    print(f"rejection_{label(current)}_hz = {peak.frequency:.6g}")

print(f"coupling_ff = {couplings[coupling_input].value * 1e15:.3f}")
print(f"coupling_worst_hz = {couplings[coupling_input].frequency:.6g}")
print(f"coupling_worst_input_ua = {coupling_input * 1e6:g}")
for current, peak in couplings.items():
    print(f"coupling_{label(current)}_ff = {peak.value * 1e15:.3f}")
    print(f"coupling_{label(current)}_hz = {peak.frequency:.6g}")
