* accuracy: DC regulation over VIN and load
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

ILOAD vout 0 0

* The load is the inner sweep and VIN the outer one, so that each restart of
* the inner sweep moves VIN by 0.1 V only. VIN rises from 1.6 V, because the
* first operating point at 3.6 V failed in a third of the mismatch samples at
* ss_cold, and the transient fallback then stopped at its 3.6 V step.
.control
dc ILOAD 0 3m 0.5m VIN 1.6 3.6 0.1
let dev = (v(vout) - 1.2) / 1.2 * 100
let err = (v(xdut.vfb) - v(vref)) * 1000
let vmax = vecmax(dev)
let vmin = vecmin(dev)
let gmax = vecmax(v(xdut.gate))
let gmin = vecmin(v(xdut.gate))
let emax = vecmax(err)
let emin = vecmin(err)
echo "vout_max_dev_pct = $&vmax"
echo "vout_min_dev_pct = $&vmin"
echo "gate_max_v = $&gmax"
echo "gate_min_v = $&gmin"
echo "vfb_error_max_mv = $&emax"
echo "vfb_error_min_mv = $&emin"
.endc
.end
