* readout: feedback node through the test buffer, TM = 10
.include ../ip/ldo_top.sp

* SOURCES
* VIN and EN follow their pwl only in the power-up transient below, and the
* operating point sees their dc values. EN rises once VIN is up, because with
* EN high while VIN ramped, the test buffer's level shifter hung between its
* states and the transient stalled.
VIN vin 0 dc {vdd} pwl(0 0 2u {vdd})
VREFS vrefs 0 dc 1.0 ac 1                        ; ac only for the noise analysis
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 dc 0.9 pwl(0 0.3 3u 0.3 3.01u 0.9)
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.9
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p


* OPERATING POINT
* Newton from zero runs away in this circuit, so the operating point starts
* where a 16 us power-up transient ends. ngspice solves an operating point
* after a transient only for an analysis that follows it in the same run, so a
* noise analysis at one frequency is run for its operating point alone, which
* keepopinfo writes out. Steps of 50 ns stalled the transient where the
* test buffer's level shifter flips at ss_cold.
.option keepopinfo
.tran 20n 16u uic
.noise v(atest) vrefs dec 1 1k 1k

.control
run
setplot op1

* OPERATING POINT CHECK
let supply = v(vin)
let enable = v(xdut.ena)
let output = v(vout)
if enable < 0.9*supply or output < 1.14 or output > 1.26
  echo "Error: operating point is not regulating: ENA $&enable V, VOUT $&output V"
end

let err = (v(atest) - v(xdut.vfb)) * 1000
echo "error_mv = $&err"
echo "vfb_v = $&v(xdut.vfb)"
.endc
.end
