* onp_xor2_1: Y = A ^ B, a NOR2 driving an AOI21
.SUBCKT onp_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN_NOR_A N1 A VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MN_NOR_B N1 B VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MP_NOR_A N1 A X VDD sg13_lv_pmos W=0.74u L=0.13u
MP_NOR_B X B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN_AOI_A P A VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MN_AOI_B Y B P VSS sg13_lv_nmos W=0.71u L=0.13u
MN_AOI_N Y N1 VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MP_AOI_A M A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP_AOI_B M B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP_AOI_N Y N1 M VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
