* hcc_sign: VOUT to GATE through CC1 alone and through CC2 alone
.include ../../ip/ldo_top.sp
.param wc1=25.5u wc2=22.5u

* SOURCES
VIN vin 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN en 0 0.9
ILOAD vout 0 1m

* DUT
* Both loops are opened for AC with 1 GH and 1 F, so the only AC input is the
* drive of the capacitors' VOUT plate.
XBIAS vin 0 ibias en ien iep itn itp ena enb ldo_bias
XEA vin 0 vref vfb gx cbn cbp ien iep ena enb ldo_ea
LG gx gp 1g
CG gp 0 1
XPASS vin gp vout ldo_pass
XDIV vout vfb 0 ldo_divider
XCOUT vout 0 ldo_cout
LC vout vcc 1g
VAC drive 0 dc 0 ac 1
CC drive vcc 1
XCC1 vcc cbn cap_cmim w={wc1} l={wc1}
XCC2 vcc cbp cap_cmim w={wc2} l={wc2}

.control
alterparam wc2=0.3u
reset
ac dec 10 10k 100meg
meas ac ph1 find vp(gx) at=1meg
meas ac gain1 find vdb(gx) at=1meg
let ph1d = ph1 * 180 / pi
echo "cc1_alone_phase_deg = $&ph1d"
echo "cc1_alone_gain_db = $&gain1"
destroy all
alterparam wc1=0.3u
alterparam wc2=22.5u
reset
ac dec 10 10k 100meg
meas ac ph2 find vp(gx) at=1meg
meas ac gain2 find vdb(gx) at=1meg
let ph2d = ph2 * 180 / pi
echo "cc2_alone_phase_deg = $&ph2d"
echo "cc2_alone_gain_db = $&gain2"
.endc
.end
