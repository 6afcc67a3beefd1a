* fa8_plain_swapped: the 8T adder of 3T XORs with H on the sum XOR's A pin and CI on its B pin
* logic H A^B
.SUBCKT fa8_plain_swapped A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = A ^ B, an inverter on A whose PMOS source is B and a PMOS that passes A while B is low
MN_H H A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_H H A B VDD sg13_lv_pmos W=0.75u L=0.13u
MP_H_PASS H B A VDD sg13_lv_pmos W=0.96u L=0.13u
* S = H ^ CI, an inverter on H whose PMOS source is CI and a PMOS that passes H while CI is low
MN_S S H VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_S S H CI VDD sg13_lv_pmos W=0.75u L=0.13u
MP_S_PASS S CI H VDD sg13_lv_pmos W=0.96u L=0.13u
* CO = H ? CI : A
MN_CO CO H CI VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO H A VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
