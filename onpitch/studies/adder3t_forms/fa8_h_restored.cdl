* fa8_h_restored: the 8T adder of 3T XORs with H restored by an inverter before it selects the carry
* logic H A^B
* logic HN !(A^B)
.SUBCKT fa8_h_restored A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = A ^ B, an inverter on A whose PMOS source is B and a PMOS that passes A while B is low
MN_H H A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_H H A B VDD sg13_lv_pmos W=0.75u L=0.13u
MP_H_PASS H B A VDD sg13_lv_pmos W=0.96u L=0.13u
* HN = !H
MN_HN HN H VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_HN HN H VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* S = CI ^ H
MN_S S CI VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_S S CI H VDD sg13_lv_pmos W=0.75u L=0.13u
MP_S_PASS S H CI VDD sg13_lv_pmos W=0.96u L=0.13u
* CO = HN ? A : CI
MN_CO CO HN A VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO HN CI VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
