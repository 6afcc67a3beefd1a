* expect error XXOR connects 6 nets, onp_xor2_1 has 5 pins
* An instance with one net more than the cell has pins.
.SUBCKT missing_pin A B C Y VDD VSS
XXOR A B C Y VDD VSS onp_xor2_1
.ENDS
