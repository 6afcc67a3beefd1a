* expect clean
* sweep
* legal (A ^ A_N) & (B ^ B_N)
* The DCVSL AND2 with its legal vectors stated, where exactly one tree conducts.
.SUBCKT dcvsl_and2_legal A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MA Y_N A M VSS sg13_lv_nmos W=0.5u L=0.13u
MB M B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MAN Y A_N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MBN Y B_N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPY Y Y_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPN Y_N Y VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
