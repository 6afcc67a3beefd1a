* expect N fight 001 111
* An inverter on B drives N at all times, and an NMOS also passes A into N while S is high.
* The two fight while S is high and A equals B. N drives an inverter.
.SUBCKT pass_into_driven A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
MNB N B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPB N B VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPASS N S A VSS sg13_lv_nmos W=0.5u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
