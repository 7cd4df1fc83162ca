==========================================================
hoomax: current-mode precision full-wave rectifier channel
==========================================================

1. Description
==============

hoomax turns the AC secondary current of a current transformer into its
magnitude, Iout = \|Iin\|, for the current-sense channel of a motor-control
chip. It is built in SKY130 with the 5 V devices (nfet_g5v0d10v5 and
pfet_g5v0d10v5) and runs from 3.0 to 3.6 V over -40 to 125 °C. Full scale is
±20 µA, and with nominal devices the static error stays within 400 nA
untrimmed, down to the zero crossing (section 5.2). Mismatch adds an error
of its own; section 5.3 gives the zero-input output over mismatch samples.

The floating transformer secondary drives two regulated-cascode inputs.
Each input sinks a standing current Idc of about 30 µA, and a PMOS fold
mirror delivers the branch currents I1 = Idc - Iin into node A and
I2 = Idc + Iin into node B, so neither branch falls below 10 µA at full
scale. The core is a simultaneous min-max selector on a modified-Wilson
mirror. Both Wilson branches sink min(I1, I2), and two steering transistors
pass the excess of the larger branch to a diode, so the max branch carries
min + \|I1 - I2\|. A clamp pair compares A with B and drives each steering
gate, so the node that takes over moves by only some 45 mV at a crossing
at tt. The cascoded output mirror sources Iout = (max - min)/2 into the
load. The steering devices and their replica sit in wells on VW, held
0.25 V above the replica's balance node by 5 µA through 50 kΩ. None of
their diodes conducts when a branch runs dry beyond full scale, and their
gates still reach the replica's operating point when fast NMOS meet slow
PMOS. A diode-connected nfet each way between INP and INN returns a fault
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

Every figure of this datasheet was taken under the conditions of the next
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

The channel is also held at the corners of the next table, outside the
locked five, by the configuration signoff/hoomax_skew.toml in CI. In this
kit sf is fast NMOS with slow PMOS and fs the reverse. Passives are
nominal except at ff_hot_rc_high. Section 5.7 gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 18 32

   * - Corners
     - Process
     - VDD
     - Temperature
     - Rows held
   * - sf_cold_3v0, sf_cold_3v6, sf_hot_3v0, sf_hot_3v6
     - sf
     - 3.0 and 3.6 V
     - -40 and 125 °C
     - sine, headroom, loop and supply rows
   * - fs_cold_3v0, fs_cold_3v6, fs_hot_3v0, fs_hot_3v6
     - fs
     - 3.0 and 3.6 V
     - -40 and 125 °C
     - sine, headroom, loop and supply rows
   * - ff_cold_3v0, tt_cold_3v0
     - ff, tt
     - 3.0 V
     - -40 °C
     - supply rows
   * - ff_hot_rc_high, high resistors and capacitors
     - ff
     - 3.6 V
     - 125 °C
     - headroom and supply rows

5. Electrical characteristics
=============================

5.1 Sources of the figures
--------------------------

Every figure in section 5 comes from the transistors, with all three leaves
drawn and extracted (capacitance only). They were made by one ``make
signoff`` on 2026-12-25 at 14:50 UTC, which runs ``signoff run`` on the five
configurations of signoff/ at once, and every configuration ended SIGNOFF
PASS. The typical column is the tt corner, and the minimum and maximum
columns are taken over the five corners of section 4. Figures that a bench
prints beside its row (the crossing charge, the noise in nA rms, the clamp
leakage, the input peaks) come from the same runs. The second table of
section 5.7 comes from ``make crossings`` instead.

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
     - 0.944
     -
     - ≤ 1.2
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.295, 0.216
     -
     - reported
   * - dynamic range, dB
     - 70.33
     - 70.72
     - 71.04
     - ≥ 60
   * - phase margin, regulated-cascode loops, degrees
     - 85.5
     - 85.5
     - 85.7
     - ≥ 55
   * - phase margin, modified-Wilson loop, degrees
     - 54.0
     - 57.0
     - 60.8
     - ≥ 45

5.2 Transfer accuracy
---------------------

The transfer accuracy is given in the next table. The static error is
\|Iout - \|Iin\|\| for DC inputs from -20 to +20 µA in 0.5 µA steps, nominal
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
     - 15.1
     - 17.5
     - 29.5
     - ≤ 400 (stretch ≤ 200)
     - static
   * - crossover gain ratio, 0.2 to 0.4 µA over 10 to 20 µA, each side
     - 0.9964
     - 0.9995
     - 1.0013
     - 0.9 to 1.1
     - crossover
   * - 10 kHz full-scale sine, output mean, µA
     - 12.723
     - 12.731
     - 12.745
     - 12.332 to 13.132
     - sine
   * - 10 kHz sine, worse half-cycle mean error, nA
     - 1.7
     - 1.7
     - 12.8
     - ≤ 400
     - rectify
   * - 1 MHz sine mean over 10 kHz mean
     - 0.990
     - 0.994
     - 0.997
     - 0.97 to 1.03
     - sine
   * - hand-over swing at A or B, mV
     - 33.7
     - 44.8
     - 64.9
     -
     - sine
   * - charge per crossing at A or B, pC
     - 0.035
     - 0.050
     - 0.077
     - plan ≤ 0.08
     - sine
   * - error after a ±2 µA, 1 kHz triangle through zero, nA
     - 21.9
     - 24.8
     - 32.4
     - ≤ 400
     - ringing

The crossing charge stays below the plan's line of 0.08 pC at every
corner. It is largest at ss_hot (0.077 pC), where the hand-over swing is
also largest and the 1 MHz row reads its lowest ratio, 0.990.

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
     - 1.035
     -
     - ≤ 1.2
     - offset
   * - zero-input output, mean and σ of the samples, µA
     -
     - 0.250, 0.262
     -
     - reported
     - offset
   * - output noise at +10 µA, 10 Hz to 1 MHz, nA rms
     - 3.95
     - 4.10
     - 4.29
     -
     - noise
   * - output noise at zero input, 10 Hz to 1 MHz, nA rms
     - 2.25
     - 2.35
     - 2.46
     -
     - noise
   * - dynamic range, dB
     - 70.3
     - 70.7
     - 71.1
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
     - 85.5
     - 85.5
     - 85.6
     - ≥ 55
     - loops
   * - phase margin, modified-Wilson loop, degrees
     - 54.1
     - 57.0
     - 60.6
     - ≥ 45
     - loops
   * - Wilson margin at ±10 nA to ±3 µA, degrees
     - 54.1
     - 57.0
     - 60.6
     - ≥ 45 (project)
     - loops
   * - steering clamp margin, degrees
     - 70.7
     - 70.9
     - 74.6
     - ≥ 45 (project)
     - loops
   * - replica loop margin, broken at D, degrees
     - 58.4
     - 63.6
     - 67.9
     - ≥ 45 (project)
     - loops
   * - error 50 µs after a 10 µs supply ramp, nA
     - 11.4
     - 17.5
     - 29.5
     - ≤ 400
     - startup
   * - recovery after ±30 µA overload, µs
     - 0.029
     - 0.042
     - 0.065
     - ≤ 5 (project)
     - overload
   * - least Vds - Vdsat of cascodes and current sources, V
     - 0.263
     - 0.500
     - 0.617
     - ≥ 0.2 (project)
     - headroom
   * - supply current at 3.3 V and 27 °C, load excluded, µA
     -
     - 497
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
     - 32.0
     - 35.2
     - 47.8
     - ≤ 100 (project)
     - rejection
   * - \|ΔIout/ΔVDD\|/2πf, 100 kHz to 10 MHz, fF
     - 65.2
     - 71.6
     - 79.0
     - ≤ 100 (project)
     - rejection
   * - output ripple for 200 mV at 100 kHz, nA peak to peak
     - 5.5
     - 5.8
     - 6.6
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
stays reversed at every corner, at -6.7 mV at most (ss_hot, in the
fault).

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
     - 2.49
     - 2.65
     - 3.22
     - ≤ 5.0 (project)
     - fault
   * - recovery to within 400 nA after the fault, µs
     - 0.421
     - 0.474
     - 0.520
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

The clamp's channels pass at most 0.07 pA between the inputs inside full
scale (ff_hot), and its junctions leak 299 pA into the substrate from each
input at 125 °C, the same on both sides, so the leakage is common to both
branches. With the clamp taken out of the schematic and the drawing, the
static, rectify, start-up, ringing and model rows moved by at most 0.62 nA
and the 10 kHz mean by 0.01 nA. The 1 MHz mean rose by 5.6 to 13.3 nA with
the clamp (its ratio by 0.0004 to 0.0010), the effect of its capacitance at
the inputs, not of its leakage (runs of ``signoff sim signoff/hoomax.toml``
with and without the clamp, 2026-12-25, on the channel before the changes
of design notes section 12, not repeated since).

5.7 Skew corners
----------------

The rows held at the skew corners of section 4 are given in the next table,
as the least and greatest figure over the corners that hold each row, from
signoff/hoomax_skew.toml in the clean-clone run of .ci/run of 2026-12-25
15:26 UTC. Its figures at the ten corners that the ``make signoff`` run of
14:50 UTC also held are the same to the last digit, and ff_hot_rc_high was
added between the two runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row
     - Least
     - Greatest
     - Worse end at
     - Limit
   * - 10 kHz full-scale sine, output mean, µA
     - 12.724
     - 12.739
     - sf_hot_3v0
     - 12.332 to 13.132
   * - 1 MHz sine mean over 10 kHz mean
     - 0.987
     - 0.997
     - sf_cold_3v6
     - 0.97 to 1.03
   * - least Vds - Vdsat of cascodes and current sources, V
     - 0.209
     - 0.619
     - ff_hot_rc_high
     - ≥ 0.2 (project)
   * - phase margin, regulated-cascode loops, degrees
     - 85.5
     - 85.7
     - sf_cold_3v0
     - ≥ 55
   * - phase margin, modified-Wilson loop, degrees
     - 55.5
     - 59.4
     - fs_cold_3v0
     - ≥ 45
   * - Wilson margin at ±10 nA to ±3 µA, degrees
     - 55.5
     - 59.5
     - fs_cold_3v0
     - ≥ 45 (project)
   * - steering clamp margin, degrees
     - 65.0
     - 127.7
     - fs_cold_3v6
     - ≥ 45 (project)
   * - replica loop margin, broken at D, degrees
     - 56.2
     - 73.9
     - fs_cold_3v6
     - ≥ 45 (project)
   * - \|ΔIout/ΔVDD\|, 100 Hz to 100 kHz, nA/V
     - 31.4
     - 62.7
     - fs_hot_3v0
     - ≤ 100 (project)
   * - \|ΔIout/ΔVDD\|/2πf, 100 kHz to 10 MHz, fF
     - 50.0
     - 99.7
     - fs_hot_3v0
     - ≤ 100 (project)

The static, crossover and start-up rows are not held at these corners in CI,
and the next table gives them over the eight sf and fs corners from ``make
crossings``, run outside CI on 2026-12-25 at 15:02 UTC on the same extracted
channel.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row
     - Least
     - Greatest
     - Worse end at
     - Limit
   * - static error, nA
     - 13.6
     - 20.7
     - sf_cold_3v6
     - ≤ 400
   * - crossover gain ratio, each side
     - 0.9972
     - 1.0013
     - sf_cold_3v6
     - 0.9 to 1.1
   * - error 50 µs after a 10 µs supply ramp, nA
     - 13.2
     - 20.7
     - sf_cold_3v6
     - ≤ 400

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
conductance is go(d) = go0 + go1·\|d\| + go2·d², and the load RL to VL gives

    Iout = (IOUT(d) - go·(VL - Vref)) / (1 + go·RL).

One pole, fp = 1/(1/fp,input + 1/fp,core), acts on the input current ahead of
the core. Each block's output noise is S(f) = Sw·(1 + fc/f), and the
channel's is g²·S_input + S_core.

6.2 Parameters
--------------

The fitted parameters are listed in the next table, at tt and as the range
over the five corners, from the model bench of the ``make signoff`` run of
2026-12-25 14:50 UTC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Symbol
     - tt
     - Range over corners
   * - standing branch currents
     - I1dc, I2dc
     - 31.76 µA
     - 31.44 to 32.18 µA
   * - input gains
     - a1, a2
     - 1.00013
     - 0.99984 to 1.00065
   * - input block pole
     - fp,input
     - 31.5 MHz
     - 24.1 to 40.2 MHz
   * - input block output conductance and capacitance at A
     -
     - 10.7 nS, 76.9 fF
     - 10.3 to 14.2 nS, 74.2 to 80.7 fF
   * - core half-wave gains
     - g+, g-
     - 0.99869
     - 0.99727 to 0.99950
   * - core zero-input output
     - Izero
     - 17.4 nA
     - 11.5 to 29.3 nA
   * - crossover depth and width
     - Ix, wx
     - 26.5 nA, 11.04 µA
     - 11.1 to 59.8 nA, 6.82 to 14.09 µA
   * - hand-over width
     - w
     - 17.9 nA
     - 13.3 to 28.7 nA
   * - output conductance
     - go0, go1, go2
     - 23.3 nS, -1.73 nS/µA, 0.053 nS/µA²
     - go0 22.9 to 25.5 nS
   * - core pole, at +10 µA
     - fp,core
     - 7.17 MHz
     - 5.77 to 8.57 MHz
   * - channel gains
     - a·g+, a·g-
     - 0.99882
     - 0.99712 to 0.99983
   * - channel pole
     - fp
     - 5.84 MHz
     - 4.66 to 7.06 MHz
   * - channel output noise at +10 µA, white level and flicker corner
     - Sw, fc
     - 4.01 pA/√Hz, 12.0 kHz
     - 3.81 to 4.25 pA/√Hz, 9.6 to 14.8 kHz

The bench also prints the fit residuals. The largest over the five corners
are 4.2 nA for the input lines, 0.34 nA for the core's transfer,
1.7 nA for the output-conductance lines, 0.04 of the DC gain for the pole
fits and 1.6 dB for the noise spectra.

6.3 Agreement with the transistors
----------------------------------

The model is compared with the transistors in the next table. The model
figures come from the model bench and the transistor figures from the
benches named in section 5, all in the ``make signoff`` run of 2026-12-25
14:50 UTC.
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
     - 12.7310
     - 12.7307
     - 0.28
     - 17.4
     - 17.5
     - 70.4
   * - ss_cold
     - 12.7256
     - 12.7251
     - 0.51
     - 14.9
     - 15.1
     - 70.7
   * - ss_hot
     - 12.7234
     - 12.7233
     - 0.15
     - 19.8
     - 18.7
     - 70.0
   * - ff_cold
     - 12.7369
     - 12.7367
     - 0.27
     - 29.3
     - 29.5
     - 70.6
   * - ff_hot
     - 12.7453
     - 12.7452
     - 0.07
     - 17.6
     - 17.8
     - 69.9

The locked row model_agreement (at most 100 nA at tt) is met with 0.28 nA.
The model's static error uses 10 nA steps, the transistors' 0.5 µA steps.
The model's 1 MHz ratio is 0.986 at tt against the transistors' 0.994,
since it holds the small-signal pole and no large-signal hand-over, so the
1 MHz figure of section 5 is taken from the transistors only.

6.4 Linearity
-------------

``make linearity`` runs the model bench at each corner and sweeps the model
from -20 to +20 µA in 10 nA steps. Its run of 2026-12-25 15:23 UTC,
recorded in doc/linearity.txt, gives a worst static error of 29.3 nA at
ff_cold and 17.4 nA at tt. The project row model_static_error holds the same
figure to 400 nA at every corner in the sign-off run (14.9 to 29.3 nA), so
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

Every leaf is drawn by a short klayout.db script. The steps that every
script repeats are shared in layout/primitives.py: a device row, a guard
ring, a strap, and the tracks, channels and labels that each script's
tables name. No placement or route is searched. In hoomax_core the lower Wilson units and every copy
of G share one common-centroid array, the steering-mirror units and the
output PMOS units have their own, the follower tail units and the
replica sources each share a row with their reference in the middle, and
the steering pair and the loop capacitors are placed symmetrically. In hoomax_input the six Idc-sink units
form one common-centroid array, each fold pair (diode and output units) its
own, and the two regulated cascodes with their amplifiers, loads,
compensation capacitors and the clamp are mirror images about the block's
axis. In hoomax_bias the NMOS unit sinks share one array and the PMOS units
another. Every array ends in dummies tied to their rail inside guard rings,
and every port is labelled on metal in the top cell.

The drawn leaves are listed in the next table. Each area is the figure
CELL.area_um2 of the LVS run in the ``make signoff`` of 2026-12-25
14:50 UTC, reported only, and each row on the leaf alone comes from the
same run with the extracted netlist. Every configuration found zero DRC
errors and a matching LVS.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 24 24

   * - Cell
     - Size
     - Area
     - Row on the leaf alone
     - Figure, tt and worst
   * - hoomax_core
     - 564.4 µm by 82.0 µm
     - 46255 µm²
     - core_static, ≤ 400 nA
     - 18.4 nA, 28.4 nA at ff_cold
   * - hoomax_input
     - 260.0 µm by 65.4 µm
     - 16988 µm²
     - input_static, ≤ 400 nA
     - 2.8 nA, 14.9 nA at ff_hot
   * - hoomax_bias
     - 152.6 µm by 55.6 µm
     - 8487.3 µm²
     - bias_supply, ≤ 600 µA
     - 52.0 µA at tt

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
``make signoff`` run of 2026-12-25 14:50 UTC.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slip
     - Row that must fail
     - Result
   * - fold output units on the INP side with their gates on the cascode
       source (tests/faults/fold_gate_on_cascode_source.patch)
     - static_error
     - 15.7 to 16.1 µA at the five corners
   * - one fold output unit on the INN side drawn with six 5 µm fingers in
       place of four (tests/faults/fold_output_unit_oversized.patch),
       which moves the model's a2 by +12.4 % and I2dc by +4.0 µA at tt
     - model_static_error
     - 3172 to 3245 nA at the five corners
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

- The skew corners hold the sine, headroom, loop and supply rows in CI
  (section 5.7). The static, crossover and start-up rows are run there,
  and at the crossings of the ranges, only by ``make crossings`` outside
  CI (design notes sections 6 and 12).
- The supply coupling (project row, ≤ 100 fF) exceeds 100 fF with slow
  transistors at 125 °C and 3.0 V when resistors and capacitors are low, a
  crossing that neither CI nor ``make crossings`` holds (rejection bench on
  the crossed-passives configuration of ``make crossings``, all three
  leaves extracted, run outside CI on 2026-12-25). It follows the
  drop across XRPC, which sets the Vsd of the PMOS mirrors under VBPC,
  tracks the resistor corner and not the PMOS, and is least with low
  resistors. Where CI holds the row, it is met with little to spare:
  99.7 fF at fs, 125 °C and 3.0 V (section 5.7).
- The headroom row is met with little to spare at ff, 125 °C with high
  resistors, where the fold cascode keeps 0.209 V, since a larger drop
  across XRPC takes it from the fold cascode (design notes section 12.3).
- Latch-up is not simulated. The steering wells sit 0.25 V above the
  replica's balance node, and no junction is forward-biased in the fault
  and overload benches.
- The core's supply exceeded the plan's 200 µA line for the core by the
  clamp and its replica (finding 2.5, 221 µA at tt, measured before the
  changes of design notes sections 9, 10 and 12 and not since).
- Wire resistance is not extracted, and antenna and density rules are not
  checked by the sign-off.
- Mismatch is run at tt only, as the specification gives the offset row,
  and not at the skew corners.
- Power-down (the EN pin), the second matched channel, the channel and the
  two-channel part drawn whole, the xschem and Verilog-A views, and the
  static error held over mismatch samples (each part's accuracy, not only
  the nominal one) are not built yet.
