* expect M weak 00 10
* expect Q held 00 10
* The latch of latch.sp with the PMOS of its feedback gate left out. While CLK is low the loop
* still holds both states, but a held 1 comes back into M through the lone NMOS a threshold short
* of VDD, so M is weak in the state M = 1.
.SUBCKT latch_nmos_feedback D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MCN CN CLK VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MCP CN CLK VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MT1N M CLK D VSS sg13_lv_nmos W=0.5u L=0.13u
MT1P M CN D VDD sg13_lv_pmos W=0.74u L=0.13u
MQN Q M VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MQP Q M VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MFN F Q VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MFP F Q VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MT2N M CN F VSS sg13_lv_nmos W=0.3u L=0.13u
.ENDS
