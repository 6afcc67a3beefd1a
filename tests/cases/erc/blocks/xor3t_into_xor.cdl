* expect clean
* The 3T XOR's stated swing on an input of the static XOR, which reads it with a full gate.
.SUBCKT parity A B C Y VDD VSS
XFIRST A B PARTIAL VDD VSS onp_xor2pt3_1
XSECOND PARTIAL C Y VDD VSS onp_xor2_1
.ENDS
