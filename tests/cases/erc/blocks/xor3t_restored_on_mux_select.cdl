* expect clean
* A kit inverter restores the 3T XOR's output to full swing before it gates the 2T mux.
.SUBCKT carry_select A B C CO VDD VSS
XXOR A B P VDD VSS onp_xor2pt3_1
XRESTORE PN P VDD VSS sg13g2_inv_1
XMUX C A PN CO VDD VSS onp_mux2pt2_1
.ENDS
