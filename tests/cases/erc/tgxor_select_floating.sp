* expect A_N floating 00 01 10 11
* expect M weak 01 11
* The transmission-gate XOR with its select inverter deleted and A_N left floating.
.SUBCKT tgxor_select_floating A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN_DATA B_N B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_DATA B_N B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN_TG1 M A_N B_N VSS sg13_lv_nmos W=0.5u L=0.13u
MP_TG1 M A B_N VDD sg13_lv_pmos W=0.74u L=0.13u
MN_TG2 M A B VSS sg13_lv_nmos W=0.5u L=0.13u
MP_TG2 M A_N B VDD sg13_lv_pmos W=0.74u L=0.13u
MN_OUT Y M VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_OUT Y M VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
