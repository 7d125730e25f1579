.include ldo_bias.sp
.include ldo_ea.sp
.include ldo_hcc.sp
.include ldo_core.sp
.include ldo_pass.sp
.include ldo_divider.sp
.include ldo_cout.sp
.include ldo_test.sp
.include ldo_ctrl.sp

.subckt ldo_top VIN GND VOUT VREF IBIAS EN TM1 TM0 ATEST
XBIAS VIN GND IBIAS EN IEN IEP ITN ITP ENA ENB ldo_bias
XCORE VIN GND VREF VFB GATE VOUT IEN IEP ENA ENB ldo_core
XPASS VIN GATE VOUT ldo_pass
XDIV VOUT VFB GND ldo_divider
XCOUT VOUT GND ldo_cout
XTEST VIN VOUT GND VFB ATEST ATEST LOAD_ON BUF_ON ITN ITP ENA ENB ldo_test
XCTRL VOUT GND EN TM1 TM0 LOAD_ON BUF_ON ldo_ctrl
.ends ldo_top
