* expect INNER XINNER.Y XOUTER.D0
* One 2T mux's stated swing on the data input of the next, which passes it on degraded again.
.SUBCKT mux_chain D0 D1 D2 S0 S1 Y VDD VSS
*.PININFO D0:I D1:I D2:I S0:I S1:I Y:O VDD:B VSS:B
XINNER D0 D1 S0 INNER VDD VSS / onp_mux2pt2_1
XOUTER INNER D2 S1 Y VDD VSS / onp_mux2pt2_1
.ENDS
