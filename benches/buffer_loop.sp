* buffer_loop: test buffer opened between ATEST and its sense input, TM = 10
* The blocks of ldo_top are placed here one by one, because the probe must sit
* between the ATEST pin and the ASENSE input of ldo_test.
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
VPA atest asense dc 0 ac 0
IPA 0 atest dc 0 ac 0

.control
alter vpa acmag = 1
ac dec 20 10 1g
alter vpa acmag = 0
alter ipa acmag = 1
ac dec 20 10 1g
let tl = -1/(1-1/(2*(ac1.i(vpa)*ac2.v(atest)-ac1.v(atest)*ac2.i(vpa))+ac1.v(atest)+ac2.i(vpa)))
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
