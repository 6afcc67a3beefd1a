* expect clean
.SUBCKT nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MNB Y B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPA X A VDD VDD sg13_lv_pmos W=1.5u L=0.13u
MPB Y B X VDD sg13_lv_pmos W=1.5u L=0.13u
.ENDS
