* onp_fa28: S = A ^ B ^ CI and CO = A & B | CI & (A | B), a mirror adder with an inverter on each output
.SUBCKT onp_fa28 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, CO_N = !(A & B | CI & (A | B))
MN_CARRY_CI CO_N CI C_OR_N VSS sg13_lv_nmos W=0.3u L=0.13u
MN_CARRY_OR_A C_OR_N A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN_CARRY_OR_B C_OR_N B VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN_CARRY_AND_B CO_N B C_AND_N VSS sg13_lv_nmos W=0.3u L=0.13u
MN_CARRY_AND_A C_AND_N A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_CARRY_CI CO_N CI C_OR_P VDD sg13_lv_pmos W=0.45u L=0.13u
MP_CARRY_OR_A C_OR_P A VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MP_CARRY_OR_B C_OR_P B VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MP_CARRY_AND_B CO_N B C_AND_P VDD sg13_lv_pmos W=0.45u L=0.13u
MP_CARRY_AND_A C_AND_P A VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* sum stage, S_N = !(A & B & CI | CO_N & (A | B | CI))
MN_SUM_CO S_N CO_N S_OR_N VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_OR_A S_OR_N A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_OR_B S_OR_N B VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_OR_CI S_OR_N CI VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_AND_CI S_N CI S_AND_N1 VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_AND_B S_AND_N1 B S_AND_N2 VSS sg13_lv_nmos W=0.3u L=0.13u
MN_SUM_AND_A S_AND_N2 A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_SUM_CO S_N CO_N S_OR_P VDD sg13_lv_pmos W=0.4u L=0.13u
MP_SUM_OR_A S_OR_P A VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP_SUM_OR_B S_OR_P B VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP_SUM_OR_CI S_OR_P CI VDD VDD sg13_lv_pmos W=0.4u L=0.13u
MP_SUM_AND_CI S_N CI S_AND_P1 VDD sg13_lv_pmos W=0.45u L=0.13u
MP_SUM_AND_B S_AND_P1 B S_AND_P2 VDD sg13_lv_pmos W=0.45u L=0.13u
MP_SUM_AND_A S_AND_P2 A VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* output inverters
MN_OUT_S S S_N VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_OUT_S S S_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_OUT_CO CO CO_N VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_OUT_CO CO CO_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
