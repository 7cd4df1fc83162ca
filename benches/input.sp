* input: DC transfer error of hoomax_input alone, A and B held
.include ../ip/hoomax_bias.spice
.include ../ip/hoomax_input.spice
.include ../ip/hoomax_core.spice
.param vdd=3.3

* supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

XBIAS vdd  0    iref vbn vbnc vbp vbpc                   hoomax_bias

* current-transformer model, Norton, VM reads the source current
ICT   inn  ict  dc 0
VM    ict  inp  0
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

XDUT  vdd  0    inp inn a b vbn vbnc vbp vbpc            hoomax_input

* A and B held, set to the core's levels below before the sweep
VA    a    0    1.4
VB    b    0    1.4

* whole channel at zero input on the same bias lines, for the core's levels
RCTC  cinp cinn 100k
CINPC cinp 0    1p
CINNC cinn 0    1p
XCIN  vdd  0    cinp cinn ca cb vbn vbnc vbp vbpc        hoomax_input
XCORE vdd  0    ca cb ciout vbn vbnc vbp vbpc            hoomax_core
RL    ciout vl  20k
CL    ciout 0   2p
VL    vl   0    1.2

* The operating point solves both circuits at zero input, and alter writes
* the channel's levels at CA and CB into VA and VB. The sweep then moves ICT
* alone, so VA and VB keep the core's zero-input levels. Every sweep point
* needs gmin stepping, some 0.9 s with both circuits, so the step is 1 uA.
.control
op
let level_a_v = v(ca)
let level_b_v = v(cb)
print level_a_v level_b_v
alter va dc = $&level_a_v
alter vb dc = $&level_b_v

dc ict -20u 20u 1u
let error = 1e9 * abs((i(vb) - i(va)) / 2 - i(vm))
meas dc error_na max error
.endc
