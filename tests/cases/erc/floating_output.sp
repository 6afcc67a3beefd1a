* expect Y floating 01
* A NAND2 whose pull-up on A is missing: at A = 0, B = 1 nothing drives Y.
.SUBCKT floating_output A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A X VSS sg13_lv_nmos W=0.6u L=0.13u
MNB X B VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MPB Y B VDD VDD sg13_lv_pmos W=0.5u L=0.13u
.ENDS
