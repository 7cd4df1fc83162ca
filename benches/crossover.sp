* crossover: incremental gain near zero against the full-scale gain
.include ../ip/hoomax.spice
.param vdd=3.3

* supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

* current-transformer model, Norton
ICT   inn  inp  dc 0
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

XDUT  vdd  0    iref inp inn iout hoomax

* load
VO    iout load 0
RL    load vl   20k
CL    load 0    2p
VL    vl   0    1.2

.control
* Only the eight inputs that the ratios need are solved, in four short sweeps,
* since every DC point costs about a second under the sign-off's simulator
* settings.
dc ict 0.2u 0.4u 0.2u
let pos_small_lo = i(vo)[0]
let pos_small_hi = i(vo)[1]
dc ict 10u 20u 10u
let pos_large_lo = i(vo)[0]
let pos_large_hi = i(vo)[1]
dc ict -0.2u -0.4u -0.2u
let neg_small_lo = i(vo)[0]
let neg_small_hi = i(vo)[1]
dc ict -10u -20u -10u
let neg_large_lo = i(vo)[0]
let neg_large_hi = i(vo)[1]
let ratio_pos = ((dc1.pos_small_hi - dc1.pos_small_lo) / 0.2u) / ((dc2.pos_large_hi - dc2.pos_large_lo) / 10u)
let ratio_neg = ((dc3.neg_small_hi - dc3.neg_small_lo) / 0.2u) / ((dc4.neg_large_hi - dc4.neg_large_lo) / 10u)
print dc1.pos_small_lo dc1.pos_small_hi dc2.pos_large_lo dc2.pos_large_hi
print dc3.neg_small_lo dc3.neg_small_hi dc4.neg_large_lo dc4.neg_large_hi
print ratio_pos ratio_neg
.endc
