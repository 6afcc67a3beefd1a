* expect clean
* Two inverters in a delay stage, the second with 0.5 um gates. Gate length changes no level.
.SUBCKT long_channel_inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 N A VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 Y N VSS VSS sg13_lv_nmos W=0.5u L=0.5u
MP2 Y N VDD VDD sg13_lv_pmos W=0.74u L=0.5u
.ENDS
