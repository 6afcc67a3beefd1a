* onp_fa8n: S = A ^ B ^ CI and CO = A & B | CI & (A | B) from two 3T XNORs, with H and the sum restored
.SUBCKT onp_fa8n A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = !(A ^ B), an inverter on A whose NMOS source is B and an NMOS that passes A while B is high
MP_H H A VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MN_H H A B VSS sg13_lv_nmos W=0.5u L=0.13u
MN_H_PASS H B A VSS sg13_lv_nmos W=0.5u L=0.13u
* HN = !H, pulled down by A and B in series where H's high is weak
MN_HN HN H VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_HN HN H VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_HN_A HN A HN_AB VSS sg13_lv_nmos W=0.3u L=0.13u
MN_HN_B HN_AB B VSS VSS sg13_lv_nmos W=0.3u L=0.13u
* SN = !(CI ^ HN), which is !S
MP_SN SN CI VDD VDD sg13_lv_pmos W=0.15u L=0.13u
MN_SN SN CI HN VSS sg13_lv_nmos W=0.5u L=0.13u
MN_SN_PASS SN HN CI VSS sg13_lv_nmos W=0.5u L=0.13u
* S = !SN, pulled down by CI and HN in series where SN's high is weak
MN_S S SN VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_S S SN VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_S_CI S CI S_HN VSS sg13_lv_nmos W=0.3u L=0.13u
MN_S_HN S_HN HN VSS VSS sg13_lv_nmos W=0.3u L=0.13u
* CO = HN ? CI : A
MN_CO CO HN CI VSS sg13_lv_nmos W=1.7u L=0.13u
MP_CO CO HN A VDD sg13_lv_pmos W=2.15u L=0.13u
.ENDS
