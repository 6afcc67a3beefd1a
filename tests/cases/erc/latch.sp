* expect clean
* expect M held 00 10
* expect Q held 00 10
* A static latch: while CLK is high a transmission gate passes D into M, and while it is low a
* second one closes the loop of M, Q and the feedback inverter. With CLK low, M = 0 and M = 1 are
* both consistent states of the loop, and each drives M, Q and F full swing, so M and Q are held.
.SUBCKT latch D CLK Q VDD VSS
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
MT2P M CLK F VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
