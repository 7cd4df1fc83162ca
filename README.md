# hoomax

hoomax is a current-mode precision full-wave rectifier IP for the AC
current-sense channel of a motor-control chip. It is built in SKY130 with the
5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and runs from 3.0 to 3.6 V over
-40 to 125 °C. The floating current-transformer secondary drives two
regulated-cascode inputs, each biased at Idc = 30 µA, so the branch currents
I1 = Idc - Iin and I2 = Idc + Iin never fall below 10 µA at the full scale of
±20 µA. A simultaneous min-max selector on a modified-Wilson mirror sinks
min(I1, I2) in both branches and steers the excess of the larger one through
two steering transistors. The cascoded output mirror sources
Iout = (max - min)/2 = |Iin| into the load, untrimmed and down to the zero
crossing.

## Block diagram

```
            IREF
             |
      +------+-------+   VBN VBNC VBP VBPC
      | hoomax_bias  |------------------------+-------------------+
      +--------------+                        |                   |
  CT  +-----------------------------+  I1   +-+-------------------+-+
 +--->| INP  hoomax_input           |------>| A   hoomax_core       |
 |    |      regulated cascodes,    |  I2   |     min-max core  +   |  IOUT
 +----| INN  Idc sinks, fold mirror |------>| B   output mirror     |------> load
      +-----------------------------+       +-----------------------+
```

In hoomax_core the lower Wilson pair shares the gate G. G is driven by an
NMOS follower from a PMOS follower pair on A and B, so the node of the
smaller branch sets both branch currents. A clamp pair compares A with B
and drives each steering gate, so the node of the new larger branch hands
its excess over after a rise of some 50 mV. The clamp's tail is set by a
replica of one branch at balance, which holds about 10 nA in each steering
device at zero input.

## Layout

hoomax_core (the min-max selector and the output mirror) is drawn by
layout/hoomax_core.py in the kit's 5 V devices. The lower Wilson units and
every copy on G share one common-centroid array, the steering-mirror units
and the output PMOS units have their own, the steering pair and the loop
capacitors are symmetric, and every array ends in dummies tied to their
rail inside guard rings. The core measures 390.1 µm by 76.4 µm, and the
figure hoomax_core.area_um2 of the LVS run gives 29786 µm², reported only.
hoomax_bias and hoomax_input are not drawn, and enter every run as
schematics.

![hoomax_core layout](doc/hoomax_core_layout.png)

## Results

Every channel figure below comes from the transistors with the drawn
hoomax_core extracted (capacitance only) and the schematics of hoomax_bias
and hoomax_input, except the two model rows, which come from the channel
model fitted by the model bench from block runs with the same netlists.
All come from one
`signoff run signoff/hoomax.toml` on 2026-12-25, whose table is written to
build/signoff/hoomax/spec/table.md, except core_static, which comes from
`signoff run signoff/hoomax_core.toml` on the same day. The tt column is the
typical corner, and the worst column is the worst of the five locked corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot), with the corner named.

| Row | Limit | tt | Worst, corner | Status | Source |
|---|---|---|---|---|---|
| rectify_tt, 10 kHz half-cycle mean error | ≤ 400 nA | 58.3 nA | 58.3 nA, tt | met | extracted core |
| rectify, same at every corner | ≤ 400 nA | 58.3 nA | 93.0 nA, ff_hot | met | extracted core |
| static_error, DC -20 to +20 µA | ≤ 400 nA | 74.3 nA | 124.1 nA, ff_hot | met | extracted core |
| static_error_stretch | ≤ 200 nA | 74.3 nA | 124.1 nA, ff_hot | met (stretch) | extracted core |
| crossover_positive, crossover_negative | 0.9 to 1.1 | 1.0046 | 1.0054, ss_hot | met | extracted core |
| sine_mean_10k | 12.33 to 13.13 µA | 12.791 µA | 12.825 µA, ff_hot | met | extracted core |
| sine_ratio_1m | 0.97 to 1.03 | 0.993 | 0.989, ss_hot | met | extracted core |
| zero_offset, mean + 3σ of 30 samples | ≤ 1.2 µA | 0.973 µA | tt only | met | extracted core |
| dynamic_range (.noise estimate) | ≥ 60 dB | 70.9 dB | 70.5 dB, ff_hot | met | extracted core |
| dynamic_range_stretch | ≥ 70 dB | 70.9 dB | 70.5 dB, ff_hot | met (stretch) | extracted core |
| pm_regulated_cascode | ≥ 55° | 85.6° | 85.6°, ff_cold | met | extracted core |
| pm_wilson | ≥ 45° | 57.2° | 53.3°, ff_cold | met | extracted core |
| startup, 50 µs after a 10 µs ramp | ≤ 400 nA | 54.4 nA | 83.8 nA, ff_hot | met | extracted core |
| supply_current | ≤ 600 µA | 467 µA | tt only | met | extracted core |
| model_agreement, model against transistors, 10 kHz mean | ≤ 100 nA | 0.25 nA | tt only | met | model and extracted core |
| model_static_error (project row), model's sweep in 10 nA steps | ≤ 400 nA | 73.2 nA | 122.4 nA, ff_hot | met | model |
| core_area, bounding box | reported | 29786 µm² | | reported only | drawn core, LVS run |
| core_static, hoomax_core alone | ≤ 400 nA | 65.3 nA | 106.8 nA, ff_hot | met | extracted core |
| headroom (project row) | ≥ 0.2 V | 0.445 V | 0.206 V, ff_hot | met | extracted core |
| pm_wilson_sweep (project row) | ≥ 45° | 57.2° | 53.4°, ff_cold | met | extracted core |
| ringing (project row) | ≤ 400 nA | 39.9 nA | 48.2 nA, ff_hot | met | extracted core |
| pm_clamp (project row) | ≥ 45° | 66.3° | 65.7°, ss_hot | met | extracted core |
| overload_recovery (project row) | ≤ 5 µs | 0.028 µs | 0.071 µs, ss_hot | met | extracted core |

The offset bench also prints the mean and the sigma of the signed zero-input
current over its 30 samples, 0.230 µA and 0.248 µA at tt. The rows that
the specification gives on the schematic (zero_offset, dynamic_range and the
phase margins) were also run with the schematic core outside CI on
2026-12-25: 1.009 µA, 70.48 dB worst (ff_hot), 85.6° and 52.4° worst
(ff_cold), all met (datasheet section 5.1). The model bench
prints its fitted parameters and its residuals, and the model's 10 kHz mean
is 12.7910 µA at tt against 12.7907 µA from the transistors. `make
linearity` sweeps the model at every corner and recorded a worst static
error of 122.4 nA at ff_hot on 2026-12-25 (doc/linearity.txt). The crossings
of the ranges (ss_cold at 3.6 V, ff_hot at 3.0 V and the passives against
the transistors) are run outside CI by `make crossings` and recorded in
doc/design_notes.rst, section 6. Every row of their four benches is met
there.

The channel run ended SIGNOFF PASS, with both circuit faults caught at every
corner, and the run of signoff/hoomax_core.toml ended SIGNOFF PASS, with
zero DRC errors, a matching LVS and the layout fault caught. signoff/pending
holds no open item. The datasheet, doc/datasheet.rst, gives every figure
with its minimum, typical and maximum over the corners, the model's
parameters and its agreement with the transistors, and the main curves,
which `make plots` draws from tt runs with the extracted core.

## Sign-off

The project needs the `signoff` command, which is installed on the design
machines with ngspice 45, Magic, Netgen and the sky130A kit under $PDK_ROOT.
It judges the benches against the locked specification rows in
signoff/hoomax.limits.toml (the channel) and signoff/hoomax_core.limits.toml
(the drawn core alone, with its DRC, LVS and extraction). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which also holds the
rows, cells and faults of the specification that are not built yet.

## Use

Two commands do all the set-up work. The Makefile builds the project's
Python environment in build/venv from requirements.txt, and every target
below uses it.

| Command | What it does |
|---|---|
| `make sim` | draws the core, runs the whole channel in transient at tt (CORNER=name for another corner), prints the rectify and sine figures and writes build/rectify_tt.png |
| `make test` | what CI runs: the pytest suite, then `signoff run` whole on every configuration in signoff/, then prints signoff/pending |

A corner name that the locked file does not define (for example
`make sim CORNER=nokit`) stops with an error that lists the corners.
.ci/run installs the system packages and then calls `make test`. The
other targets are listed in the next table.

| Command | What it does |
|---|---|
| `make layout` | draws hoomax_core with layout/hoomax_core.py into build/gds/hoomax_core.gds, using the pip klayout package of build/venv |
| `make layout-plot` | redraws doc/hoomax_core_layout.png from that GDS |
| `make plots` | redraws every plot of doc/: rectify_tt.png from the tt run of `make sim`, the transfer, sine, noise and loop-gain plots from tt runs of their benches in build/plots, then runs `make linearity` and `make layout-plot` |
| `make linearity` | runs the model bench at the five corners and sweeps the model from -20 to +20 µA in 10 nA steps, writing doc/linearity.png and the record doc/linearity.txt |
| `make crossings` | runs the static, headroom, loops and startup benches at the crossings of the ranges, outside CI, and collects build/crossings/values.csv |
| `make pending` | prints signoff/pending |

## Ports

The ports of the top-level subcircuit hoomax are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| IREF | input | 10 µA reference current into the pin, pin at about one NMOS Vgs |
| INP, INN | input | current-transformer terminals, held near 1 V, ±20 µA into INP and out of INN |
| IOUT | output | \|Iin\| sourced into the load, compliance 1.2 to 1.6 V used here |

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the top level hoomax.spice |
| benches/ | one ngspice deck per bench, with Python post scripts, and the headroom, loops and model command benches |
| hoomax/ | measurement code and the channel model: raw-file reader, half-cycle means, Tian loop gain, probe insertion, model and its fits, linearity sweep, plots |
| layout/ | klayout.db script of the drawn hoomax_core |
| tests/ | pytest suite, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the channel and of the drawn core, copies of the locked limits, open items, the crossed-passives generator |
| doc/ | datasheet, design review, design notes, plots and the linearity record |
