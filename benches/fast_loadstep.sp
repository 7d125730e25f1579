* fast_loadstep: 0.1 to 3 mA and back, 200 ns edges
.include ../ip/ldo_top.sp

* SOURCES
* As in the loadstep bench, the run starts from power-up, the load comes on
* once the output is up and steps after 24 us at 0.1 mA.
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

ILOAD vout 0 pwl(0 0 5u 0 6u 0.1m 30u 0.1m 30.2u 3m 40u 3m 40.2u 0.1m)

.save v(vout) v(xdut.gate)
.control
tran 10n 50u uic
write fast_loadstep.raw
meas tran vout_light avg v(vout) from=29u to=30u
meas tran vout_min min v(vout) from=30u to=40u
meas tran vout_heavy avg v(vout) from=39u to=40u
meas tran vout_max max v(vout) from=40u to=50u
meas tran vout_low min v(vout) from=30u to=50u
meas tran vout_high max v(vout) from=30u to=50u
let undershoot = (vout_light - vout_min) * 1000
let overshoot = (vout_max - vout_heavy) * 1000

* The row's window is 1.08 to 1.32 V, 120 mV either side of 1.2 V
let excursion = max(1.2 - vout_low, vout_high - 1.2) * 1000
echo "vout_excursion_mv = $&excursion"
echo "vout_min_v = $&vout_low"
echo "vout_max_v = $&vout_high"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
