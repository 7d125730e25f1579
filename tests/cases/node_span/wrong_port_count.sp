* node_span case: a kit transistor given three nodes instead of four
XP in out vin sg13_hv_pmos w=1u l=1u
V1 vin 0 3.6
.end
