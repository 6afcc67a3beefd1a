* fa8_s_restored_swapped: fa8_s_restored with HN on the sum XOR's A pin and CI on its B pin
* logic H A^B
* logic HN !(A^B)
* logic SN !(A^B^CI)
.SUBCKT fa8_s_restored_swapped A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = A ^ B, an inverter on A whose PMOS source is B and a PMOS that passes A while B is low
MN_H H A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_H H A B VDD sg13_lv_pmos W=0.75u L=0.13u
MP_H_PASS H B A VDD sg13_lv_pmos W=0.96u L=0.13u
* HN = !H
MN_HN HN H VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_HN HN H VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* SN = HN ^ CI, which is !S, an inverter on HN whose PMOS source is CI and a PMOS that passes HN while CI is low
MN_SN SN HN VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_SN SN HN CI VDD sg13_lv_pmos W=0.75u L=0.13u
MP_SN_PASS SN CI HN VDD sg13_lv_pmos W=0.96u L=0.13u
* S = !SN
MN_S S SN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_S S SN VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* CO = HN ? A : CI
MN_CO CO HN A VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO HN CI VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
