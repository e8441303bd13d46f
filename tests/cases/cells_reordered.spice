* Four cells, ports reordered
.subckt sg13g2_inv_1 VSS VDD A Y
.ends
.subckt sg13g2_dfrbpq_1 D CLK
+ RESET_B Q VDD VSS
.ends
.subckt sg13g2_nand2_1 B A Y VDD VSS
.ends
.subckt sg13g2_buf_1 A X VDD VSS
.ends
