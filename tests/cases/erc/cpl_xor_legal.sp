* expect clean
* sweep
* legal (A ^ A_N) & (B ^ B_N)
* The CPL XOR with its legal vectors stated, as a cell's [[cell]] entry states them. The NMOS pass
* networks give Y and Y_N a strong 0 and a weak 1, and the restorer on the weak side restores it.
.SUBCKT cpl_xor_legal A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MY1 Y B_N A VSS sg13_lv_nmos W=0.5u L=0.13u
MY2 Y B A_N VSS sg13_lv_nmos W=0.5u L=0.13u
MN1 Y_N B A VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 Y_N B_N A_N VSS sg13_lv_nmos W=0.5u L=0.13u
MRY Y Y_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MRN Y_N Y VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
