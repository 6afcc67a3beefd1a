* expect Y fight 01 10
* expect VDD short 01 10
* Two inverters, one on A and one on B, both drive Y, and they fight while A and B differ, when
* one's PMOS and the other's NMOS join VDD to VSS through Y.
.SUBCKT shorted_outputs A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPA Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MNB Y B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPB Y B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
