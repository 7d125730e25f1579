.subckt ldo_cout VOUT GND
* 27 units of 50 x 50 um, 3.76 pF each at cap_typ
XC1 VOUT GND cap_cmim w=50u l=50u
XC2 VOUT GND cap_cmim w=50u l=50u
XC3 VOUT GND cap_cmim w=50u l=50u
XC4 VOUT GND cap_cmim w=50u l=50u
XC5 VOUT GND cap_cmim w=50u l=50u
XC6 VOUT GND cap_cmim w=50u l=50u
XC7 VOUT GND cap_cmim w=50u l=50u
XC8 VOUT GND cap_cmim w=50u l=50u
XC9 VOUT GND cap_cmim w=50u l=50u
XC10 VOUT GND cap_cmim w=50u l=50u
XC11 VOUT GND cap_cmim w=50u l=50u
XC12 VOUT GND cap_cmim w=50u l=50u
XC13 VOUT GND cap_cmim w=50u l=50u
XC14 VOUT GND cap_cmim w=50u l=50u
XC15 VOUT GND cap_cmim w=50u l=50u
XC16 VOUT GND cap_cmim w=50u l=50u
XC17 VOUT GND cap_cmim w=50u l=50u
XC18 VOUT GND cap_cmim w=50u l=50u
XC19 VOUT GND cap_cmim w=50u l=50u
XC20 VOUT GND cap_cmim w=50u l=50u
XC21 VOUT GND cap_cmim w=50u l=50u
XC22 VOUT GND cap_cmim w=50u l=50u
XC23 VOUT GND cap_cmim w=50u l=50u
XC24 VOUT GND cap_cmim w=50u l=50u
XC25 VOUT GND cap_cmim w=50u l=50u
XC26 VOUT GND cap_cmim w=50u l=50u
XC27 VOUT GND cap_cmim w=50u l=50u
.ends ldo_cout
