* expect clean
* sweep
* A transmission-gate mux: one gate passes D0 while S is low and the other D1 while S is high,
* each at full swing, straight to the output.
.SUBCKT tg_mux D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MSN SN S VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MSP SN S VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN0 Y SN D0 VSS sg13_lv_nmos W=0.5u L=0.13u
MP0 Y S D0 VDD sg13_lv_pmos W=0.74u L=0.13u
MN1 Y S D1 VSS sg13_lv_nmos W=0.5u L=0.13u
MP1 Y SN D1 VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
