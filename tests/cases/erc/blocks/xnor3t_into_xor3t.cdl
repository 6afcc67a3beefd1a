* expect SAME XXNOR.Y XXOR.B
* The 3T XNOR's degraded high on B of the 3T XOR, which sources its inverter's PMOS from B and so
* passes the level on a threshold lower again.
.SUBCKT parity A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XXNOR A B SAME VDD VSS / onp_xnor2pt3_1
XXOR C SAME Y VDD VSS / onp_xor2pt3_1
.ENDS
