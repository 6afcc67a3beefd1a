* expect clean
* sweep
* Two tristate inverters drive T, the one on D0 while S is low and the one on D1 while S is
* high, so T is always driven at full swing. T drives an inverter.
.SUBCKT tristate_mux D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP0D P0 D0 VDD VDD sg13_lv_pmos W=1.0u L=0.13u
MP0S T S P0 VDD sg13_lv_pmos W=1.0u L=0.13u
MN0S T SN M0 VSS sg13_lv_nmos W=0.7u L=0.13u
MN0D M0 D0 VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MP1D P1 D1 VDD VDD sg13_lv_pmos W=1.0u L=0.13u
MP1S T SN P1 VDD sg13_lv_pmos W=1.0u L=0.13u
MN1S T S M1 VSS sg13_lv_nmos W=0.7u L=0.13u
MN1D M1 D1 VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MN Y T VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y T VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
