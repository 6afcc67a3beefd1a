* expect clean
* An NMOS passes A into N while S is high and pulls N low while S is low; a PMOS keeper
* gated by the inverted N restores the weak 1.
.SUBCKT keeper A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VSS sg13_lv_nmos W=0.5u L=0.13u
MPULL N SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MKEEP N Y VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
