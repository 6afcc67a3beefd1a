* expect P XXOR.Y XMUX.S
* The second review's case 1 in an array's CDL: the 3T XOR's stated swing on the 2T mux's select.
.SUBCKT carry_select A B C CO VDD VSS
XXOR A B P VDD VSS onp_xor2pt3_1
XMUX C A P CO VDD VSS onp_mux2pt2_1
.ENDS
