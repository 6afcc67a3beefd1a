* expect out_of_band N
* A PMOS passes A into N while S is low and another pulls N high while S is high. An NMOS keeper
* gated by the inverted N is to restore the weak 0, but it is as strong as the pass device, so
* A = 1 can't overwrite a kept 0. The static rule settles each vector afresh and sees the keeper
* off. From A = 0 to A = 1 with S low, N stays at 0.359 V and Y at 1.199 V at tt, and at 0.384 V
* and 1.076 V at ss, where both should have switched.
.SUBCKT keeper_too_strong A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VDD sg13_lv_pmos W=0.74u L=0.13u
MPULL N SN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MKEEP N Y VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
