* loadstep: 0.1 to 3 mA and back, 1 us edges
.include ../ip/ldo_top.sp

* SOURCES
VIN vin 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 0.9
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

ILOAD vout 0 pwl(0 0.1m 5u 0.1m 6u 3m 15u 3m 16u 0.1m)

.save v(vout) v(xdut.gate)
.control
tran 5n 25u
meas tran vout_light avg v(vout) from=4u to=5u
meas tran vout_min min v(vout) from=5u to=15u
meas tran vout_heavy avg v(vout) from=14u to=15u
meas tran vout_max max v(vout) from=15u to=25u
let undershoot = (vout_light - vout_min) * 1000
let overshoot = (vout_max - vout_heavy) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
