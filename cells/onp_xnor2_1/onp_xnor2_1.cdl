* onp_xnor2_1: Y = !(A ^ B), a NAND2 driving an OAI21
.SUBCKT onp_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN_NAND_A N1 A X VSS sg13_lv_nmos W=0.71u L=0.13u
MN_NAND_B X B VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MP_NAND_A N1 A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP_NAND_B N1 B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN_OAI_A M A VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MN_OAI_B M B VSS VSS sg13_lv_nmos W=0.71u L=0.13u
MN_OAI_N Y N1 M VSS sg13_lv_nmos W=0.71u L=0.13u
MP_OAI_A P A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP_OAI_B Y B P VDD sg13_lv_pmos W=0.74u L=0.13u
MP_OAI_N Y N1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
