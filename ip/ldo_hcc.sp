.subckt ldo_hcc VOUT CBN CBP
* Split as (gm+gmb)(MNC)/CC1 = (gm+gmb)(MPC)/CC2, 366 uS against 326 uS at tt with B = 1
* The sum of 21 units holds the phase margin at 0 mA and at 3 mA alike
* Units of 8.46 x 8.46 um, 108.7 fF each from the kit's typical area and edge terms
* CC1, 11 units, 1.196 pF
XCC1_1 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_2 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_3 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_4 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_5 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_6 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_7 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_8 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_9 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_10 VOUT CBN cap_cmim w=8.46u l=8.46u
XCC1_11 VOUT CBN cap_cmim w=8.46u l=8.46u
* CC2, 10 units, 1.087 pF
XCC2_1 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_2 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_3 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_4 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_5 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_6 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_7 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_8 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_9 VOUT CBP cap_cmim w=8.46u l=8.46u
XCC2_10 VOUT CBP cap_cmim w=8.46u l=8.46u
.ends ldo_hcc
