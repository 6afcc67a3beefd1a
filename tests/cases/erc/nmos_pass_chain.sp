* expect N2 weak 11
* Two NMOS in series, both gated by S, pass A into N2 while S is high, and another pulls N2 low
* while S is low. N2 drives an inverter, and A = 1 reaches it one threshold low.
.SUBCKT nmos_pass_chain A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS1 N1 S A VSS sg13_lv_nmos W=0.5u L=0.13u
MPASS2 N2 S N1 VSS sg13_lv_nmos W=0.5u L=0.13u
MPULL N2 SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN Y N2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N2 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
