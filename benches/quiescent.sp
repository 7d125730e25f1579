* quiescent: supply current at 0 mA, enabled, TM = 00
.include ../ip/ldo_top.sp

* SOURCES
* Taken from a transient after power-up, since a failed operating point would
* pass silently into a transient one and leave the enable latches undefined.
VIN vin 0 pwl(0 0 5u {vdd})
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 pwl(0 0.3 8u 0.3 8.01u 0.9)
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

.save v(vout) i(vin)
.control
tran 20n 40u uic
meas tran iin avg i(vin) from=35u to=40u
meas tran vout_settled avg v(vout) from=35u to=40u
let iq = -iin * 1e6
echo "iq_ua = $&iq"
echo "vout_v = $&vout_settled"
.endc
.end
