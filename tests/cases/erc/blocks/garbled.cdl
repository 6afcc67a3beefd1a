* expect error garbled.cdl: .SUBCKT garbled has no .ENDS
* The array's subcircuit is never closed.
.SUBCKT garbled A B Y VDD VSS
XXOR A B Y VDD VSS onp_xor2_1
