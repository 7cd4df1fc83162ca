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
gate, so the node that takes over moves by only some 50 mV at a crossing.
The cascoded output mirror sources Iout = (max - min)/2 into the load.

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
     - cascode bias-distribution mirror tree fed from IREF
   * - hoomax_input
     - ip/hoomax_input.spice
     - both regulated-cascode inputs, their Idc sinks and the PMOS fold
       mirror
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

Every figure in section 5 comes from the transistors, with hoomax_core drawn
and extracted (capacitance only) and hoomax_bias and hoomax_input as
schematics with estimated wire loads. They were made by one run of
``signoff run signoff/hoomax.toml -j 6`` on 2026-12-25, which ended
SIGNOFF PASS. The typical column is the tt corner, and the minimum and
maximum columns are taken over the five corners of section 4. The sign-off
command labels every row of this configuration "on the schematic", because
the configuration judges the leaf cells as listed. The netlist that each
bench simulated holds the extracted hoomax_core, as the run's cells.spice
files show.

The specification gives the zero-input offset, the dynamic range and the
phase margins on the schematic. The sign-off judges them with the extracted
core, as it does every row, and the schematic figures are given in the next
table. They come from ``signoff sim signoff/hoomax.toml offset --corner tt
--schematic --samples 30`` and ``signoff sim signoff/hoomax.toml noise loops
--schematic`` at each corner, run outside CI on 2026-12-25, with the
schematic of hoomax_core and its estimated wire loads.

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
     - 1.009
     -
     - ≤ 1.2
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.251, 0.253
     -
     - reported
   * - dynamic range, dB
     - 70.48
     - 70.90
     - 71.23
     - ≥ 60
   * - phase margin, regulated-cascode loops, degrees
     - 85.6
     - 85.6
     - 85.8
     - ≥ 55
   * - phase margin, modified-Wilson loop, degrees
     - 52.4
     - 56.6
     - 61.5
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
     - 27.6
     - 74.3
     - 124.1
     - ≤ 400 (stretch ≤ 200)
     - static
   * - crossover gain ratio, 0.2 to 0.4 µA over 10 to 20 µA, each side
     - 1.0034
     - 1.0046
     - 1.0054
     - 0.9 to 1.1
     - crossover
   * - 10 kHz full-scale sine, output mean, µA
     - 12.757
     - 12.791
     - 12.825
     - 12.332 to 13.132
     - sine
   * - 10 kHz sine, worse half-cycle mean error, nA
     - 24.5
     - 58.3
     - 93.0
     - ≤ 400
     - rectify
   * - 1 MHz sine mean over 10 kHz mean
     - 0.989
     - 0.993
     - 0.996
     - 0.97 to 1.03
     - sine
   * - charge per crossing at A or B, pC
     - 0.037
     - 0.050
     - 0.073
     - plan ≤ 0.08
     - sine
   * - error after a ±2 µA, 1 kHz triangle through zero, nA
     - 33.6
     - 39.9
     - 48.2
     - ≤ 400
     - ringing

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
     - 0.973
     -
     - ≤ 1.2
     - offset
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.230, 0.248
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
     - 2.11
     - 2.21
     - 2.32
     -
     - noise
   * - dynamic range, dB
     - 70.5
     - 70.9
     - 71.2
     - ≥ 60 (stretch ≥ 70)
     - noise

5.4 Stability, start-up, overload and supply
--------------------------------------------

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
     - 85.6
     - 85.6
     - 85.8
     - ≥ 55
     - loops
   * - phase margin, modified-Wilson loop, degrees
     - 53.3
     - 57.2
     - 61.8
     - ≥ 45
     - loops
   * - Wilson margin at ±10 nA to ±3 µA, degrees
     - 53.4
     - 57.2
     - 61.9
     - ≥ 45 (project)
     - loops
   * - steering clamp margin, degrees
     - 65.7
     - 66.3
     - 70.5
     - ≥ 45 (project)
     - loops
   * - error 50 µs after a 10 µs supply ramp, nA
     - 27.6
     - 54.4
     - 83.8
     - ≤ 400
     - startup
   * - recovery after ±30 µA overload, µs
     - 0.025
     - 0.028
     - 0.071
     - ≤ 5 (project)
     - overload
   * - least Vds - Vdsat of cascodes and current sources, V
     - 0.206
     - 0.445
     - 0.552
     - ≥ 0.2 (project)
     - headroom
   * - supply current at 3.3 V and 27 °C, load excluded, µA
     -
     - 467
     -
     - ≤ 600
     - supply

6. Model
========

6.1 Equations
-------------

The channel model, hoomax/model.py, is the input block's model followed by
the core's model and the load. Its parameters are fitted by the model bench
(benches/model.py) from simulations of each block alone at the same corner,
with the drawn core extracted. The input block's model is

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
over the five corners, from the model bench of the sign-off run of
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
     - 31.47 µA
     - 31.15 to 31.88 µA
   * - input gains
     - a1, a2
     - 1.00043
     - 1.00004 to 1.00083
   * - input block pole
     - fp,input
     - 33.4 MHz
     - 25.5 to 42.7 MHz
   * - input block output conductance and capacitance at A
     - 
     - 12.9 nS, 110 fF
     - 12.2 to 16.0 nS, 107 to 115 fF
   * - core half-wave gains
     - g+, g-
     - 1.00197
     - 1.00063 to 1.00340
   * - core zero-input output
     - Izero
     - 31.1 nA
     - 27.6 to 38.5 nA
   * - crossover depth and width
     - Ix, wx
     - 16.5 nA, 2.25 µA
     - 12.8 to 21.2 nA, 2.00 to 2.77 µA
   * - hand-over width
     - w
     - 13.6 nA
     - 13.6 to 16.9 nA
   * - output conductance
     - go0, go1, go2
     - 24.1 nS, -1.63 nS/µA, 0.077 nS/µA²
     - go0 23.8 to 27.6 nS
   * - core pole, at +10 µA
     - fp,core
     - 8.28 MHz
     - 6.66 to 9.82 MHz
   * - channel gains
     - a·g+, a·g-
     - 1.00241
     - 1.00071 to 1.00424
   * - channel pole
     - fp
     - 6.64 MHz
     - 5.28 to 7.98 MHz
   * - channel output noise at +10 µA, white level and flicker corner
     - Sw, fc
     - 3.91 pA/√Hz, 13.2 kHz
     - 3.71 to 4.16 pA/√Hz, 10.7 to 16.0 kHz

The bench also prints the fit residuals. The largest over the five corners
are 6.2 nA for the input lines, 0.74 nA for the core's transfer, 1.7 nA for
the output-conductance lines, 0.03 of the DC gain for the pole fits and
1.6 dB for the noise spectra.

6.3 Agreement with the transistors
----------------------------------

The model is compared with the transistors in the next table. The model
figures come from the model bench and the transistor figures from the
benches named in section 5, all in the sign-off run of 2026-12-25. The model
bench runs its own transistor-level 10 kHz sine for the agreement row.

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
     - 12.7910
     - 12.7907
     - 0.25
     - 73.2
     - 74.3
     - 70.5
   * - ss_cold
     - 12.7573
     - 12.7569
     - 0.45
     - 27.6
     - 27.6
     - 70.9
   * - ss_hot
     - 12.7743
     - 12.7744
     - 0.11
     - 46.9
     - 48.6
     - 70.2
   * - ff_cold
     - 12.8106
     - 12.8103
     - 0.30
     - 102.2
     - 103.8
     - 70.7
   * - ff_hot
     - 12.8256
     - 12.8254
     - 0.29
     - 122.4
     - 124.1
     - 70.1

The locked row model_agreement (at most 100 nA at tt) is met with 0.25 nA.
The model's static error uses 10 nA steps, the transistors' 0.5 µA steps.
The model's 1 MHz ratio is 0.989 at tt against the transistors' 0.993,
since it holds the small-signal pole and no large-signal hand-over, so the
1 MHz figure of section 5 is taken from the transistors only.

6.4 Linearity
-------------

``make linearity`` runs the model bench at each corner and sweeps the model
from -20 to +20 µA in 10 nA steps. Its run of 2026-12-25 03:17 UTC, recorded
in doc/linearity.txt, gives a worst static error of 122.4 nA at ff_hot and
73.2 nA at tt. The project row model_static_error holds the same figure to
400 nA at every corner in the sign-off run (27.6 to 122.4 nA), so that a
circuit slip that moves a model parameter is caught.

7. Typical performance curves
=============================

Every plot is made by ``make plots`` (hoomax/plot.py and
hoomax/linearity.py) from tt runs of the benches with the extracted core, on
2026-12-25.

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

hoomax_core is drawn by layout/hoomax_core.py. The lower Wilson units and
every copy of G share one common-centroid array, the steering-mirror units
and the output PMOS units have their own, and the steering pair and the loop
capacitors are placed symmetrically. Every array ends in dummies tied to
their rail inside guard rings. The core measures 390.1 µm by 76.4 µm, and
its bounding box is 29786 µm², reported only. The run of
``signoff run signoff/hoomax_core.toml`` on 2026-12-25 found zero DRC errors
and a matching LVS, and its row core_static, hoomax_core alone with the
extracted netlist, gave 65.3 nA at tt and 106.8 nA at ff_hot against
400 nA. hoomax_bias and hoomax_input are not drawn.

.. figure:: hoomax_core_layout.png

   Drawn hoomax_core, make layout-plot.

9. Planted faults
=================

The sign-off reruns each row named in the next table with a deliberate
design slip applied to a copy of the project, and requires the row to fail.
All three were caught in the runs of 2026-12-25, the first two by the
channel's sign-off and the third by ``signoff run signoff/hoomax_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slip
     - Row that must fail
     - Result
   * - fold output device on the INP side with its gate on the cascode
       source (tests/faults/fold_gate_on_cascode_source.patch)
     - static_error
     - 15.0 to 15.9 µA at the five corners
   * - fold output device on the INN side drawn 84 µm wide in place of
       80 µm (tests/faults/fold_output_unit_oversized.patch), which moves
       the model's a2 by +4.9 % and I2dc by +1.56 µA
     - model_static_error
     - 1286 to 1409 nA at the five corners
   * - missing drain via on XMM2 in the drawn core
       (tests/faults/xmm2_drain_via_missing.patch)
     - LVS of hoomax_core
     - caught by LVS

10. Open items
==============

The following items are open or were not run.

- Latch-up is not simulated. In a ±30 µA overload at ss_hot the off
  steering device's drain diode to its well is forward biased by 0.58 V
  (design review, finding 2.3).
- The clamp tail settles slowly after power-up at ss, -40 °C and 3.6 V,
  through the coupling of XCD (finding 2.2). The start-up row is met.
- The core draws 221 µA at tt, above the plan's 200 µA line for the core
  (finding 2.5). The channel's supply row is met.
- Wire resistance is not extracted, and antenna and density rules are not
  checked by the sign-off.
- hoomax_bias and hoomax_input are not drawn.
- Mismatch is run at tt only, as the specification gives the offset row.
- The crossings of the ranges (make crossings) are run outside CI and
  recorded in doc/design_notes.rst, section 6.
