* buffer_loop: test buffer opened between ATEST and its sense input, TM = 10
* The blocks of ldo_top are placed here one by one, because the probe must sit
* between the ATEST pin and the ASENSE input of ldo_test.
.include ../ip/ldo_top.sp

* SOURCES
* VIN and EN follow their pwl only in the power-up transient below, and the
* operating point sees their dc values. EN rises once VIN is up, because with
* EN high while VIN ramped, the test buffer's level shifter hung between its
* states and the transient stalled.
VIN vin 0 dc {vdd} pwl(0 0 2u {vdd})
VREFS vrefs 0 1.0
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
XBIAS vin 0 ibias en ien iep itn itp ena enb ldo_bias
XCORE vin 0 vref vfb gate vout ien iep ena enb ldo_core
XPASS vin gate vout ldo_pass
XDIV vout vfb 0 ldo_divider
XCOUT vout 0 ldo_cout
XTEST vin vout 0 vfb atest asense load_on buf_on itn itp ena enb ldo_test
XCTRL vout 0 en tm1 tm0 load_on buf_on ldo_ctrl
RATEST atest 0 10k
CATEST atest 0 100p


* PROBE
* Tian's two-run probe as the series and the shunt port of one S-parameter
* analysis, so both runs share one operating point. The shunt port leaks
* about 1 pA through its 1 Tohm.
VPA atest asense dc 0 portnum 1 z0 1k
VIA atest 0 dc 0 portnum 2 z0 1e12

* OPERATING POINT
* Newton from zero runs away in this circuit, so the operating point starts
* where a 16 us power-up transient ends, and the S-parameter analysis that
* follows it in the same run converges from there by Newton. Steps of 50 ns
* stalled the transient where the test buffer's level shifter flips at
* ss_cold. keepopinfo writes out the operating point for the check below.
.option keepopinfo
.tran 20n 16u uic
.sp dec 20 10 1g

.control
run

* OPERATING POINT CHECK
let supply = op1.v(vin)
let enable = op1.v(ena)
let output = op1.v(vout)
if enable < 0.9*supply or output < 1.14 or output > 1.26
  echo "Error: operating point is not regulating: ENA $&enable V, VOUT $&output V"
end

* LOOP GAIN
* With the series port driven and the shunt port open, i(VPA) = -1/Z11 and
* v(ATEST) = Z21/Z11; with the series port shorted and 1 A into the shunt
* port, i(VPA) = Z12/Z11 and v(ATEST) = Z22 - Z21*Z12/Z11. Tian's
* 2*(i1*v2 - v1*i2) + v1 + i2 is then (Z21 + Z12 - 2*Z22)/Z11.
setplot sp1
let tl = -1/(1-Z_1_1/(Z_2_1+Z_1_2-2*Z_2_2))
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac ugf when mag=0
meas ac phu find ph at=ugf
let lag = phu - ph[0]
while lag > 0
  let lag = lag - 360
end
while lag <= -360
  let lag = lag + 360
end
let pm = 180 + lag
let dcgain = mag[0]
echo "pm_deg = $&pm"
echo "loop_gain_db = $&dcgain"
.endc
.end
