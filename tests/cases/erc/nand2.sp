* expect clean
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A X VSS sg13_lv_nmos W=0.7u L=0.13u
MNB X B VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MPA Y A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPB Y B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
