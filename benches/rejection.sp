* rejection: output current against a small VDD signal at five DC inputs
.include ../ip/hoomax.spice
.param vdd=3.3

* five channels, one per DC input, each on its own supply
VDD1  vdd1 0    dc {vdd} ac 1
VDD2  vdd2 0    dc {vdd} ac 1
VDD3  vdd3 0    dc {vdd} ac 1
VDD4  vdd4 0    dc {vdd} ac 1
VDD5  vdd5 0    dc {vdd} ac 1

* reference from its own bench supply, which carries no AC signal
VREF  vref 0    {vdd}
IREF1 vref iref1 10u
RREF1 vref iref1 10meg
IREF2 vref iref2 10u
RREF2 vref iref2 10meg
IREF3 vref iref3 10u
RREF3 vref iref3 10meg
IREF4 vref iref4 10u
RREF4 vref iref4 10meg
IREF5 vref iref5 10u
RREF5 vref iref5 10meg

* current-transformer models, Norton
ICT1  inn1 inp1 dc -20u
RCT1  inp1 inn1 100k
CINP1 inp1 0    1p
CINN1 inn1 0    1p
ICT2  inn2 inp2 dc -10u
RCT2  inp2 inn2 100k
CINP2 inp2 0    1p
CINN2 inn2 0    1p
ICT3  inn3 inp3 dc 0
RCT3  inp3 inn3 100k
CINP3 inp3 0    1p
CINN3 inn3 0    1p
ICT4  inn4 inp4 dc 10u
RCT4  inp4 inn4 100k
CINP4 inp4 0    1p
CINN4 inn4 0    1p
ICT5  inn5 inp5 dc 20u
RCT5  inp5 inn5 100k
CINP5 inp5 0    1p
CINN5 inn5 0    1p

XDUT1 vdd1 0    iref1 inp1 inn1 iout1 hoomax
XDUT2 vdd2 0    iref2 inp2 inn2 iout2 hoomax
XDUT3 vdd3 0    iref3 inp3 inn3 iout3 hoomax
XDUT4 vdd4 0    iref4 inp4 inn4 iout4 hoomax
XDUT5 vdd5 0    iref5 inp5 inn5 iout5 hoomax

* loads
VO1   iout1 load1 0
RL1   load1 vl   20k
CL1   load1 0    2p
VO2   iout2 load2 0
RL2   load2 vl   20k
CL2   load2 0    2p
VO3   iout3 load3 0
RL3   load3 vl   20k
CL3   load3 0    2p
VO4   iout4 load4 0
RL4   load4 vl   20k
CL4   load4 0    2p
VO5   iout5 load5 0
RL5   load5 vl   20k
CL5   load5 0    2p
VL    vl   0    1.2

.control
save i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)

* DC output of each copy, from the operating point
op
let iout_m20_ua = 1e6 * i(vo1)
let iout_m10_ua = 1e6 * i(vo2)
let iout_0_ua = 1e6 * i(vo3)
let iout_p10_ua = 1e6 * i(vo4)
let iout_p20_ua = 1e6 * i(vo5)
print iout_m20_ua iout_m10_ua iout_0_ua iout_p10_ua iout_p20_ua
destroy all

ac dec 20 100 10meg
write rejection.raw i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)
.endc
