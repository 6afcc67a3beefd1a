* onp_xnor2pt3_1: Y = !(A ^ B) from three transistors, with a stated swing at Y
.SUBCKT onp_xnor2pt3_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* inverter on A whose NMOS source is B
MP_INV Y A VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_INV Y A B VSS sg13_lv_nmos W=0.8u L=0.13u
* NMOS that passes A while B is high
MN_PASS Y B A VSS sg13_lv_nmos W=0.8u L=0.13u
.ENDS
