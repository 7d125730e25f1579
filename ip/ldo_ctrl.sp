.subckt ldo_ctrl VOUT GND EN TM1 TM0 LOAD_ON BUF_ON
* EN low clears both outputs, so it also serves as the reset
XLOAD LOAD_ON EN TM0 VOUT GND sg13g2_and2_1
XBUF BUF_ON EN TM1 VOUT GND sg13g2_and2_1

* WIRE LOADS
XCW1 LOAD_ON GND cparasitic c=5f
XCW2 BUF_ON GND cparasitic c=5f
.ends ldo_ctrl
