.subckt ldo_hcc VOUT CBN CBP
* Split as gm(MNC)/CC1 = gm(MPC)/CC2, 305 uS against 230 uS at tt
XCC1 VOUT CBN cap_cmim w=25.5u l=25.5u                 ; 0.98 pF
XCC2 VOUT CBP cap_cmim w=22.5u l=22.5u                 ; 0.76 pF
.ends ldo_hcc
