* startup: enable at 0 mA, and power-up with the bias current late
.include ../ip/ldo_top.sp

.param ten=10u tbias=0
.param enlate=0.9

* SOURCES
VIN vin 0 pwl(0 0 5u {vdd})
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias pwl(0 0 {tbias} 0 {tbias+1u} 5u)
RBIAS ibias 0 100meg
VEN ens 0 pwl(0 0.3 {ten} 0.3 {ten+10n} {enlate})
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

* The power-up transient stopped at VREF with "timestep too small" in a few
* runs at the default trtol of 7.
.option trtol=1
.save v(vout) v(en) v(ibias) v(xdut.ena) v(xdut.gate)
.control

* ENABLE AFTER POWER-UP
* The final level is the mean of a window 20 us after the one judged, so a
* slow tail still moving at 40 us fails the row instead of setting its own
* reference.
tran 10n 80u uic
write startup.raw
meas tran vout_final avg v(vout) from=60u to=80u
meas tran vout_before max v(vout) from=5u to=10u
meas tran peak max v(vout) from=10u to=80u
let late = abs(v(vout) - vout_final) / vout_final * 100
meas tran late_error max late from=30u to=40u
meas tran ibias_before find v(ibias) at=9.9u
meas tran ena_before find v(xdut.ena) at=9.9u

* An output already up before EN rises means no start-up was seen
if vout_before > 0.1
  let late_error = 100
end
echo "late_error_pct = $&late_error"
echo "vout_peak_v = $&peak"
echo "vout_before_en_v = $&vout_before"
echo "ibias_before_en_v = $&ibias_before"
echo "ena_before_en_v = $&ena_before"
destroy all

* BIAS CURRENT 10 US AFTER VIN, EN HIGH
alterparam ten=0.1u
alterparam tbias=15u
reset
tran 10n 30u uic
meas tran vout_nobias max v(vout) from=0 to=15u
meas tran peak_late max v(vout) from=15u to=30u
meas tran vout_late find v(vout) at=30u
echo "vout_no_bias_en_high_v = $&vout_nobias"
echo "vout_peak_bias_late_v = $&peak_late"
echo "vout_bias_late_end_v = $&vout_late"
destroy all

* BIAS CURRENT LATE, EN LOW
alterparam enlate=0.3
reset
tran 10n 30u uic
meas tran vout_off max v(vout) from=0 to=30u
echo "vout_no_bias_en_low_v = $&vout_off"
.endc
.end
