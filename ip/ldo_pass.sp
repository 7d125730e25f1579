.subckt ldo_pass VIN GATE VOUT
* 3.97 mA at ss -40 C, VIN 1.6 V, VOUT 1.2 V, GATE 0.4 V (3.35 mA needed)
* ff 125 C, VSG 0.2 V, VSD 2.4 V: 1.6 uA against the 40 uA of the divider
XM1 VOUT GATE VIN VIN sg13_hv_pmos w=480u l=0.45u ng=40
.ends ldo_pass
