* expect clean
* sweep
* A PMOS passes A into N while S is low and another pulls N high while S is high. An NMOS keeper
* gated by the inverted N restores the weak 0.
.SUBCKT keeper_nmos A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VDD sg13_lv_pmos W=1.5u L=0.13u
MPULL N SN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MKEEP N Y VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
