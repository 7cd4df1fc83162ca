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
its excess over after a rise of some 45 mV at tt. The clamp's tail is set
by a replica of one branch at balance, which holds 28 to 50 nA in its
steering device at zero input at every locked corner and at sf and fs
(operating points of the schematic, doc/design_notes.rst section 12). The
steering devices and their replica sit in wells on VW, held 0.25 V above
the replica's balance node by 5 µA through 50 kΩ, so that none of their
diodes can conduct when a branch runs dry beyond full scale, while their
gates can still reach the replica's operating point when fast NMOS meet
slow PMOS. In hoomax_input a diode-connected nfet each way between INP and
INN returns a fault current beyond Idc to the other input.

## Layout

Every leaf is drawn by a short klayout.db script in the kit's 5 V devices.
The steps that every script repeats are shared in layout/primitives.py: a
device row, a guard ring, a strap, and the tracks, channels and labels that
each script's tables name. No placement or route is searched. In hoomax_core
the lower Wilson units and every copy on G share one common-centroid array,
the steering-mirror units and the output PMOS units have their own, the
follower tail units and the replica sources each share a row with their
reference in the middle, and the steering pair and the loop capacitors are
symmetric. In hoomax_input the six Idc-sink units form one common-centroid
array, each fold pair its own, and the two regulated cascodes with their
amplifiers, capacitors and the input clamp are mirror images about the
block's axis. In hoomax_bias the NMOS unit sinks share one array and the
PMOS units another. Every array ends in dummies tied to their rail inside
guard rings. The areas below are the figures CELL.area_um2 of the LVS runs
in the `make signoff` of 2026-12-25 14:50 UTC, reported only.

| Cell | Script | Size | Area |
|---|---|---|---|
| hoomax_core | layout/hoomax_core.py | 564.4 µm by 82.0 µm | 46255 µm² |
| hoomax_input | layout/hoomax_input.py | 260.0 µm by 65.4 µm | 16988 µm² |
| hoomax_bias | layout/hoomax_bias.py | 152.6 µm by 55.6 µm | 8487 µm² |

![hoomax_core layout](doc/hoomax_core_layout.png)

![hoomax_input layout](doc/hoomax_input_layout.png)

![hoomax_bias layout](doc/hoomax_bias_layout.png)

## Results

Every channel figure below comes from the transistors with all three leaves
drawn and extracted (capacitance only), except the two model rows, which
come from the channel model fitted by the model bench from block runs with
the same extracted netlists. All come from one `make signoff` (the five
configurations of signoff/ run at once) on 2026-12-25 at 14:50 UTC, whose
tables are written to build/signoff/NAME/spec/table.md. The tt column is the
typical corner, and the worst column is the worst of the five locked
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), with the corner named. The
sign-off labels each row of the channel's configuration by the netlist it
was given, and the last column names the leaves that were extracted.

| Row | Limit | tt | Worst, corner | Status | Extracted |
|---|---|---|---|---|---|
| rectify_tt, 10 kHz half-cycle mean error | ≤ 400 nA | 1.7 nA | 1.7 nA, tt | met | bias, input, core |
| rectify, same at every corner | ≤ 400 nA | 1.7 nA | 12.8 nA, ff_hot | met | bias, input, core |
| static_error, DC -20 to +20 µA, nominal devices | ≤ 400 nA | 17.5 nA | 29.5 nA, ff_cold | met | bias, input, core |
| static_error_stretch | ≤ 200 nA | 17.5 nA | 29.5 nA, ff_cold | met (stretch) | bias, input, core |
| crossover_positive, crossover_negative | 0.9 to 1.1 | 0.9995 | 0.9964, ff_cold | met | bias, input, core |
| sine_mean_10k | 12.33 to 13.13 µA | 12.731 µA | 12.745 µA, ff_hot | met | bias, input, core |
| sine_ratio_1m | 0.97 to 1.03 | 0.994 | 0.990, ss_hot | met | bias, input, core |
| zero_offset, mean + 3σ of 30 samples | ≤ 1.2 µA | 1.035 µA | tt only | met | bias, input, core |
| dynamic_range (.noise estimate) | ≥ 60 dB | 70.7 dB | 70.3 dB, ff_hot | met | bias, input, core |
| dynamic_range_stretch | ≥ 70 dB | 70.7 dB | 70.3 dB, ff_hot | met (stretch) | bias, input, core |
| pm_regulated_cascode | ≥ 55° | 85.5° | 85.5°, tt | met | bias, input, core |
| pm_wilson | ≥ 45° | 57.0° | 54.1°, ff_cold | met | bias, input, core |
| startup, 50 µs after a 10 µs ramp | ≤ 400 nA | 17.5 nA | 29.5 nA, ff_cold | met | bias, input, core |
| supply_current | ≤ 600 µA | 497 µA | tt only | met | bias, input, core |
| model_agreement, model against transistors, 10 kHz mean | ≤ 100 nA | 0.28 nA | tt only | met | model; bias, input, core |
| core_area, bounding box | reported | 46255 µm² | | reported only | core, LVS run |
| core_static, hoomax_core alone | ≤ 400 nA | 18.4 nA | 28.4 nA, ff_cold | met | core |
| input_static, hoomax_input alone | ≤ 400 nA | 2.8 nA | 14.9 nA, ff_hot | met | input |
| bias_supply, hoomax_bias alone | ≤ 600 µA | 52.0 µA | tt only | met | bias |
| headroom (project row) | ≥ 0.2 V | 0.500 V | 0.263 V, ff_hot | met | bias, input, core |
| pm_wilson_sweep (project row) | ≥ 45° | 57.0° | 54.1°, ff_cold | met | bias, input, core |
| ringing (project row) | ≤ 400 nA | 24.8 nA | 32.4 nA, ff_cold | met | bias, input, core |
| pm_clamp (project row) | ≥ 45° | 70.9° | 70.7°, ss_hot | met | bias, input, core |
| pm_replica (project row) | ≥ 45° | 63.6° | 58.4°, ff_cold | met | bias, input, core |
| overload_recovery (project row) | ≤ 5 µs | 0.042 µs | 0.065 µs, ss_hot | met | bias, input, core |
| model_static_error (project row), model's sweep in 10 nA steps | ≤ 400 nA | 17.4 nA | 29.3 nA, ff_cold | met | model; bias, input, core |
| supply_rejection (project row), 100 Hz to 100 kHz | ≤ 100 nA/V | 35.2 nA/V | 47.8 nA/V, ss_hot | met | bias, input, core |
| supply_coupling (project row), 100 kHz to 10 MHz | ≤ 100 fF | 71.6 fF | 79.0 fF, ss_cold | met | bias, input, core |
| supply_ripple (project row), 200 mV at 100 kHz | ≤ 40 nA | 5.8 nA | 6.6 nA, ss_hot | met | bias, input, core |
| fault_input_margin (project row), ±100 µA for 50 µs | ≥ 0 V | 0.484 V | 0.449 V, ss_cold | met | bias, input, core |
| fault_gate_v (project row) | ≤ 5.0 V | 2.65 V | 3.22 V, ff_hot | met | bias, input, core |
| fault_recovery (project row) | ≤ 5 µs | 0.474 µs | 0.520 µs, ss_cold | met | bias, input, core |
| junction_forward_v (project row), fault | ≤ 0.3 V | 0 V | 0 V, every corner | met | bias, input, core |
| junction_forward_overload (project row), ±30 µA | ≤ 0.3 V | 0 V | 0 V, every corner | met | bias, input, core |

The skew configuration, signoff/hoomax_skew.toml, holds the rows of the
next table at sf and fs, -40 and 125 °C, 3.0 and 3.6 V, with all three
leaves extracted and nominal passives. It also holds the
supply rows at ff and tt at -40 °C and 3.0 V, and the headroom and supply
rows at ff, 125 °C with high resistors (ff_hot_rc_high), where `make
crossings` once found the fold cascode below 0.2 V. The table comes from
the clean-clone run of .ci/run of 2026-12-25 15:26 UTC, in which every
figure of the first table and of the other skew corners came out the same
to the last digit, and which was the first to hold ff_hot_rc_high. The
least headroom at the eight sf and fs cases is 0.213 V (sf_hot_3v6, XCB).

| Row | Limit | Range over the corners | Worst, corner |
|---|---|---|---|
| sine_mean_10k | 12.33 to 13.13 µA | 12.724 to 12.739 µA | 12.724 µA, sf_hot_3v0 |
| sine_ratio_1m | 0.97 to 1.03 | 0.987 to 0.997 | 0.987, sf_cold_3v6 |
| headroom | ≥ 0.2 V | 0.209 to 0.619 V | 0.209 V, ff_hot_rc_high |
| pm_regulated_cascode | ≥ 55° | 85.5° to 85.7° | 85.5°, sf_cold_3v0 |
| pm_wilson, pm_wilson_sweep | ≥ 45° | 55.5° to 59.5° | 55.5°, fs_cold_3v0 |
| pm_clamp | ≥ 45° | 65.0° to 127.7° | 65.0°, fs_cold_3v6 |
| pm_replica | ≥ 45° | 56.2° to 73.9° | 56.2°, fs_cold_3v6 |
| supply_rejection | ≤ 100 nA/V | 31.4 to 62.7 nA/V | 62.7 nA/V, fs_hot_3v0 |
| supply_coupling | ≤ 100 fF | 50.0 to 99.7 fF | 99.7 fF, fs_hot_3v0 |

The supply rows hold DC inputs of -20, -10, 0, +10 and +20 µA. The worst
point of the rejection lies at 100 kHz and -20 µA at every locked corner.
That of the coupling lies at 100 kHz and -20 µA at ss_hot and fs_hot_3v0,
and between 2.8 and 5.6 MHz at the other locked corners. The coupling at
fs_hot_3v0 meets its limit by 0.3 fF. It follows the drop across XRPC,
which sets the Vsd of the PMOS mirrors under VBPC and tracks the resistor
corner, while a larger drop would take the fold cascode below 0.2 V at ff,
125 °C with high resistors (doc/design_notes.rst, section 12.3). The drop
is least with low resistors, and the coupling exceeds 100 fF with slow
transistors at 125 °C and 3.0 V when resistors and capacitors are low, a
crossing that neither CI nor `make crossings` holds (datasheet section 10,
signoff/pending). The
junction rows read 0 V because a junction with its body on its own source
counts and never reverses. The fault and overload benches also print the
largest bias across two nets, which stays reversed at every corner
(-0.007 V at most, ss_hot). The offset bench prints the mean and the sigma
of the signed zero-input current over its 30 samples, 0.250 µA and
0.262 µA at tt. The rows that the specification gives on the schematic
(zero_offset, dynamic_range and the phase margins) were also run with the
schematics of all three leaves, outside CI on 2026-12-25: 0.944 µA,
70.33 dB worst (ff_hot), 85.5° and 54.0° worst (ff_cold), all met
(datasheet section 5.1). The model's 10 kHz mean is 12.7310 µA at tt
against 12.7307 µA from the transistors. `make linearity` sweeps the model
at every corner and recorded a worst static error of 29.3 nA at ff_cold on
2026-12-25 (doc/linearity.txt). The static, headroom, loop and start-up
benches at the crossings of the ranges (ss_cold at 3.6 V, ff_hot at 3.0 V
and the passives against the transistors) and the static, crossover and
start-up rows at the skew corners are run outside CI by `make crossings`.
Every row of their benches is met there (doc/design_notes.rst, sections 6
and 12).

The five configurations ended SIGNOFF PASS. The two circuit faults were
caught at every corner by the channel's configuration, and the three
layout faults by LVS in the configurations of the drawn leaves, each of
which found zero DRC errors and a matching LVS. signoff/pending holds the
parts not built yet (power-down, the second channel, the drawn tops, the
views and the static error over mismatch samples) and the supply coupling at ss, 125 °C, 3.0 V with low passives,
which no configuration holds.
The datasheet, doc/datasheet.rst, gives every figure with its minimum,
typical and maximum over the corners, the model's parameters and its
agreement with the transistors, and the main curves, which `make plots`
draws from tt runs of the extracted channel.

## Sign-off

The project needs the `signoff` command, which is installed on the design
machines with ngspice 45, Magic, Netgen and the sky130A kit under $PDK_ROOT.
It judges the benches against the locked specification rows in
signoff/hoomax.limits.toml (the channel) and in the limits of each drawn
leaf, signoff/hoomax_core.limits.toml, signoff/hoomax_input.limits.toml and
signoff/hoomax_bias.limits.toml (each leaf alone, with its DRC, LVS and
extraction). A fifth configuration, signoff/hoomax_skew.toml, holds the
channel's sine, headroom, loop and supply rows at the skew corners sf and
fs (-40 and 125 °C, 3.0 and 3.6 V), its supply rows at ff and tt at -40 °C
and 3.0 V, and its headroom and supply rows at ff, 125 °C with high
resistors. It includes no locked file, so its rows restate the
limits of the channel's own rows. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also holds the rows, cells and faults that are not
built yet and the figures missed at crossings that no configuration holds.

CI runs the five configurations at once, the channel's at normal priority
and the others niced behind it, since the channel's rows and then its
fault reruns are the longest chain. The clean-clone run of .ci/run on
2026-12-25 15:26 UTC on 8 cores, with an empty HOME, took 14 min 3 s in
all, and the configurations took the times of the next table, each
measured from its own start while the others ran beside it.

| Configuration | Time |
|---|---|
| signoff/hoomax.toml | 709 s |
| signoff/hoomax_skew.toml | 798 s |
| signoff/hoomax_core.toml | 535 s |
| signoff/hoomax_input.toml | 462 s |
| signoff/hoomax_bias.toml | 51 s |

`make signoff` alone has taken 10 to 12.5 minutes for the same benches in
other runs on this machine, whose speed varies by some 20 % from run to run
(doc/design_notes.rst, section 12.7). The 15-minute budget of CI is met
with little to spare.

## Use

Two commands do all the set-up work. The Makefile builds the project's
Python environment in build/venv from requirements.txt, and every target
below uses it.

| Command | What it does |
|---|---|
| `make sim` | draws the leaves, runs the whole channel in transient at tt (CORNER=name for another corner), prints the rectify and sine figures and writes build/rectify_tt.png |
| `make test` | what CI runs: the pytest suite, then `signoff run` whole on every configuration in signoff/, all at once, then prints signoff/pending |

A corner name that the locked file does not define (for example
`make sim CORNER=nokit`) stops with an error that lists the corners.
.ci/run installs the system packages and then calls `make test`. The
other targets are listed in the next table.

| Command | What it does |
|---|---|
| `make layout` | draws hoomax_core, hoomax_bias and hoomax_input into build/gds/, using the pip klayout package of build/venv |
| `make layout-plot` | redraws the three layout plots of doc/ from that GDS |
| `make plots` | redraws every plot of doc/: rectify_tt.png from the tt run of `make sim`, the transfer, sine, noise and loop-gain plots from tt runs of their benches in build/plots, then runs `make linearity` and `make layout-plot` |
| `make linearity` | runs the model bench at the five corners and sweeps the model from -20 to +20 µA in 10 nA steps, writing doc/linearity.png and the record doc/linearity.txt |
| `make crossings` | outside CI, runs the static, headroom, loops and startup benches at the crossings of the ranges (ss_cold at 3.6 V, ff_hot at 3.0 V, the passives against the transistors), and the static, crossover, sine, headroom, loops, startup and rejection benches at every corner of signoff/hoomax_skew.toml, then fails if any row is missed, and collects build/crossings/values.csv |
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
| benches/ | one ngspice deck per bench, with Python post scripts, and the static, headroom, loops, fault, overload and model command benches |
| hoomax/ | measurement code and the channel model: raw-file reader, netlist walk, half-cycle means, device stress, Tian loop gain, probe insertion, model and its fits, linearity sweep, plots |
| layout/ | the shared row, ring and strap drawing, and one klayout.db script per drawn leaf |
| tests/ | pytest suite, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the channel, of the channel at the skew corners and of each drawn leaf, copies of the locked limits, open items, and crossings.py, which generates the configurations of `make crossings` |
| doc/ | datasheet, design review, design notes, plots and the linearity record |
