* pass_leak: pass device current at VSG 0.2 V and VSD 2.4 V
.include ../../ip/ldo_top.sp
VIN vin 0 3.6
VG gate 0 3.4
VD vout 0 1.2
XPASS vin gate vout ldo_pass
.control
op
let leak = i(vd) * 1e6
echo "pass_leak_ua = $&leak"
.endc
.end
