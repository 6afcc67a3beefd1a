* expect Y floating 0000 0100 1000 1100
* expect Y_N floating 0000 0100 1000 1100
* expect Y fight 0001 0010 0011 0111 1011
* expect Y_N fight 0001 0010 0011 0111 1011
* expect Y weak 1101 1110 1111
* expect Y_N weak 1101 1110 1111
* A CPL XOR with cross-coupled PMOS restorers on Y and Y_N, whose pins A, A_N, B and B_N are
* complementary in use. Stated without the vectors it allows, it is judged on every vector. Where
* B = B_N = 0 neither pass network conducts, and the restorers hold one side high and leave the
* other floating. Where a pass network drives both sides low at once, both restorers conduct
* against it. Where both networks pass a 1, each side is a threshold short of VDD.
.SUBCKT cpl_xor A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MY1 Y B_N A VSS sg13_lv_nmos W=0.5u L=0.13u
MY2 Y B A_N VSS sg13_lv_nmos W=0.5u L=0.13u
MN1 Y_N B A VSS sg13_lv_nmos W=0.5u L=0.13u
MN2 Y_N B_N A_N VSS sg13_lv_nmos W=0.5u L=0.13u
MRY Y Y_N VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MRN Y_N Y VDD VDD sg13_lv_pmos W=0.3u L=0.13u
.ENDS
