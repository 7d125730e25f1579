* readout: feedback node through the test buffer, TM = 10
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
VTM1 tm1s 0 0.9
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p


.control
op
let err = (v(atest) - v(xdut.vfb)) * 1000
echo "error_mv = $&err"
echo "vfb_v = $&v(xdut.vfb)"
.endc
.end
