* stability: loop opened at GATE, where every loop passes
* The blocks of ldo_top are placed here one by one, because the probe must sit
* in the wire from ldo_core to ldo_pass.
.include ../ip/ldo_top.sp

* SOURCES
* VIN, EN and ILOAD follow their pwl only in the power-up transient below, and
* the operating point sees their dc values. EN rises once VIN is up, and the
* load steps in once the output is up. With EN high while VIN ramped, the test
* buffer's level shifter hung between its states and the transient stalled,
* as it did where a sink dragged the unpowered output below ground.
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
* TM1 is low for the specification's row, which has the test block off, and
* the own row on the test buffer sets tm1 to 0.9 V.
.param tm1=0.3
VTM1 tm1s 0 {tm1}
RTM1 tm1s tm1 1k
ILOAD vout 0 dc 0 pwl(0 0 10u 0 11u 0)

* DUT
XBIAS vin 0 ibias en ien iep itn itp ena enb ldo_bias
XCORE vin 0 vref vfb gx vout ien iep ena enb ldo_core
XPASS vin gy vout ldo_pass
XDIV vout vfbd 0 ldo_divider
XCOUT vout 0 ldo_cout
XTEST vin vout 0 vfb atest atest load_on buf_on itn itp ena enb ldo_test
XCTRL vout 0 en tm1 tm0 load_on buf_on ldo_ctrl
RATEST atest 0 10k
CATEST atest 0 100p


* PROBES
* Tian's two-run probe at GATE, and a second one at VFB for comparison. Each
* probe is a series port and a shunt port of one S-parameter analysis, so both
* runs of both probes share one operating point. The shunt ports leak about
* 1 pA through their 1 Tohm.
VPG gx gy dc 0 portnum 1 z0 1k
VIG gx 0 dc 0 portnum 2 z0 1e12
VPF vfbd vfb dc 0 portnum 3 z0 1k
VIF vfbd 0 dc 0 portnum 4 z0 1e12

* OPERATING POINT
* Newton from zero runs away in this circuit, so each operating point starts
* where a 16 us power-up transient ends, and the S-parameter analysis that
* follows it in the same run converges from there by Newton. Steps of 50 ns
* stalled the transient where the test buffer's level shifter flips at
* ss_cold. keepopinfo writes out the operating point for the check below.
.option keepopinfo
.tran 20n 16u uic
.sp dec 20 10 1g

.control
set loads = ( 0 10u 100u 1m 3m )
foreach load $loads
  alter iload dc = $load
  alter @iload[pwl] = [ 0 0 10u 0 11u $load ]
  run

  * OPERATING POINT CHECK
  let supply = op1.v(vin)
  let enable = op1.v(ena)
  let output = op1.v(vout)
  if enable < 0.9*supply or output < 1.14 or output > 1.26
    echo "Error: operating point at $load A is not regulating: ENA $&enable V, VOUT $&output V"
  end

  * GATE
  * With the series port driven and the shunt port open, i(VPG) = -1/z11 and
  * v(GATE) = z21/z11; with the series port shorted and 1 A into the shunt
  * port, i(VPG) = z12/z11 and v(GATE) = z22 - z21*z12/z11. Tian's
  * 2*(i1*v2 - v1*i2) + v1 + i2 is then (z21 + z12 - 2*z22)/z11. The VFB
  * probe stays shorted (port 3) and open (port 4).
  setplot sp1
  let z11 = Z_1_1 - Z_1_3*Z_3_1/Z_3_3
  let z12 = Z_1_2 - Z_1_3*Z_3_2/Z_3_3
  let z21 = Z_2_1 - Z_2_3*Z_3_1/Z_3_3
  let z22 = Z_2_2 - Z_2_3*Z_3_2/Z_3_3
  let tl = -1/(1-z11/(z21+z12-2*z22))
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
  let fu = ugf / 1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&fu"

  * VFB
  * The GATE probe stays shorted (port 1) and open (port 2).
  let z33 = Z_3_3 - Z_3_1*Z_1_3/Z_1_1
  let z34 = Z_3_4 - Z_3_1*Z_1_4/Z_1_1
  let z43 = Z_4_3 - Z_4_1*Z_1_3/Z_1_1
  let z44 = Z_4_4 - Z_4_1*Z_1_4/Z_1_1
  let tl = -1/(1-z33/(z43+z34-2*z44))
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
  echo "pm_vfb_deg = $&pm"
  destroy all
end
.endc
.end
