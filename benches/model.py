# ----------------------------------------------------------------------------
# model.py: channel model fitted from block runs, against the transistors
# ----------------------------------------------------------------------------

import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoomax import bench, fit, measure, model, raw
from hoomax.bench import BenchError

TOP_FILE = ROOT / "ip" / "hoomax.spice"
TIMEOUT  = 600

AMPLITUDE      = 20e-6
LOW_FREQUENCY  = 10e3
HIGH_FREQUENCY = 1e6
SINE_START     = 100e-6
NOISE_INPUT    = 10e-6
NOISE_LOW      = 10.0
NOISE_HIGH     = 1e6
FULL_SCALE_RMS = 14.1e-6

# poles are fitted up to where the phase stays within some 20 degrees
POLE_BAND = 3e6

# IOUT voltage of the core's DC runs, and the span of its conductance runs
OUTPUT_LEVEL     = 1.2
OUTPUT_LOW       = 1.0
OUTPUT_HIGH      = 1.9
OUTPUT_STEP      = 0.15
CONDUCTANCE_AT   = (-20e-6, -10e-6, -5e-6, 0.0, 5e-6, 10e-6, 20e-6)
CAPACITANCE_AT   = 1e6

# The extracted core needs gmin stepping at every DC point, some 0.2 s each,
# so the core's transfer is swept finely only near zero.
CORE_SWEEPS = ((0.2e-6, 10e-9), (2e-6, 0.1e-6), (model.FULL_SCALE, 1e-6))
INPUT_STEP  = 1e-6

SUPPLY = """\
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg
"""


# ============================================================================
# Decks
# ============================================================================

def channel_deck(header, cells):
    """Whole channel: A and B at zero input, then the 10 kHz full-scale sine."""
    return f"""\
* model: channel levels at zero input and 10 kHz full-scale sine
.include {header}
.include {cells}
{bench.top_text(TOP_FILE)}
{bench.CHANNEL_BENCH}
.control
set num_threads=1
op
write model_levels.raw v(xdut.a) v(xdut.b)
destroy all

alterparam amplitude={AMPLITUDE:g}
alterparam frequency={LOW_FREQUENCY:g}
reset
save i(vo)
tran 20n 200u 0 20n
write model_sine.raw i(vo)
.endc
.end
"""


# KLU breaks .noise, so only the noise decks name the sparse solver.
SPARSE = "\n.options sparse\n"


def block_bench(header, cells, solver):
    """Models, cells, supplies and the bias tree that every block deck starts with."""
    return f"""\
.include {header}
.include {cells}
{solver}
{SUPPLY}
XBIAS vdd  0    iref vbn vbnc vbp vbpc                   hoomax_bias
"""


def input_circuit(header, cells, level_a, level_b, solver=""):
    """hoomax_input with the CT model on its inputs and A and B held at the core's levels."""
    return f"""\
{block_bench(header, cells, solver)}
* current-transformer model, Norton, VM reads the source current
ICT   inn  ict  dc 0 ac 1
VM    ict  inp  0
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

XDUT  vdd  0    inp inn a b vbn vbnc vbp vbpc            hoomax_input

* The core's inputs are held at their zero-input levels. The fold outputs are
* cascodes of some 13 nS (input_gout_ns), so the core's own input impedance
* would move I1 and I2 by a few nA at most.
VA    a    0    {level_a:.6f} ac 0
VB    b    0    {level_b:.6f}
"""


def input_deck(header, cells, level_a, level_b):
    return f"""\
* model: hoomax_input alone, DC and AC
{input_circuit(header, cells, level_a, level_b)}
.control
set num_threads=1
dc ict {-model.FULL_SCALE:g} {model.FULL_SCALE:g} {INPUT_STEP:g}
write model_input_dc.raw i(vm) i(va) i(vb)

ac dec 20 1k 100meg
write model_input_ac.raw i(va) i(vb)

* output admittance at A
alter @ict[acmag] = 0
alter @va[acmag] = 1
ac dec 20 1k 100meg
write model_input_y.raw i(va)
.endc
.end
"""


def input_noise_deck(header, cells, level_a, level_b):
    return f"""\
* model: hoomax_input alone, output noise
{input_circuit(header, cells, level_a, level_b, SPARSE)}
* half difference (I2 - I1)/2 as a noiseless 1 V/A voltage
BSENSE sense 0  v = 0.5 * (i(vb) - i(va))

.control
set num_threads=1
alter ict dc = {NOISE_INPUT:g}
noise v(sense) ict dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1

* The spectrum is the plot before the integrated noise, whatever its number.
setplot previous
write model_input_noise.raw onoise_spectrum
.endc
.end
"""


def core_circuit(header, cells, common, resistance, capacitance, load, solver=""):
    """hoomax_core fed with the input block's standing current, output resistance and capacitance."""
    return f"""\
{block_bench(header, cells, solver)}
* branch currents Idc - d into A and Idc + d into B, d set by VIN in volts
VIN   iin  0    0 ac 1
BA    vdd  sa   i = {common:.6e} - v(iin)
BB    vdd  sb   i = {common:.6e} + v(iin)
RA    vdd  sa   {resistance:.6e} noisy=0
RB    vdd  sb   {resistance:.6e} noisy=0
CA    sa   0    {capacitance:.6e}
CB    sb   0    {capacitance:.6e}
VA    sa   a    0
VB    sb   b    0

XDUT  vdd  0    a b iout vbn vbnc vbp vbpc               hoomax_core
{load}"""


HELD_OUTPUT = f"""
* IOUT held at a fixed voltage
VO    iout 0    {OUTPUT_LEVEL:g}
"""

LOADED_OUTPUT = f"""
* load
VO    iout load 0
RL    load vl   20k
CL    load 0    2p
VL    vl   0    {OUTPUT_LEVEL:g}
HSENSE sense 0  VO   1
"""


def core_deck(header, cells, common, resistance, capacitance):
    lines = [f"""\
* model: hoomax_core alone, DC
{core_circuit(header, cells, common, resistance, capacitance, HELD_OUTPUT)}
.control
set num_threads=1
set appendwrite
"""]
    for span, step in CORE_SWEEPS:
        lines.append(f"dc vin {-span:g} {span:g} {step:g}\n"
                     f"write model_core_dc.raw i(va) i(vb) i(vo)\n")
    for level in CONDUCTANCE_AT:
        lines.append(f"alter vin dc = {level:g}\n"
                     f"dc vo {OUTPUT_LOW:g} {OUTPUT_HIGH:g} {OUTPUT_STEP:g}\n"
                     f"write model_core_go.raw i(va) i(vb) i(vo)\n")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def core_ac_deck(header, cells, common, resistance, capacitance):
    return f"""\
* model: hoomax_core alone, AC and output noise into the load
{core_circuit(header, cells, common, resistance, capacitance, LOADED_OUTPUT, SPARSE)}
.control
set num_threads=1
alter vin dc = {NOISE_INPUT:g}
ac dec 20 1k 100meg
write model_core_ac.raw i(vo)
noise v(sense) vin dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1
setplot previous
write model_core_noise.raw onoise_spectrum
.endc
.end
"""


# ============================================================================
# Runs
# ============================================================================

def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log, returncode = bench.run_ngspice(deck, folder / f"{name}.log", TIMEOUT)
    bench.check_log(log, returncode, deck)
    return {output: raw.read(folder / output) for output in outputs}


def only(records, name, plot):
    return records[name].plot(plot)


def level(plot, vector):
    values = plot[vector].real
    if values.size != 1:
        raise BenchError(f"{plot.path}: {vector} holds {values.size} values, not one operating point")
    return measure.finite_number(values[0], vector)


# ============================================================================
# Fits
# ============================================================================

def fit_input(records):
    dc = only(records, "model_input_dc.raw", "dc transfer characteristic")
    branches = fit.input_branches(dc["i(vm)"].real, dc["i(va)"].real, dc["i(vb)"].real)

    ac = only(records, "model_input_ac.raw", "ac analysis")
    half = model.difference(ac["i(va)"], ac["i(vb)"])
    pole = fit.pole(ac["frequency"].real, half, POLE_BAND)

    # Y = G + j w C at A, G at the lowest frequency and C at CAPACITANCE_AT
    y = only(records, "model_input_y.raw", "ac analysis")
    frequency = y["frequency"].real
    admittance = -y["i(va)"]
    index = int(np.argmin(np.abs(frequency - CAPACITANCE_AT)))
    conductance = float(admittance.real[0])
    if not conductance > 0:
        raise BenchError(f"output conductance at A is {conductance:g} S, not positive")
    capacitance = float(admittance.imag[index] / (2 * np.pi * frequency[index]))
    if not capacitance > 0:
        raise BenchError(f"output capacitance at A is {capacitance:g} F, not positive")

    spectrum = only(records, "model_input_noise.raw", "noise spectral density curves")
    noise = fit.noise(spectrum["frequency"].real, spectrum["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)
    return branches, pole, noise, conductance, capacitance


def fit_core(records):
    sweeps = records["model_core_dc.raw"].plots
    if len(sweeps) != len(CORE_SWEEPS):
        raise BenchError(f"model_core_dc.raw holds {len(sweeps)} plots, not {len(CORE_SWEEPS)}")

    d, iout = fit.nested_sweeps([
        (model.difference(sweep["i(va)"].real, sweep["i(vb)"].real), sweep["i(vo)"].real)
        for sweep in sweeps
    ])
    shape = fit.core_shape(d, iout)

    runs = records["model_core_go.raw"].plots
    if len(runs) != len(CONDUCTANCE_AT):
        raise BenchError(f"model_core_go.raw holds {len(runs)} plots, not {len(CONDUCTANCE_AT)}")
    voltage = runs[0].scale.real
    if any(run.scale.size != voltage.size or np.any(run.scale.real != voltage) for run in runs):
        raise BenchError("the conductance runs of model_core_go.raw sweep different IOUT voltages")
    levels = [float(np.mean(model.difference(run["i(va)"].real, run["i(vb)"].real))) for run in runs]
    conductance = fit.core_conductance(
        voltage, levels, [run["i(vo)"].real for run in runs], OUTPUT_LOW, OUTPUT_HIGH
    )

    ac = only(records, "model_core_ac.raw", "ac analysis")
    pole = fit.pole(ac["frequency"].real, ac["i(vo)"], POLE_BAND)

    spectrum = only(records, "model_core_noise.raw", "noise spectral density curves")
    noise = fit.noise(spectrum["frequency"].real, spectrum["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)
    return shape, conductance, pole, noise


# ============================================================================
# Main
# ============================================================================

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells  = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    try:
        # whole channel: core input levels and the transistors' sine
        channel = simulate(folder, "model_channel", channel_deck(header, cells),
                           ["model_levels.raw", "model_sine.raw"])
        levels = only(channel, "model_levels.raw", "operating point")
        level_a, level_b = level(levels, "v(xdut.a)"), level(levels, "v(xdut.b)")
        sine = only(channel, "model_sine.raw", "transient analysis")
        transistor_mean = measure.window_mean(
            sine["time"].real, sine["i(vo)"].real, SINE_START, SINE_START + 1 / LOW_FREQUENCY
        )

        # hoomax_input alone
        records = simulate(folder, "model_input", input_deck(header, cells, level_a, level_b),
                           ["model_input_dc.raw", "model_input_ac.raw", "model_input_y.raw"])
        records |= simulate(folder, "model_input_noise",
                            input_noise_deck(header, cells, level_a, level_b),
                            ["model_input_noise.raw"])
        branches, input_pole, input_noise, input_conductance, input_capacitance = fit_input(records)
        common = 0.5 * (branches.values["i1_dc"] + branches.values["i2_dc"])

        # hoomax_core alone, driven as the input block drives it
        drive = (header, cells, common, 1.0 / input_conductance, input_capacitance)
        records = simulate(folder, "model_core", core_deck(*drive),
                           ["model_core_dc.raw", "model_core_go.raw"])
        records |= simulate(folder, "model_core_ac", core_ac_deck(*drive),
                            ["model_core_ac.raw", "model_core_noise.raw"])
        shape, conductance, core_pole, core_noise = fit_core(records)
    except (BenchError, fit.FitError, raw.RawFileError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # chain
    input_block = model.InputBlock(
        **branches.values, pole_hz=input_pole.values["pole_hz"], **input_noise.values
    )
    go = {name: conductance.values[name] for name in ("go_0", "go_1", "go_2")}
    core = model.Core(**shape.values, **go, v_ref=OUTPUT_LEVEL,
                      pole_hz=core_pole.values["pole_hz"], **core_noise.values)
    channel_model = model.Channel(input_block, core)

    model_mean = channel_model.sine_mean(AMPLITUDE, LOW_FREQUENCY)
    model_high = channel_model.sine_mean(AMPLITUDE, HIGH_FREQUENCY)
    error, where = channel_model.static_error()
    g_pos, g_neg = channel_model.gains()
    white, corner = channel_model.noise(NOISE_INPUT)
    noise_rms = model.integrated_noise(white, corner, NOISE_LOW, NOISE_HIGH)

    # block parameters
    print(f"level_a_v = {level_a:.5f}")
    print(f"level_b_v = {level_b:.5f}")
    print(f"input_i1_dc_ua = {input_block.i1_dc * 1e6:.5f}")
    print(f"input_i2_dc_ua = {input_block.i2_dc * 1e6:.5f}")
    print(f"input_gain_1 = {input_block.gain_1:.6f}")
    print(f"input_gain_2 = {input_block.gain_2:.6f}")
    print(f"input_pole_mhz = {input_block.pole_hz / 1e6:.4g}")
    print(f"input_gout_ns = {input_conductance * 1e9:.4g}")
    print(f"input_cout_ff = {input_capacitance * 1e15:.4g}")
    print(f"input_noise_white_pa = {math.sqrt(input_block.noise_white) * 1e12:.4g}")
    print(f"input_flicker_corner_khz = {input_block.flicker_corner / 1e3:.4g}")
    print(f"core_g_pos = {core.g_pos:.6f}")
    print(f"core_g_neg = {core.g_neg:.6f}")
    print(f"core_i_zero_na = {core.i_zero * 1e9:.3f}")
    print(f"core_crossover_depth_na = {core.crossover_depth * 1e9:.3f}")
    print(f"core_crossover_width_ua = {core.crossover_width * 1e6:.4f}")
    print(f"core_handover_width_na = {core.handover_width * 1e9:.3f}")
    print(f"core_go_0_ns = {core.go_0 * 1e9:.4g}")
    print(f"core_go_1_ns_per_ua = {core.go_1 * 1e3:.4g}")
    print(f"core_go_2_ns_per_ua2 = {core.go_2 * 1e-3:.4g}")
    print(f"core_pole_mhz = {core.pole_hz / 1e6:.4g}")
    print(f"core_noise_white_pa = {math.sqrt(core.noise_white) * 1e12:.4g}")
    print(f"core_flicker_corner_khz = {core.flicker_corner / 1e3:.4g}")

    # channel
    print(f"g_pos = {g_pos:.6f}")
    print(f"g_neg = {g_neg:.6f}")
    print(f"gain_mismatch_ppm = {(g_pos - g_neg) * 1e6:.1f}")
    print(f"offset_na = {channel_model.offset() * 1e9:.3f}")
    print(f"pole_mhz = {channel_model.pole_hz / 1e6:.4g}")
    print(f"noise_white_pa = {math.sqrt(white) * 1e12:.4g}")
    print(f"flicker_corner_khz = {corner / 1e3:.4g}")
    print(f"noise_rms_na = {noise_rms * 1e9:.4f}")
    print(f"dr_db = {20 * math.log10(FULL_SCALE_RMS / noise_rms):.3f}")
    print(f"static_error_na = {error * 1e9:.3f}")
    print(f"static_error_at_ua = {where * 1e6:.3f}")
    print(f"mean_1m_ua = {model_high * 1e6:.5f}")
    print(f"ratio_1m = {model_high / model_mean:.5f}")

    # agreement
    print(f"mean_10k_ua = {model_mean * 1e6:.5f}")
    print(f"transistor_mean_10k_ua = {transistor_mean * 1e6:.5f}")
    print(f"sine_diff_na = {abs(model_mean - transistor_mean) * 1e9:.3f}")

    # residuals
    print(f"residual_input_na = {branches.residual * 1e9:.4g}")
    print(f"residual_core_na = {shape.residual * 1e9:.4g}")
    print(f"residual_conductance_na = {conductance.residual * 1e9:.4g}")
    print(f"residual_conductance_spread_ns = {conductance.values['go_spread'] * 1e9:.4g}")
    print(f"residual_input_pole = {input_pole.residual:.4g}")
    print(f"residual_core_pole = {core_pole.residual:.4g}")
    print(f"residual_input_noise_db = {input_noise.residual:.4g}")
    print(f"residual_core_noise_db = {core_noise.residual:.4g}")

    # parameters for make linearity, read from this folder only
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "input": {name: getattr(input_block, name) for name in model.InputBlock.__dataclass_fields__},
        "core": {name: getattr(core, name) for name in model.Core.__dataclass_fields__},
        "load": {name: getattr(channel_model.load, name) for name in model.Load.__dataclass_fields__},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
