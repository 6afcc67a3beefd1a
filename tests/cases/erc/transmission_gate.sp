* expect clean
* A transmission gate passes A into N at full swing while S is high.
.SUBCKT transmission_gate A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MTN N S A VSS sg13_lv_nmos W=0.5u L=0.13u
MTP N SN A VDD sg13_lv_pmos W=0.74u L=0.13u
MPULL N SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN Y N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
