* static: DC transfer error from -20 to +20 uA
.include ../ip/hoomax.spice
.param vdd=3.3

* supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

* current-transformer model, Norton, VM reads the source current
ICT   inn  ict  dc 0
VM    ict  inp  0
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
dc ict -20u 20u 0.5u
write static.raw i(vo) i(vm)
let error = 1e9 * abs(i(vo) - abs(i(vm)))
meas dc error_na max error
meas dc zero_error_na find error at=0
.endc
