* fa8n_h_restored_swapped: fa8n_h_restored with H on the sum XNOR's A pin and CI on its B pin
* logic H !(A^B)
* logic HN A^B
.SUBCKT fa8n_h_restored_swapped A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = !(A ^ B), an inverter on A whose NMOS source is B and an NMOS that passes A while B is high
MP_H H A VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_H H A B VSS sg13_lv_nmos W=0.75u L=0.13u
MN_H_PASS H B A VSS sg13_lv_nmos W=0.96u L=0.13u
* HN = !H
MN_HN HN H VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_HN HN H VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* S = !(H ^ CI), an inverter on H whose NMOS source is CI and an NMOS that passes H while CI is high
MP_S S H VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_S S H CI VSS sg13_lv_nmos W=0.75u L=0.13u
MN_S_PASS S CI H VSS sg13_lv_nmos W=0.96u L=0.13u
* CO = HN ? CI : A
MN_CO CO HN CI VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO HN A VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
