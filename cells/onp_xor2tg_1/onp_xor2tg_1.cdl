* onp_xor2tg_1: Y = A ^ B from two transmission gates and three inverters
.SUBCKT onp_xor2tg_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* select inverter
MN_SEL A_N A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_SEL A_N A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* data inverter
MN_DATA B_N B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_DATA B_N B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
* TG1 passes B_N while A is low
MN_TG1 M A_N B_N VSS sg13_lv_nmos W=0.5u L=0.13u
MP_TG1 M A B_N VDD sg13_lv_pmos W=0.74u L=0.13u
* TG2 passes B while A is high
MN_TG2 M A B VSS sg13_lv_nmos W=0.5u L=0.13u
MP_TG2 M A_N B VDD sg13_lv_pmos W=0.74u L=0.13u
* output inverter
MN_OUT Y M VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_OUT Y M VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
