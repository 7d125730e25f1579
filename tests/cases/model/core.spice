* ldo_core cut down to the nets and capacitors the model bench reads
.subckt ldo_core VIN GND INP INN GATE VOUT IEN IEP ENA ENB
XM24 cbp xea_d2 VIN VIN sg13_hv_pmos w=1.6e-05 l=1u ng=4
XM26 GATE xea_vcn cbn GND sg13_hv_nmos w=2.4e-05 l=0.5u ng=4
X3 VOUT cbp cap_cmim l=8.46u w=8.46u
X17 VOUT cbn cap_cmim l=8.46u w=8.46u
X46 cbn VOUT cap_cmim l=8.46u w=8.46u
X11 GND xea_sd GND rppd l=0.114m w=2u
Cw45 GATE VOUT 8.745e-17
Cw60 VOUT cbn 2.5e-16
Cw61 cbn cbp 1e-16
.ends ldo_core
