* node_span case: an instance of a cell that is neither defined here nor a kit device
X1 in out vin 0 nocell
V1 vin 0 3.6
.end
