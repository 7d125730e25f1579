* stability: loop opened at GATE, where every loop passes
* The blocks of ldo_top are placed here one by one, because the probe must sit
* in the wire from ldo_core to ldo_pass.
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
ILOAD vout 0 0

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
* Tian's two-run probe at GATE, and a second one at VFB for comparison.
VPG gx gy dc 0 ac 0
IPG 0 gx dc 0 ac 0
VPF vfbd vfb dc 0 ac 0
IPF 0 vfbd dc 0 ac 0

.control
set loads = ( 0 10u 100u 1m 3m )
foreach mode 0.3 0.9
  alter vtm1 dc = $mode
  foreach load $loads
    alter iload dc = $load

    * GATE
    alter vpg acmag = 1
    alter ipg acmag = 0
    ac dec 20 10 1g
    alter vpg acmag = 0
    alter ipg acmag = 1
    ac dec 20 10 1g
    alter ipg acmag = 0
    let tl = -1/(1-1/(2*(ac1.i(vpg)*ac2.v(gx)-ac1.v(gx)*ac2.i(vpg))+ac1.v(gx)+ac2.i(vpg)))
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
    destroy all

    * VFB
    alter vpf acmag = 1
    alter ipf acmag = 0
    ac dec 20 10 1g
    alter vpf acmag = 0
    alter ipf acmag = 1
    ac dec 20 10 1g
    alter ipf acmag = 0
    let tl = -1/(1-1/(2*(ac1.i(vpf)*ac2.v(vfbd)-ac1.v(vfbd)*ac2.i(vpf))+ac1.v(vfbd)+ac2.i(vpf)))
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
end
.endc
.end
