* expect Y fight 00
* expect Y weak 10
* expect VDD short 00
* A NAND2 whose B PMOS has its source on VSS in place of VDD. With A and B low it joins VDD to VSS
* through the A PMOS and Y, and with B alone low it pulls Y to a weak 0.
.SUBCKT nand2_pmos_on_vss A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A X VSS sg13_lv_nmos W=0.5u L=0.13u
MNB X B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPA Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPB Y B VSS VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
