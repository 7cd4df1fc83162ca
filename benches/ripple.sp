* ripple: output ripple for 200 mV peak to peak at 100 kHz on VDD, +10 uA
.include ../ip/hoomax.spice
.param vdd=3.3

* The ripple is centred so that the supply stays within 3.0 to 3.6 V.
.param centre={min(max(vdd, 3.1), 3.5)}

* supply with its ripple, and the reference from its own bench supply
VDD   vdd  0    dc {centre} sin({centre} 0.1 100k 0 0 0)
VREF  vref 0    {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg

* current-transformer model, Norton
ICT   inn  inp  dc 10u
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
save i(vo) v(vdd)
tran 20n 80u 0 20n
write ripple.raw i(vo) v(vdd)
.endc
