* fa8_tg_carry: H restored by an inverter, CO from a transmission-gate mux on H and its complement, and S
* from a 3T XOR of CI and the restored H through a second inverter
* logic H A^B
* logic HN !(A^B)
* logic HR A^B
.SUBCKT fa8_tg_carry A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = A ^ B, an inverter on A whose PMOS source is B and a PMOS that passes A while B is low
MN_H H A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_H H A B VDD sg13_lv_pmos W=0.75u L=0.13u
MP_H_PASS H B A VDD sg13_lv_pmos W=0.96u L=0.13u
* HN = !H and HR = !HN
MN_HN HN H VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_HN HN H VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MN_HR HR HN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP_HR HR HN VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* S = CI ^ HR, its PMOS devices widened so that its weak 0 holds the bound at ss into the largest pass load
MN_S S CI VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_S S CI HR VDD sg13_lv_pmos W=1.5u L=0.13u
MP_S_PASS S HR CI VDD sg13_lv_pmos W=1.5u L=0.13u
* CO = H ? CI : A, a transmission gate for each data input
MN_CO_A CO HN A VSS sg13_lv_nmos W=0.5u L=0.13u
MP_CO_A CO H A VDD sg13_lv_pmos W=0.75u L=0.13u
MN_CO_CI CO H CI VSS sg13_lv_nmos W=0.5u L=0.13u
MP_CO_CI CO HN CI VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
