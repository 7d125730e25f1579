* node_span case: a subcircuit of kit devices and primitives with known device voltages
.subckt cell A B VIN GND
XP A B VIN VIN sg13_hv_pmos w=1u l=1u
XR A MID GND rppd w=1u
+ l=1u
C1 MID GND 1f ; a primitive capacitor
.ends cell
X1 in out vin 0 cell
V1 vin 0 3.6
.control
tran 1n 1u
.endc
.end
