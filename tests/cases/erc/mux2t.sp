* expect Y weak 000 010 011 111
* The two-transistor mux: an NMOS passes D1 while S is high and a PMOS passes D0 while S is low,
* straight to the output. D1 = 1 reaches Y one threshold low and D0 = 0 one threshold high.
.SUBCKT mux2t D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN Y S D1 VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y S D0 VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
