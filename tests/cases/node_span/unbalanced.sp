* node_span case: a parameter expression whose brace is never closed
XP in out vin vin sg13_hv_pmos w={2*wu l=1u
V1 vin 0 3.6
.end
