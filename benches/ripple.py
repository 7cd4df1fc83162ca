# ----------------------------------------------------------------------------
# ripple.py: output ripple for a 100 kHz ripple on VDD
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoomax import measure, raw

FREQUENCY = 100e3
SETTLE    = 3
PERIODS   = 5

START = SETTLE / FREQUENCY
STOP  = START + PERIODS / FREQUENCY

plot = raw.read(Path(os.environ["SIGNOFF_DIR"]) / "ripple.raw").plot("transient analysis")
time, output = measure.record(plot["time"], plot["i(vo)"])
time, supply = measure.record(plot["time"], plot["v(vdd)"])

# whole periods after the settling ones
ripple = measure.peak_to_peak(time, output, FREQUENCY, START, PERIODS)
mean   = measure.window_mean(time, output, START, STOP)
centre = measure.window_mean(time, supply, START, STOP)
swing  = measure.peak_to_peak(time, supply, FREQUENCY, START, PERIODS)

print(f"iout_pp_na = {ripple * 1e9:.3f}")
print(f"iout_mean_ua = {mean * 1e6:.5f}")
print(f"supply_centre_v = {centre:.4f}")
print(f"supply_pp_mv = {swing * 1e3:.2f}")
