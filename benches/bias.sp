* bias: VDD current of hoomax_bias alone, IREF excluded
.include ../ip/hoomax_bias.spice
.include ../ip/hoomax_input.spice
.include ../ip/hoomax_core.spice
.param vdd=3.3

* bias tree on its own supply, and the reference from its own bench supply
VDD   vdd  0    {vdd}
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

XDUT   vdd  0    iref vbn vbnc vbp vbpc                  hoomax_bias

* next stages on a supply of their own, so that their current is not counted
VDDL  vddl 0    {vdd}
XINPUT vddl 0    inp inn a b vbn vbnc vbp vbpc           hoomax_input
XCORE  vddl 0    a b iout vbn vbnc vbp vbpc              hoomax_core

* current-transformer model, Norton, at zero input
ICT   inn  inp  dc 0
RCT   inp  inn  100k
CINP  inp  0    1p
CINN  inn  0    1p

* load
RL    iout vl   20k
CL    iout 0    2p
VL    vl   0    1.2

* a short transient, since a failed operating point would pass unseen
.tran 10n 20u
.meas tran idd_ua avg par('-1e6 * i(vdd)') from=15u to=20u
