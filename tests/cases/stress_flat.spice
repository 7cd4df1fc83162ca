* ----------------------------------------------------------------------------
* stress_flat.spice: stress_schematic.spice with both blocks flat
* ----------------------------------------------------------------------------
* XCB is drawn as two fingers, one reversed, and each block has a dummy.

.subckt front VDD VSS INP INN MID
X0 INN INP INP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=4 l=1
X1 INN INN INP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=1
X2 INP INN INN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=1
X3 INP bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=17 as=4 ps=17 w=8 l=2
X4 VDD INP MID VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=13 as=3 ps=13 w=6 l=2
X5 bias bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=2
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=2
C0 INP VSS 1f
.ends

.subckt back VDD VSS IN OUT
X0 xsub_well IN OUT xsub_well sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=13 as=3 ps=13 w=6 l=2
X1 xsub_well VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=13 as=3 ps=13 w=6 l=2
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=13 as=3 ps=13 w=6 l=2
.ends
