==========================================================
hoomax: current-mode precision full-wave rectifier channel
==========================================================

1. Description
==============

hoomax turns the AC secondary current of a current transformer into its
magnitude, Iout = |Iin|, for the current-sense channel of a motor-control
chip. It is built in SKY130 with the 5 V devices (nfet_g5v0d10v5 and
pfet_g5v0d10v5) and runs from 3.0 to 3.6 V over -40 to 125 °C. Full scale is
±20 µA, and the static error stays within 400 nA untrimmed, down to the zero
crossing.

The floating transformer secondary drives two regulated-cascode inputs.
Each input sinks a standing current Idc of about 30 µA, and a PMOS fold
mirror delivers the branch currents I1 = Idc - Iin into node A and
I2 = Idc + Iin into node B, so neither branch falls below 10 µA at full
scale. The core is a simultaneous min-max selector on a modified-Wilson
mirror. Both Wilson branches sink min(I1, I2), and two steering transistors
pass the excess of the larger branch to a diode, so the max branch carries
min + |I1 - I2|. A clamp pair compares A with B and drives each steering
gate, so the node that takes over moves by only some 70 mV at a crossing
at tt. The cascoded output mirror sources Iout = (max - min)/2 into the
load. The steering devices sit in wells on VBNH, two NMOS Vgs above VSS,
so none of their diodes conducts when a branch runs dry beyond full scale,
and a diode-connected nfet each way between INP and INN returns a fault
current beyond Idc to the other input.

2. Block diagram
================

The channel consists of three leaf cells, joined by the top-level subcircuit
hoomax in ip/hoomax.spice.

::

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

The cells are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - File
     - Contents
   * - hoomax_bias
     - ip/hoomax_bias.spice
     - cascode bias-distribution mirror tree fed from IREF, drawn
   * - hoomax_input
     - ip/hoomax_input.spice
     - both regulated-cascode inputs, their Idc sinks, the PMOS fold
       mirror and the input clamp, drawn
   * - hoomax_core
     - ip/hoomax_core.spice
     - min-max selector (ip/hoomax_minmax.spice) and cascoded subtracting
       output mirror (ip/hoomax_outmirror.spice), drawn

3. Ports
========

The ports of the subcircuit hoomax are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground
   * - IREF
     - input
     - 10 µA reference current into the pin, pin at about one NMOS Vgs
   * - INP, INN
     - input
     - current-transformer terminals, held at about 1 V, full scale
       ±20 µA
   * - IOUT
     - output
     - \|Iin\| sourced into the load, compliance 1.0 to 1.9 V

4. Operating conditions
=======================

Every figure of this datasheet holds under the conditions of the next
table. They are also the conditions of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - supply VDD
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - temperature
     - -40 to 125 °C
     - 27 °C typical
   * - reference current IREF
     - 10 µA
     - from a source with 10 MΩ in parallel
   * - input current Iin
     - -20 to +20 µA
     - Norton source with 100 kΩ across INP and INN, 1 pF from each to VSS
   * - load on IOUT
     - 20 kΩ to 1.2 V, in parallel with 2 pF
     - output at 1.2 to 1.6 V over full scale

The five corners of the sign-off are listed in the next table. Resistors and
capacitors follow the transistors.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 °C
     - high
   * - ss_hot
     - ss
     - 3.0 V
     - 125 °C
     - high
   * - ff_cold
     - ff
     - 3.6 V
     - -40 °C
     - low
   * - ff_hot
     - ff
     - 3.6 V
     - 125 °C
     - low

5. Electrical characteristics
=============================

5.1 Sources of the figures
--------------------------

Every figure in section 5 comes from the transistors, with all three leaves
drawn and extracted (capacitance only). They were made by one ``make
signoff`` on 2026-12-25, which runs ``signoff run`` on the four
configurations of signoff/ at once, and every configuration ended SIGNOFF
PASS. The typical column is the tt corner, and the minimum and maximum
columns are taken over the five corners of section 4. Figures that a bench
prints beside its row (the crossing charge, the noise in nA rms, the clamp
leakage, the input peaks) come from the same runs.

The specification gives the zero-input offset, the dynamic range and the
phase margins on the schematic. The sign-off judges them on the extracted
leaves, as it does every row, and the schematic figures are given in the
next table. They come from ``signoff sim signoff/hoomax.toml offset
--corner tt --schematic --samples 30`` and ``signoff sim signoff/hoomax.toml
noise loops --schematic`` at each corner, run outside CI on 2026-12-25, with
the schematics of all three leaves.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Row, schematic
     - Min
     - Typ
     - Max
     - Limit
   * - zero-input output, mean + 3σ of 30 samples, µA
     -
     - 0.903
     -
     - ≤ 1.2
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.192, 0.237
     -
     - reported
   * - dynamic range, dB
     - 70.48
     - 70.90
     - 71.22
     - ≥ 60
   * - phase margin, regulated-cascode loops, degrees
     - 85.3
     - 85.3
     - 85.5
     - ≥ 55
   * - phase margin, modified-Wilson loop, degrees
     - 48.2
     - 53.4
     - 59.2
     - ≥ 45

5.2 Transfer accuracy
---------------------

The transfer accuracy is given in the next table. The static error is
|Iout - |Iin|| for DC inputs from -20 to +20 µA in 0.5 µA steps, nominal
devices, untrimmed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
   * - static error, nA
     - 10.2
     - 12.8
     - 33.1
     - ≤ 400 (stretch ≤ 200)
     - static
   * - crossover gain ratio, 0.2 to 0.4 µA over 10 to 20 µA, each side
     - 0.9991
     - 1.0017
     - 1.0038
     - 0.9 to 1.1
     - crossover
   * - 10 kHz full-scale sine, output mean, µA
     - 12.716
     - 12.727
     - 12.737
     - 12.332 to 13.132
     - sine
   * - 10 kHz sine, worse half-cycle mean error, nA
     - 0.3
     - 5.7
     - 16.6
     - ≤ 400
     - rectify
   * - 1 MHz sine mean over 10 kHz mean
     - 0.988
     - 0.994
     - 0.995
     - 0.97 to 1.03
     - sine
   * - hand-over swing at A or B, mV
     - 65.6
     - 65.6
     - 119.0
     -
     - sine
   * - charge per crossing at A or B, pC
     - 0.052
     - 0.055
     - 0.108
     - plan ≤ 0.08
     - sine
   * - error after a ±2 µA, 1 kHz triangle through zero, nA
     - 19.4
     - 20.3
     - 23.1
     - ≤ 400
     - ringing

The crossing charge exceeds the plan's line of 0.08 pC at ss_cold, where
the clamp tail is lowest (2.4 µA) since the steering wells sit on VBNH
(design notes section 10). The 1 MHz row is met there with 0.988.

5.3 Offset and noise
--------------------

Offset and noise are given in the next table. The zero-input current comes
from 30 fixed-seed mismatch samples at tt alone, as the specification gives
it. The dynamic range is 14.1 µA rms over the output noise integrated from
10 Hz to 1 MHz, estimated from .noise at DC inputs of 0 and +10 µA, taking
the worse.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
   * - zero-input output, mean + 3σ, µA
     -
     - 0.862
     -
     - ≤ 1.2
     - offset
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.211, 0.217
     -
     - reported
     - offset
   * - output noise at +10 µA, 10 Hz to 1 MHz, nA rms
     - 3.87
     - 4.02
     - 4.22
     -
     - noise
   * - output noise at zero input, 10 Hz to 1 MHz, nA rms
     - 2.12
     - 2.21
     - 2.33
     -
     - noise
   * - dynamic range, dB
     - 70.5
     - 70.9
     - 71.2
     - ≥ 60 (stretch ≥ 70)
     - noise

5.4 Stability, start-up, overload and supply current
----------------------------------------------------

Loop margins, start-up, overload recovery, headroom and supply current are
given in the next table. Loop gains are measured by Tian's probe with the
bench source impedance, at DC inputs of -20, 0 and +20 µA unless stated.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
   * - phase margin, regulated-cascode loops, degrees
     - 85.3
     - 85.3
     - 85.4
     - ≥ 55
     - loops
   * - phase margin, modified-Wilson loop, degrees
     - 48.8
     - 53.5
     - 59.1
     - ≥ 45
     - loops
   * - Wilson margin at ±10 nA to ±3 µA, degrees
     - 48.8
     - 53.6
     - 59.1
     - ≥ 45 (project)
     - loops
   * - steering clamp margin, degrees
     - 73.5
     - 77.5
     - 127.5
     - ≥ 45 (project)
     - loops
   * - replica loop margin, broken at D, degrees
     - 66.1
     - 69.9
     - 78.4
     - ≥ 45 (project)
     - loops
   * - error 50 µs after a 10 µs supply ramp, nA
     - 10.1
     - 11.5
     - 17.1
     - ≤ 400
     - startup
   * - recovery after ±30 µA overload, µs
     - 0.030
     - 0.037
     - 0.055
     - ≤ 5 (project)
     - overload
   * - least Vds - Vdsat of cascodes and current sources, V
     - 0.216
     - 0.438
     - 0.548
     - ≥ 0.2 (project)
     - headroom
   * - supply current at 3.3 V and 27 °C, load excluded, µA
     -
     - 462
     -
     - ≤ 600
     - supply

5.5 Supply rejection
--------------------

The supply rejection is given in the next table. The rejection and the
coupling come from an AC run with VDD as the source at DC inputs of -20,
-10, 0, +10 and +20 µA, the coupling being the rejection over 2πf, an
equivalent capacitance from VDD into IOUT. The ripple is 200 mV peak to
peak at 100 kHz on VDD, centred so that the supply stays within 3.0 to
3.6 V, at +10 µA. The worst rejection lies at 100 kHz and -20 µA at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
   * - \|ΔIout/ΔVDD\|, 100 Hz to 100 kHz, nA/V
     - 35.1
     - 38.0
     - 54.1
     - ≤ 100 (project)
     - rejection
   * - \|ΔIout/ΔVDD\|/2πf, 100 kHz to 10 MHz, fF
     - 58.9
     - 61.0
     - 86.1
     - ≤ 100 (project)
     - rejection
   * - output ripple for 200 mV at 100 kHz, nA peak to peak
     - 5.2
     - 5.3
     - 5.9
     - ≤ 40 (project)
     - ripple

5.6 Fault current and overload
------------------------------

A shorted motor phase is modelled as ±100 µA through the current
transformer for 50 µs, each followed by ±10 µA. The figures are given in
the next table. The junction figure is the largest forward bias of any
junction of a device other than the input clamp, in the fault and in the
±30 µA overload. It reads 0 V, because a junction with its body on its own
source is counted and never reverses. The largest bias across two nets
stays reversed at every corner, at -6 mV at most (ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
   * - peak of the lighter input during the fault, V
     - 2.11
     - 2.33
     - 2.49
     - below VDD
     - fault
   * - least margin of INP and INN to VSS - 0.3 V and to VDD, V
     - 0.449
     - 0.484
     - 0.530
     - ≥ 0 (project)
     - fault
   * - largest \|Vgs\| or \|Vgd\| of any device, V
     - 2.51
     - 2.66
     - 3.24
     - ≤ 5.0 (project)
     - fault
   * - recovery to within 400 nA after the fault, µs
     - 0.406
     - 0.458
     - 0.505
     - ≤ 5 (project)
     - fault
   * - largest forward junction bias, fault and overload, V
     - 0
     - 0
     - 0
     - ≤ 0.3 (project)
     - fault, overload
   * - clamp leakage into the substrate from one input, pA
     - 4.3
     - 4.3
     - 299
     -
     - static

The clamp's channels pass at most 0.08 pA between the inputs inside full
scale (ff_hot), and its junctions leak 299 pA into the substrate from each
input at 125 °C, the same on both sides, so the leakage is common to both
branches. With the clamp taken out of the schematic and the drawing, the
static, rectify, start-up, ringing and model rows moved by at most 0.62 nA
and the 10 kHz mean by 0.01 nA. The 1 MHz mean rose by 5.6 to 13.3 nA with
the clamp (its ratio by 0.0004 to 0.0010), the effect of its capacitance at
the inputs, not of its leakage (runs of ``signoff sim signoff/hoomax.toml``
with and without the clamp, 2026-12-25).

6. Model
========

6.1 Equations
-------------

The channel model, hoomax/model.py, is the input block's model followed by
the core's model and the load. Its parameters are fitted by the model bench
(benches/model.py) from simulations of each block alone at the same corner,
with every leaf extracted. The input block's model is

    I1 = I1dc - a1·x,    I2 = I2dc + a2·x,    d = (I2 - I1)/2

for a transformer current x, with A and B held at the levels that the whole
channel sets at zero input. The core's model gives the output current at the
reference voltage Vref = 1.2 V as

    s = sqrt(d² + w²) - w
    IOUT(d) = Izero + g±·s + Ix·(1 - exp(-s/wx))

where g+ applies for d ≥ 0 and g- for d < 0, w is the hand-over width and Ix
and wx are the depth and width of the crossover transition. The output
conductance is go(d) = go0 + go1·|d| + go2·d², and the load RL to VL gives

    Iout = (IOUT(d) - go·(VL - Vref)) / (1 + go·RL).

One pole, fp = 1/(1/fp,input + 1/fp,core), acts on the input current ahead of
the core. Each block's output noise is S(f) = Sw·(1 + fc/f), and the
channel's is g²·S_input + S_core.

6.2 Parameters
--------------

The fitted parameters are listed in the next table, at tt and as the range
over the five corners, from the model bench of the ``make signoff`` run of
2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Symbol
     - tt
     - Range over corners
   * - standing branch currents
     - I1dc, I2dc
     - 31.55 µA
     - 31.17 to 32.01 µA
   * - input gains
     - a1, a2
     - 1.00030
     - 0.99996 to 1.00063
   * - input block pole
     - fp,input
     - 32.0 MHz
     - 24.3 to 41.0 MHz
   * - input block output conductance and capacitance at A
     -
     - 11.5 nS, 39.1 fF
     - 10.9 to 14.5 nS, 37.8 to 41.0 fF
   * - core half-wave gains
     - g+, g-
     - 0.99865
     - 0.99734 to 0.99965
   * - core zero-input output
     - Izero
     - 11.4 nA
     - 9.7 to 17.1 nA
   * - crossover depth and width
     - Ix, wx
     - 16.7 nA, 5.13 µA
     - 6.6 to 37.7 nA, 3.60 to 7.16 µA
   * - hand-over width
     - w
     - 13.1 nA
     - 12.6 to 18.8 nA
   * - output conductance
     - go0, go1, go2
     - 23.3 nS, -1.68 nS/µA, 0.061 nS/µA²
     - go0 23.1 to 26.0 nS
   * - core pole, at +10 µA
     - fp,core
     - 7.42 MHz
     - 6.60 to 8.33 MHz
   * - channel gains
     - a·g+, a·g-
     - 0.99896
     - 0.99730 to 1.00027
   * - channel pole
     - fp
     - 6.03 MHz
     - 5.19 to 6.93 MHz
   * - channel output noise at +10 µA, white level and flicker corner
     - Sw, fc
     - 3.91 pA/√Hz, 13.2 kHz
     - 3.71 to 4.16 pA/√Hz, 10.7 to 16.1 kHz

The bench also prints the fit residuals. The largest over the five corners
are 3.6 nA for the input lines, 0.66 nA for the core's transfer, 1.7 nA for
the output-conductance lines, 0.03 of the DC gain for the pole fits and
1.6 dB for the noise spectra.

6.3 Agreement with the transistors
----------------------------------

The model is compared with the transistors in the next table. The model
figures come from the model bench and the transistor figures from the
benches named in section 5, all in the ``make signoff`` run of 2026-12-25.
The model bench runs its own transistor-level 10 kHz sine for the
agreement row.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 10 kHz mean, model, µA
     - 10 kHz mean, transistors, µA
     - Difference, nA
     - Static error, model, nA
     - Static error, transistors, nA
     - Dynamic range, model, dB
   * - tt
     - 12.7278
     - 12.7267
     - 1.05
     - 11.9
     - 12.8
     - 70.5
   * - ss_cold
     - 12.7209
     - 12.7180
     - 2.89
     - 20.7
     - 24.1
     - 70.9
   * - ss_hot
     - 12.7162
     - 12.7158
     - 0.41
     - 33.0
     - 33.1
     - 70.2
   * - ff_cold
     - 12.7385
     - 12.7368
     - 1.67
     - 17.1
     - 17.1
     - 70.7
   * - ff_hot
     - 12.7331
     - 12.7327
     - 0.46
     - 10.1
     - 10.2
     - 70.1

The locked row model_agreement (at most 100 nA at tt) is met with 1.05 nA.
The model's static error uses 10 nA steps, the transistors' 0.5 µA steps.
The model's 1 MHz ratio is 0.987 at tt against the transistors' 0.994,
since it holds the small-signal pole and no large-signal hand-over, so the
1 MHz figure of section 5 is taken from the transistors only.

6.4 Linearity
-------------

``make linearity`` runs the model bench at each corner and sweeps the model
from -20 to +20 µA in 10 nA steps. Its run of 2026-12-25 09:05 UTC,
recorded in doc/linearity.txt, gives a worst static error of 33.0 nA at
ss_hot and 11.9 nA at tt. The project row model_static_error holds the same
figure to 400 nA at every corner in the sign-off run (10.1 to 33.0 nA), so
that a circuit slip that moves a model parameter is caught.

7. Typical performance curves
=============================

Every plot is made by ``make plots`` (hoomax/plot.py and
hoomax/linearity.py) from tt runs of the benches with all three leaves
extracted, on 2026-12-25.

.. figure:: transfer.png

   DC transfer and static error against the input, static bench, tt.

.. figure:: sine_10k.png

   Output current for the 10 kHz full-scale sine, sine bench, tt.

.. figure:: sine_1m.png

   Output current for the 1 MHz full-scale sine, sine bench, tt.

.. figure:: noise.png

   Output noise current density at DC inputs of 0 and +10 µA, noise bench,
   tt.

.. figure:: loop_gain.png

   Loop gains of the Wilson loop and the two regulated-cascode loops at zero
   input, loops bench, tt.

.. figure:: linearity.png

   Static error of the model at the five corners, make linearity.

8. Layout
=========

Every leaf is drawn by a short klayout.db script, and the three scripts
share only the drawing of a device row, a guard ring and a strap
(layout/primitives.py). In hoomax_core the lower Wilson units and every copy
of G share one common-centroid array, the steering-mirror units and the
output PMOS units have their own, and the steering pair and the loop
capacitors are placed symmetrically. In hoomax_input the six Idc-sink units
form one common-centroid array, each fold pair (diode and output units) its
own, and the two regulated cascodes with their amplifiers, loads,
compensation capacitors and the clamp are mirror images about the block's
axis. In hoomax_bias the NMOS unit sinks share one array and the PMOS units
another. Every array ends in dummies tied to their rail inside guard rings,
and every port is labelled on metal in the top cell.

The drawn leaves are listed in the next table. Each area is the figure
CELL.area_um2 of the LVS run in the ``make signoff`` of 2026-12-25, reported
only, and each row on the leaf alone comes from the same run with the
extracted netlist. Every configuration found zero DRC errors and a
matching LVS.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 24 24

   * - Cell
     - Size
     - Area
     - Row on the leaf alone
     - Figure, tt and worst
   * - hoomax_core
     - 411.7 µm by 78.8 µm
     - 32424 µm²
     - core_static, ≤ 400 nA
     - 16.8 nA, 30.7 nA at ss_hot
   * - hoomax_input
     - 259.9 µm by 65.3 µm
     - 16988 µm²
     - input_static, ≤ 400 nA
     - 6.1 nA, 13.1 nA at ff_cold
   * - hoomax_bias
     - 130.3 µm by 32.6 µm
     - 4246.8 µm²
     - bias_supply, ≤ 600 µA
     - 41.6 µA at tt

.. figure:: hoomax_core_layout.png

   Drawn hoomax_core, make layout-plot.

.. figure:: hoomax_input_layout.png

   Drawn hoomax_input, make layout-plot.

.. figure:: hoomax_bias_layout.png

   Drawn hoomax_bias, make layout-plot.

9. Planted faults
=================

The sign-off reruns each row named in the next table with a deliberate
design slip applied to a copy of the project, and requires the row to fail.
A slip in a drawn leaf is applied to its schematic and to its drawing
script together and built by ``make layout``. All five were caught in the
``make signoff`` run of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slip
     - Row that must fail
     - Result
   * - fold output units on the INP side with their gates on the cascode
       source (tests/faults/fold_gate_on_cascode_source.patch)
     - static_error
     - 15.6 to 16.0 µA at the five corners
   * - one fold output unit on the INN side drawn with six 5 µm fingers in
       place of four (tests/faults/fold_output_unit_oversized.patch),
       which moves the model's a2 by +12.4 % and I2dc by +3.9 µA
     - model_static_error
     - 3139 to 3218 nA at the five corners
   * - missing drain via on XMM2 in the drawn core
       (tests/faults/xmm2_drain_via_missing.patch)
     - LVS of hoomax_core
     - caught by LVS
   * - gate of XRAN drawn on INP in the drawn input stage
       (tests/faults/xran_gate_on_inp.patch)
     - LVS of hoomax_input
     - caught by LVS
   * - drain of XS5 drawn on NN2 in the drawn bias tree
       (tests/faults/xs5_drain_on_nn2.patch)
     - LVS of hoomax_bias
     - caught by LVS

10. Open items
==============

The following items are open or were not run.

- Outside the locked corners, at sf and -40 °C, the replica loop runs out
  of range and the 1 MHz ratio falls to 0.955 in a review run; the static
  error there is met. At fs, -40 °C and 3.0 V the headroom of XT1 is
  0.148 V, and at sf, 125 °C and 3.0 V that of XCB 0.011 V (design review,
  section 6).
- Latch-up is not simulated. The steering wells now sit above every node
  their devices touch, and no junction is forward-biased in the fault and
  overload benches.
- The core's supply exceeded the plan's 200 µA line for the core by the
  clamp and its replica (finding 2.5, 221 µA at tt, measured before the
  changes of design notes sections 9 and 10 and not since). The channel's
  supply row is met with 462 µA.
- Wire resistance is not extracted, and antenna and density rules are not
  checked by the sign-off.
- Mismatch is run at tt only, as the specification gives the offset row.
- The crossings of the ranges (make crossings) are run outside CI and
  recorded in doc/design_notes.rst, section 6.
- Power-down (the EN pin), the second matched channel, the channel and the
  two-channel part drawn whole, and the xschem and Verilog-A views are not
  built yet.
