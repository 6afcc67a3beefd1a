* expect Y floating 0000 0010 1000
* expect Y_N floating 0000 0010 1000
* expect Y fight 1011 1110 1111
* expect Y_N fight 1011 1110 1111
* expect VDD short 1011 1110 1111
* A DCVSL AND2: a series NMOS tree on A and B pulls Y_N low, a parallel one on A_N and B_N pulls Y
* low, and cross-coupled PMOS loads pull the other side high. With no legal statement, every vector
* is judged. Where neither tree conducts, the loads hold one side high and leave the other floating.
* Where both trees conduct, both sides are pulled low, both loads turn on against them, and VDD
* reaches VSS through each side.
.SUBCKT dcvsl_and2 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MA Y_N A M VSS sg13_lv_nmos W=0.5u L=0.13u
MB M B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MAN Y A_N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MBN Y B_N VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPY Y Y_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MPN Y_N Y VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
