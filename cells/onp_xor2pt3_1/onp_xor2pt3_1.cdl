* onp_xor2pt3_1: Y = A ^ B from three transistors, with a stated swing at Y
.SUBCKT onp_xor2pt3_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* inverter on A whose PMOS source is B
MN_INV Y A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_INV Y A B VDD sg13_lv_pmos W=0.75u L=0.13u
* PMOS that passes A while B is low
MP_PASS Y B A VDD sg13_lv_pmos W=0.96u L=0.13u
.ENDS
