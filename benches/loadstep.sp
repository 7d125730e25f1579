* loadstep: 0.1 to 3 mA and back, 1 us edges
.include ../ip/ldo_top.sp

* SOURCES
* The run starts from power-up with every node at zero, since Newton and the
* transient fallback of the operating point both failed in some runs. The
* load comes on once the output is up, and steps after 24 us at 0.1 mA.
VIN vin 0 pwl(0 0 2u {vdd})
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

ILOAD vout 0 pwl(0 0 5u 0 6u 0.1m 30u 0.1m 31u 3m 40u 3m 41u 0.1m)

.save v(vout) v(xdut.gate)
.control
tran 10n 50u uic
write loadstep.raw
meas tran vout_light avg v(vout) from=29u to=30u
meas tran vout_min min v(vout) from=30u to=40u
meas tran vout_heavy avg v(vout) from=39u to=40u
meas tran vout_max max v(vout) from=40u to=50u
meas tran vout_settle find v(vout) at=26u
let undershoot = (vout_light - vout_min) * 1000
let overshoot = (vout_max - vout_heavy) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
let drift = (vout_light - vout_settle) * 1000
echo "light_drift_mv = $&drift"
.endc
.end
