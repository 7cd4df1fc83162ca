* ----------------------------------------------------------------------------
* hoomax_bias.spice: cascode bias-distribution mirror tree
* ----------------------------------------------------------------------------

.subckt hoomax_bias VDD VSS IREF VBN VBNC VBP VBPC

* reference diode, fed from the IREF pin
XR    IREF IREF VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=27  l=5.4 ad=13.5 as=13.5 pd=55  ps=55   $ unit sink density, gm/Id about 9

* PMOS master
XS1   VBP  IREF VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=27  l=5.4 ad=13.5 as=13.5 pd=55  ps=55   $ unit copy of IREF
XP1   VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41  ps=41   $ PMOS unit, 10 uA

* VBN, kept apart from the pin
XP2   VBN  VBP  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41  ps=41   $ PMOS unit
XN2C  VBN  VBNC NN2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=7   l=1   ad=3.5  as=3.5  pd=15  ps=15   $ cascode, one finger of W/L 7 keeps 0.2 V above Vdsat at ff_hot
XN2   NN2  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=27  l=5.4 ad=13.5 as=13.5 pd=55  ps=55   $ unit, wide-swing diode

* VBNC
XP3   VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41  ps=41   $ PMOS unit
XNC   VBNC VBNC VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.6 l=5   ad=1.3  as=1.3  pd=6   ps=6    $ W/L 0.52 puts VBNC near Vgs + 0.5 V

* VBPC
XS5C  VBPC VBNC NS5  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=7   l=1   ad=3.5  as=3.5  pd=15  ps=15   $ cascode, as in the VBN leg
XS5   NS5  VBN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=27  l=5.4 ad=13.5 as=13.5 pd=55  ps=55   $ unit sink
XPC   VBPC VBPC VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2   ad=1.3  as=1.3  pd=6   ps=6    $ W/L 1.25 sets VBPC low enough that the mirrors under it keep their output resistance at 50 uA

.ends hoomax_bias
