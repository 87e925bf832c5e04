* Standard cell stub for rtl/netlist_spice.py with continued and upper-case subcircuit lines

.SUBCKT sg13g2_nor2b_1 Y A B_N VDD VSS
.ends

.subckt sg13g2_and2_1 X A B VDD VSS
.ends

.subckt sg13g2_dllrq_1 Q D
+ GATE_N RESET_B
+ VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends

.subckt sg13g2_buf_1 X A VDD VSS
.ends
