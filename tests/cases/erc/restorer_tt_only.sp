* expect out_of_band N
* An NMOS passes A into N while S is high and another pulls N low while S is low. A PMOS keeper
* gated by K restores the weak 1, and its feedback inverter, a minimum NMOS under a 1.2 um PMOS,
* drives K from N. The static rule sees the keeper on and N restored. At tt the keeper turns on
* about 0.9 ns into the period and the sweep reads N at 1.200 V. At ss it has not turned on by
* the end of the period, and the sweep reads N at 0.596 V and K at 0.705 V at A = 1 and S = 1.
.SUBCKT restorer_tt_only A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VSS sg13_lv_nmos W=0.5u L=0.13u
MPULL N SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MKEEP N K VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MKP K N VDD VDD sg13_lv_pmos W=1.2u L=0.13u
MKN K N VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
