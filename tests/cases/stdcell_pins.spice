* Pin orders in the kit's form, one subcircuit continued on a second line
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
.subckt sg13g2_buf_1 X A
+ VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
