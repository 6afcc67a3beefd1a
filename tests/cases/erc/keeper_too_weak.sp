* expect out_of_band N
* An NMOS passes A into N while S is high and another pulls N low while S is low. A PMOS keeper
* gated by K is to restore the weak 1, and its feedback inverter, two minimum NMOS in series
* under a 3 um PMOS, drives K from N. The static rule sees the keeper on and N restored. The
* inverter trips above N's degraded level, so the keeper never turns on: at A = 1 and S = 1 the
* sweep reads N at 0.709 V and K at 1.107 V at tt, and N at 0.599 V and K at 1.064 V at ss.
.SUBCKT keeper_too_weak A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VSS sg13_lv_nmos W=0.5u L=0.13u
MPULL N SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MKEEP N K VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MKP K N VDD VDD sg13_lv_pmos W=3u L=0.13u
MKN1 K N X VSS sg13_lv_nmos W=0.15u L=0.13u
MKN2 X N VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
