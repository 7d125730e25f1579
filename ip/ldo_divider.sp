.subckt ldo_divider VOUT VFB GND
* SIX IDENTICAL UNITS, 5 KOHM EACH
* 2 um wide for ratio matching, 5:1 gives VFB = 1.0 V at VOUT = 1.2 V
XR1 VOUT VFB GND rppd w=2u l=38u
XR2 VFB N1 GND rppd w=2u l=38u
XR3 N1 N2 GND rppd w=2u l=38u
XR4 N2 N3 GND rppd w=2u l=38u
XR5 N3 N4 GND rppd w=2u l=38u
XR6 N4 GND GND rppd w=2u l=38u

* WIRE LOAD
XCW1 VFB GND cparasitic c=10f
.ends ldo_divider
