* ----------------------------------------------------------------------------
* stress_schematic.spice: small channel with an input clamp pair
* ----------------------------------------------------------------------------

.subckt top VDD VSS INP INN OUT
XIN   VDD VSS INP INN MID  front
XOUT  VDD VSS MID OUT      back
.ends top

.subckt front VDD VSS INP INN MID
XCA   INP  INP  INN  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XCB   INN  INN  INP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XS    INP  BIAS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
XL    MID  INP  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13
XB    BIAS BIAS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5  ps=5
.ends front

.subckt back VDD VSS IN OUT
XSUB  VDD VSS IN OUT  pair
.ends back

.subckt pair VDD VSS G D
XP    D    G    WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13
XT    WELL VSS  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13
.ends pair
