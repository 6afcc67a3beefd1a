* expect Y weak 00
* expect Y fight 10
* The three-transistor XOR: an inverter on A whose PMOS source is B, and a PMOS that passes A
* while B is low.
.SUBCKT xor3t A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y A B VDD sg13_lv_pmos W=0.74u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP3 Y B A VDD sg13_lv_pmos W=1.5u L=0.13u
.ENDS
