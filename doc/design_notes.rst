============================
hoomax design notes
============================

Each design failure met while the transistor-level channel was built, its
leaves drawn and the channel held against supply ripple and fault current
is listed with its cause and its fix. Figures are from the
schematic at the typical corner (tt) unless a corner or the extracted core
is named. Figures given with a bench
name come from ``signoff sim`` runs of that bench. Node voltages, and the
loop margins of section 1, come from operating-point and Tian-probe runs of
the same netlists in a scratch folder, which are not kept in the
repository.

1. Wilson loop oscillation
==========================

The first rectify run at tt showed the output jumping by several µA and the
nodes A and B swinging between 0.2 V and 1.9 V. The loop probe at the common
gate G gave a phase margin of -7° with unity gain near 40 MHz, because A and
B carried only their parasitic capacitance (about 0.15 pF) against the gm of
the lower pair. Node A is the dominant pole, so its capacitance is a designed
value: a 1.5 pF MIM capacitor is placed on A and on B, and the follower that
drives G was raised from 20 µA to 40 µA to keep the G pole near 40 MHz. The
margin became 66° to 74° at tt (loops bench).

2. Headroom at the hot corners
==============================

The headroom bench first found the fold-output cascode of the high branch in
triode at ss_hot (B at 2.10 V), the fold-diode cascode at 10 µA near zero
margin, and the Idc-sink cascode pinched at ff_hot, where INP falls to
0.83 V. The fixes were:

- steering devices at W/L = 40/0.5, so the high node carries 40 µA with less
  overdrive;
- weaker PMOS followers (W/L = 10/2), which lower the Wilson floor;
- the RGC amplifier at W/L = 4/4, which raises INP to about 1.0 V;
- VBNC and VBPC moved to the middle of their windows.

Every cascode and fold output then kept at least 0.20 V at all five
corners. The first whole ``signoff run`` after the changes of section 5
still found 0.199 V at ff_hot, on the Wilson cascode of the smaller branch,
so VBNC was lowered a little more (XNC at W/L = 2.6/5), which gave 0.228 V
at ff_hot in the headroom bench.

The mirror devices under the cascodes work in the wide-swing manner at
0.04 V to 0.07 V above Vdsat. Their margin is printed apart as
``mirror_margin_v`` and is not held to 0.2 V. Since the C diode became a
self-cascode (section 5.1), its lower devices XDC1 and XDC2, and XMC1 and
XMC2 of its max copy, work in triode by design. They are printed as
``selfcascode_margin_v`` (-0.11 V at tt and +20 µA).

3. Systematic zero-input offset
===============================

After the headroom changes the static error at zero input rose from 53 nA
to 121 nA. The cascodes over the copies of the minimum (XMMC in the max
branch, XOMC in the min/2 sink) ran at another current density than the
Wilson cascodes XCA and XCB. So the copies sat at another Vds than the
branches that define G, and their ratio was off by about 0.7%. Giving every
cascode on a G copy the density of XCA brought the static error to 34 nA
and the rectify error to 4 nA.

4. Bias device outside the model bins
=====================================

Lengthening the 100 nA replica sink to L = 30 µm stopped every run with
``could not find a valid modelname``. The kit bins this device only up to
L = 20 µm, so the sink uses W/L = 0.42/20.

5. Crossing loss at 1 MHz
=========================

With 1.5 pF on A and B the 1 MHz output mean was 0.913 of the 10 kHz mean at
tt and 0.872 at ss_hot, against the 0.97 bound. After each zero crossing the
output stays near 1 µA for about 0.09 of a period, while the node of the new
larger branch climbs about 0.5 V to where its steering device conducts and
the old one falls back to the Wilson floor. The loss scales with the
capacitance at A and B, which also sets the Wilson loop's dominant pole, so
the capacitance was traded against the margin. The attempts are given in the
next table, each from the sine and loops benches on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - A, B capacitor
     - G driver, follower tail
     - ratio_1m
     - Least Wilson margin
   * - 1
     - 1.5 pF
     - 40 µA, 10 µA
     - 0.913 tt, 0.872 ss_hot
     - 66° tt
   * - 2
     - 0.75 pF
     - 80 µA, 10 µA
     - 0.955 tt
     - 56° tt
   * - 3
     - 0.4 pF
     - 160 µA, 10 µA
     - 0.972 tt
     - 43° tt (sweep point)
   * - 4
     - 0.4 pF
     - 160 µA, 20 µA
     - 0.970 tt, 0.956 ss_hot, 0.966 ff_hot
     - 44° ff_cold
   * - 5, kept
     - 0.6 pF
     - 160 µA, 20 µA
     - 0.960 tt, 0.941 ss_hot, 0.974 ff_cold
     - 53° ff_cold

A smaller steering mirror at C (a quarter of the gate area) left the ratio
unchanged at 0.970, so the mirror at C is not the cause. Attempt 5 keeps
every Wilson margin above 50° and leaves the 1 MHz row open. Its figures in
the table predate the last VBNC change of section 2. The whole sign-off run
after that change gave 0.961 at tt and 0.942 at ss_hot. The next step is
to shrink the hand-over swing itself rather than the capacitance, for
example by holding the Wilson floor constant over the input range, since the
floor now falls by about 0.2 V from zero input to full scale.

5.1 Steering clamp
------------------

The route taken shrinks the hand-over swing instead. A PMOS pair (XKA,
XKB) compares A with B and drives each steering gate through a 90 kΩ
high-resistance poly load, so the higher node pulls its own steering gate
down and hands its excess over after a rise of some 50 mV. The pair's tail
comes from a replica loop that holds about 10 nA in one steering device at
balance. The attempts are given in the next table, each from runs of
``signoff sim signoff/hoomax.toml sine loops --corner NAME`` on the
schematic without wire loads, on 2026-12-24, before the core was drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Clamp tail
     - ratio_1m
     - Least clamp margin
   * - 6
     - fixed 8 µA from VBT, replica sources apart
     - 0.990 tt, 0.981 ss_hot, 0.982 ff_hot, 0.994 ss_cold, 0.995 ff_cold
     - not probed
   * - 7, kept
     - from VPC, set by the replica loop to follow the balance level
     - 0.993 tt, 0.988 ss_hot, 0.990 ff_hot
     - 67.8°

Attempt 6 met the row, but the design review showed the fixed tail leaving
the clamp gain at 2.2 to 3.3 at the hot corners (finding 1.1 in section 4
of the design review), so the tail now follows the replica. The crossing charge C·ΔV is
0.049 pC at tt and 0.073 pC at ss_hot, within the 0.08 pC budget. On the
schematic of the kept circuit the row reads 0.993 at tt, 0.995 at ss_cold,
0.989 at ss_hot, 0.996 at ff_cold and 0.990 at ff_hot (runs of
``signoff sim signoff/hoomax.toml sine --corner NAME --schematic``,
2026-12-25). With the extracted core the sine bench reads 0.92 pF at A and
0.92 pF at B, of which 97 fF and 105 fF are wiring, and gives 0.993 at tt (run
``signoff sim signoff/hoomax.toml sine --corner tt``, 2026-12-25). The whole
sign-off run of 2026-12-25 with the extracted core gives 0.989 to 0.996 over
the five corners, least at ss_hot, so the row is met everywhere.

The clamp moved three other operating points, each mended as follows.

- The diode cascode XDCC at C carries only the standing steering current
  at zero input and fell into triode. A keep-alive current into C and a
  lower cascode bias both still left 0.03 V to 0.06 V at the hot corners.
  The C diode is now a self-cascode (XDCC over XDC1 and XDC2 with both
  gates on C, W = 40 µm). XDCC is then never the least device of the
  headroom bench, at any locked corner or crossing, in the runs of
  2026-12-25 with the extracted core.
- The replica node RR fell by 150 mV at ss_hot while the follower tail and
  the replica source sat at a high current density. Both moved to the low
  density VBT bias (XTS at L = 5.4 µm, XISR and XTD at L = 4 µm).
- XN2C and XS5C, the cascodes of the bias tree, went from W/L = 40/1 to
  10/1 to clear 0.2 V at ff_hot.

The low-side clamp device is slightly in triode at ±20 µA at ss_hot and
ff_hot, where its steering device is off and the loop is open, so this has
no effect on the rows.

5.2 Offset with the clamp
-------------------------

On the schematic, the clamp raised the offset row's mean plus three sigma
at tt from 1.003 µA to 1.131 µA (mean 0.266 µA, sigma 0.288 µA, 30 fixed
seeds, offset bench on 2026-12-24). That schematic still wrote the
ratioed tail, replica and steering-replica sources as single wide devices,
so each took one mismatch draw where the layout has several units. Written
as unit instances (section 7), the schematic gives 1.009 µA (mean
0.251 µA, sigma 0.253 µA, from
``signoff sim signoff/hoomax.toml offset --corner tt --schematic`` on
2026-12-25). With the extracted core, where every finger carries its own
mismatch, the same bench gives 0.973 µA (mean 0.230 µA, sigma 0.248 µA),
from ``signoff sim signoff/hoomax.toml offset --corner tt``. The row is
judged with the extracted core.

6. Crossings of the ranges
==========================

The locked corners pair slow transistors with the low supply and fast
transistors with the high supply, and their passives follow the
transistors. The crossings run the shortest bench of each block (static,
headroom, loops and startup) at the pairings that the locked corners leave
out. These are ss_cold at 3.6 V, ff_hot at 3.0 V, and each ss and ff corner
with its resistors and capacitors on the other side, taken from the kit's
own rescap sections. A crossed corner keeps the name of its locked corner,
so ss_cold_rc_low is ss_cold with low resistors and capacitors.
``make crossings`` runs every case with all three leaves extracted. It
generates build/crossings/hoomax_passives.toml for the crossed passives and
collects the figures in build/crossings/values.csv. The figures below come
from the run of 2026-12-25 08:29 UTC, after the supply and fault changes of
sections 9 and 10. An earlier run of 00:57 UTC, on the channel with only
the core drawn, also met every row.

The next table gives the figures of each crossing. Every row that the four
benches hold is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static error
     - Headroom, least device
     - RGC margin
     - Wilson margin, sweep
     - Clamp margin
     - Replica margin
     - Start-up error
   * - ss_cold, 3.6 V
     - 10.3 nA
     - 0.595 V, XCA at +20 µA
     - 85.3°
     - 55.0°, 55.1°
     - 120.7°
     - 77.1°
     - 10.6 nA
   * - ff_hot, 3.0 V
     - 25.6 nA
     - 0.219 V, XN2C at +20 µA
     - 85.4°
     - 53.8°, 53.8°
     - 75.5°
     - 66.9°
     - 15.0 nA
   * - ss_cold_rc_low
     - 24.1 nA
     - 0.216 V, XT1 at zero input
     - 85.3°
     - 48.7°, 48.7°
     - 128.9°
     - 78.4°
     - 16.4 nA
   * - ss_hot_rc_low
     - 33.1 nA
     - 0.268 V, XN2C at zero input
     - 85.4°
     - 53.7°, 53.7°
     - 76.8°
     - 71.8°
     - 10.6 nA
   * - ff_cold_rc_high
     - 16.8 nA
     - 0.548 V, XCA at +20 µA
     - 85.3°
     - 55.1°, 55.1°
     - 98.8°
     - 68.7°
     - 16.8 nA
   * - ff_hot_rc_high
     - 9.7 nA
     - 0.215 V, XDCC at zero input
     - 85.4°
     - 59.1°, 59.2°
     - 71.2°
     - 65.8°
     - 9.7 nA

The commands were the following, each with ``-j 4``.

.. list-table::
   :header-rows: 1

   * - Crossings
     - Command
   * - ss_cold, 3.6 V
     - ``signoff sim signoff/hoomax.toml static headroom loops startup --corner ss_cold --at vdd=3.6``
   * - ff_hot, 3.0 V
     - ``signoff sim signoff/hoomax.toml static headroom loops startup --corner ff_hot --at vdd=3.0``
   * - crossed passives
     - ``signoff sim build/crossings/hoomax_passives.toml static headroom loops startup --corner ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high``

A crossed passive corner gives nearly the figures of its locked corner,
because the only resistors of the channel are the clamp loads, which set
the clamp gain and not an operating point that a row holds. The least
Wilson margin is 48.7° at ss_cold_rc_low, against 55.0° at ss_cold with its
own capacitors, since the low MIM capacitance at A and B moves the dominant
pole of the Wilson loop up. The least headroom is 0.215 V at
ff_hot_rc_high, on XDCC, the upper half of the self-cascode C diode, at zero
input.

The mirror devices under the cascodes keep 0.039 V to 0.070 V above Vdsat
at every crossing, and the lower halves of the self-cascode C diode and its
max copy (XDC1, XMC1) stand 0.08 V to 0.16 V below Vdsat, in triode by
design. Both figures are printed by the headroom bench as
``mirror_margin_v`` and ``selfcascode_margin_v`` and are not held to 0.2 V.

7. Drawing and extracting the core
==================================

Five failures were met once hoomax_core was drawn and the channel was
simulated with it extracted.

- The planted circuit fault, a missing copy unit in hoomax_minmax, was no
  longer caught. The channel configuration simulates the extracted core,
  so a patch to ip/hoomax_minmax.spice no longer changed the simulated
  netlist. The fault moved to the fold mirror of hoomax_input, which is
  still simulated as its schematic, and is caught by the static bench.
- The loops bench could not find the clamp nets (xminmax.vsta) in the
  extracted core, because extraction flattens the core and names an inner
  net xminmax_vsta. The bench now tries the flattened name when the cell
  holds no instances.
- The headroom bench's mirror figure was always set by XDC1, the lower half
  of the self-cascode C diode, which works in triode by design. The margins
  of the other mirror devices were hidden behind it. XDC1 and XMC1 are now
  printed apart as ``selfcascode_margin_v``.
- The comments of XVS, XVP and XKA gave replica and tail currents from hand
  estimates made before the tail moved to VPC. The second review of the
  clamp found them wrong, and operating points at the five corners gave
  30 to 50 nA in XVS, 4 to 12 µA in XVP and 8 to 24 µA in the clamp tail.
  The comments now give these figures.
- The ratioed sources XT, XISR, XTK and XSR stood in the schematic as single
  wide devices, so a mismatch run gave each one draw while the layout draws
  them as units of XTD, XPQ and XSA. They are now separate unit instances
  (XT1 to XT4, XISR1 and XISR2, XTK1 and XTK2, XSR1 to XSR5). The drawn
  geometry is unchanged, and LVS matches.

8. Model bench
==============

Three failures were met while the model bench was built. Its figures are
from ``signoff sim signoff/hoomax.toml model --corner tt`` runs of
2026-12-25.

- The first runs took 144 s and 137 s at tt, against the plan's 120 s.
  Under the simulator settings of the sign-off (HSPICE compatibility mode),
  every DC point of the extracted core converges only after gmin stepping,
  about 0.2 s a point, and the core deck swept 533 points. The same deck
  run by hand without that mode took 4 s. The mode is kept, since the
  sign-off sets it, and the core's transfer is now swept in 10 nA steps
  only within 0.2 µA of zero, in 0.1 µA steps to 2 µA and in 1 µA steps
  beyond, with the output conductance at seven inputs. The run takes 56 s,
  and the fit residual of the core is 0.19 nA.
- The noise decks read the spectrum with ``setplot noise1``, as the noise
  bench does, and failed because the plot numbers of ngspice count the
  earlier analyses of the deck. The decks now take the plot before the
  integrated noise (``setplot previous``), and the reader checks its name.
- The merge of the core's nested DC sweeps kept only the points of each
  sweep beyond the last one's span, starting from zero, so an input of
  exactly zero in the finest sweep would have been dropped. Its unit test
  found this once the merge moved into hoomax/fit.py. In the bench the
  point at zero input came out at -0.15 aA after the subtraction of the
  branch currents (tt), so it was kept and no figure changed. The finest sweep
  is now taken whole.

The model puts the chain's one pole ahead of the rectifying core. It gives
a 1 MHz ratio of 0.989 at tt, where the transistors give 0.993. The model's
pole is a small-signal figure taken at +10 µA, and the model holds no
large-signal hand-over, so the difference was not analysed further and the
1 MHz ratio is quoted from the transistors only.

9. Supply rejection
===================

The supply bench (``rejection``, an AC run with VDD as the source at DC
inputs of -10, 0 and +10 µA) and the ripple bench first ran on the channel
as it was signed off, with the extracted core. They gave 101 nA/V at
100 kHz at tt and 140 nA/V at ss_hot, an equivalent coupling of 568 fF at
tt and 677 fF at ss_hot near 1.5 MHz, and 42 nA and 203 nA peak to peak for
a 200 mV ripple at 100 kHz (runs of ``signoff sim signoff/hoomax.toml
rejection ripple --corner tt`` and ``ss_hot``, 2026-12-25). Two causes were
found by giving each block its own supply source in a scratch AC run, with
ideal bias lines referred to their own rails.

- XCD, the 1 pF capacitor of the replica loop, was a PMOS capacitor from D
  to VDD, while D drives XVP, whose source is VSS. D followed VDD above
  100 kHz, so the clamp tail and the steering gates did too, and the
  min-max block alone passed 2.6 µA/V at 1 MHz at tt. XCD is now a MIM
  capacitor of 22 µm by 22 µm from D to VSS, and the block passes 72 nA/V
  at 1 MHz.
- MAXN, the gate of the PMOS output diode, follows VDD, so the max copies
  under it see every supply step across their drains. The self-cascode
  XMCC, whose lower devices work in triode, changed the max current by
  72 nA/V, half of which reached IOUT. Both copies now sink through one
  more cascode, XMXC, whose gate VBNH stands two NMOS Vgs above VSS (XH1
  and XH2 fed with 5 µA by XHP). MXN then stays near 1 V at every input,
  and the output mirror passes 5 to 10 nA/V of its own.

Note that the coupling line binds at its low end: 100 fF at 100 kHz is
63 nA/V, so the low-frequency rejection, not the high-frequency coupling,
sets the supply_coupling figure at most corners. With both changes the
rejection bench gave 28 to 41 nA/V and 44 to 65 fF, worst at ss_cold and
100 kHz, and the ripple bench 5.7 to 6.8 nA peak to peak. The static error
fell as well, from 74 to 13 nA at tt, since the max copy no longer loses
current to MAXN's swing over the input range.

A review run at ±20 µA, which the bench then left out, found 140 fF at
ss_cold (design review, section 6). There the PMOS mirror devices under
VBPC, XOO and XOD of the output mirror and the fold outputs, carry 50 µA
within 37 mV of triode, so their output resistance is low and the
cascodes above them pass the supply. VBPC is now set lower (XPC at W/L
1.25 in place of 1.5), which gives 86 fF at ±20 µA at ss_cold, while a
W/L of 1.1 took the fold-diode cascode XFDCP below the 0.2 V headroom line
at ff_hot (0.181 V). The bench now holds -20 to +20 µA, and the sign-off
run gives 35.1 to 54.1 nA/V, 58.9 to 86.1 fF and 5.2 to 5.9 nA peak to
peak.

10. Fault current and junctions
===============================

During a ±100 µA fault the lighter input left regulation and rose to
6.53 V at tt (6.61 V at ss_hot), which put 6.5 V across the gate of the RGC
amplifier on that side (fault bench on the channel as signed off). The
inputs are now clamped to each other by XCLP and XCLN, one diode-connected
nfet each way, W/L 40/1. The excess beyond Idc returns to the other input,
the lighter input stays at or below 2.5 V (ss_cold, 3.0 V supply), and the
heavier branch carries about 2 Idc. Inside full scale the inputs differ by
less than 2 mV, so the clamp's channels pass below 0.1 pA, while its
junctions leak 0.30 nA into the substrate from each input at 125 °C as
drawn, the same on both sides (static bench).

The fault bench also found the drain-to-well junction of the off steering
device forward-biased by 0.77 V at tt during the fault, and the overload
bench by 0.61 V at ±30 µA (finding 2.3 of the design review). Once a branch
runs dry its node falls to 0.75 V while C stays near 1.3 V on the other
branch's 60 µA. A catch that holds the low node within 0.3 V of C was
rejected, because inside full scale C already stands up to 0.27 V above the
low node at ss_hot (+20 µA), which leaves a window of some 30 mV between
the catch being off at full scale and on at the limit. The wells of XSA,
XSB and their replica XSR were moved off their sources instead, first onto
VBNC, the shared cascode bias at 1.40 to 1.54 V, which stands above A, B
and C at every input and at both fault levels. Two failures followed.

- At sf, -40 °C and 3.0 V, outside the locked corners, the replica loop ran
  out of range (a review finding, section 6 of the design review): the
  tail fell to 31 nA and the off XSA conducted backwards, a static error of
  -1.06 µA at ±20 µA in a scratch run.
- Every DC point of the extracted channel took about 60 % more Newton
  iterations, and the sign-off run grew by minutes (section 11).

The wells now sit on VBNH, 2.0 to 2.4 V over the corners and local to each
channel. It stands at least 0.5 V above A, B and C at every input, the
steering devices and the replica see the same body effect of 0.7 to 1.1 V,
and the sf, -40 °C case gives -27 nA. No junction outside the clamp is
forward-biased in the fault and overload benches at any corner, and during
the 10 µs power-up ramp A, B, C, RR and D rise at most 64 mV above VBNH
(scratch start-up run at ss_cold).

The larger body effect costs margin at ss_cold. The clamp tail falls to
2.4 µA (4.3 µA with the wells on their sources, review run), the 1 MHz
ratio from 0.997 to 0.988 and the crossing charge from 0.044 to 0.108 pC,
above the plan's 0.08 pC line, against a ``signoff sim`` run of every bench
with the wells on VBNC on 2026-12-25. The row is still met. A second review
then found that at sf and -40 °C the replica cannot reach its standing
current even with VSTR at 0 V, the clamp tail collapses, and the 1 MHz
ratio falls to 0.955 against 0.97 (review run). This is not fixed. No well
level tried meets every row there (design review, section 6, finding 6.5),
and it stands in signoff/pending as skew_corners.

The fault bench met three failures of its own.

- The trapezoidal rule left the load capacitor's current ringing step to
  step by ±0.5 µA after the return from 100 µA at ff_cold and ff_hot,
  undamped until the end of the hold, so the recovery time could not be
  judged. The node voltages had settled. The bench now integrates with
  Gear, and the recovery reads 0.38 to 0.51 µs.
- The junction figure read 0 V at every corner, because a junction whose
  two sides are one net (a body on its source) is counted and never
  reverses. The figure is kept, since the row holds it, and the bench
  prints the largest bias across two nets beside it, which is negative
  when every such junction is reversed.
- The clamp is found by its nets, since its devices are renumbered in the
  extracted netlist. ngspice gives a device's drain current [id] as a
  magnitude, whichever way the channel conducts, and the junction leakage
  apart in [ibd] and [ibs], so the static bench, now a command bench,
  prints the two apart as clamp_channel_pa and clamp_junction_pa.

11. Drawing the input stage and the bias tree
=============================================

The drawing of a device row, a guard ring and a strap moved from the core's
script into layout/primitives.py, and the core's GDS came out unchanged
(an XOR of both gave no shapes). The failures met while the two leaves were
drawn and the channel was simulated with all three leaves extracted are
listed below.

- Both circuit faults of the channel patched only ip/hoomax_input.spice, so
  once the input stage was extracted they would no longer have been
  simulated (finding 21 of the design review). Each now patches the
  schematic and the drawing together and is built by ``make layout``, and
  the rows static_error and model_static_error still catch them.
- The core's sign-off failed its lock check before anything was drawn,
  because the lock had gained the limits files of the leaves and tops. They
  are copied unchanged.
- The shared layout plot drew a layer that a cell does not hold as
  diffusion, because KLayout gives no layer index for it and layer 0 was
  read. The plot now skips such layers.
- The fold units were first drawn as 2 µm fingers, so that one unit could
  be drawn 4 µm wider for the planted fault. The extracted input stage then
  held 228 MOSFETs, and every run of the channel slowed by about a factor
  of two. The units are now four 5 µm fingers, and the planted fault draws
  one unit with six.
- A check that every INN-side part carries its INP twin's nets stopped
  ``make layout`` under the planted gate fault, which the sign-off counts
  as a crash, not a catch. The mirroring is kept by placement alone.
- With the drawn bias tree the headroom of XN2C, the cascode of the VBN
  leg, fell from 0.206 V to 0.198 V at ff_hot, because two 5 µm fingers do
  not behave as the schematic's one 10 µm device. XN2C and XS5C are now
  one 7 µm finger each, which gives 0.216 V.
- Under the sign-off's simulator settings (ngbehavior=hsa) ngspice runs a
  whole operating point, with gmin stepping, at every point of a DC sweep,
  about 1000 Newton iterations, where the same netlist without that mode
  needs a few. With every leaf extracted a point cost about a second, the
  crossover bench took 400 s a corner, and the whole sign-off 19 minutes on
  8 cores. The crossover bench now solves only the eight inputs that its
  ratios use, with the same figures to 4e-7, the input bench steps by
  1 µA, the fold units lost their fine fingers, the steering wells moved
  to VBNH (which took the core bench from 143000 to 78000 iterations at
  tt), and the configurations run at once. .ci/run on a clean clone then
  took 8 min 59 s. The settings are the sign-off's and are kept.
- Runs of a copied deck by hand gave other figures (203 nA against 208 nA
  of ripple at ss_hot) until the sign-off's .spiceinit was copied too.
- The rejection deck first wrote its operating point to a raw file, which
  the reader refused, because ngspice repeats the first vector as the
  scale of an operating point. The deck prints those figures instead.
- The static bench, once a command bench, failed at every corner on its
  own title line, since the log check refuses any line holding the word
  "error". The title now reads "DC transfer".
- Three tests that read the channel's own netlist (the clamp not yet
  present, XSA's body on A) failed once the circuit changed. They were
  brought to the clamped channel with the steering wells on VBNH.
