.subckt ldo_core VIN GND INP INN GATE VOUT IEN IEP ENA ENB
XEA VIN GND INP INN GATE CBN CBP IEN IEP ENA ENB ldo_ea
XHCC VOUT CBN CBP ldo_hcc
.ends ldo_core
