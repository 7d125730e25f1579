* psrr: ripple on VIN to VOUT at 3 mA
.include ../ip/ldo_top.sp

* SOURCES
VIN vin 0 dc {vdd} ac 1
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

ILOAD vout 0 3m

.control
ac dec 20 100 10meg
let rej = -db(v(vout))
meas ac psrr_10k find rej at=10k
meas ac psrr_1m find rej at=1meg
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1m_db = $&psrr_1m"
.endc
.end
