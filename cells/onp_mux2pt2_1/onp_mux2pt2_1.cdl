* onp_mux2pt2_1: Y = S ? D1 : D0 from two pass devices, with a stated swing at Y
.SUBCKT onp_mux2pt2_1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
* NMOS that passes D1 while S is high
MN_PASS Y S D1 VSS sg13_lv_nmos W=1.5u L=0.13u
* PMOS that passes D0 while S is low
MP_PASS Y S D0 VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
