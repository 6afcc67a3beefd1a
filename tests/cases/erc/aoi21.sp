* expect clean
* sweep
* Y is the inverse of A1 and A2, or B, in static CMOS.
.SUBCKT aoi21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MNA1 Y A1 X VSS sg13_lv_nmos W=0.7u L=0.13u
MNA2 X A2 VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MNB Y B VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MPA1 P A1 VDD VDD sg13_lv_pmos W=1.5u L=0.13u
MPA2 P A2 VDD VDD sg13_lv_pmos W=1.5u L=0.13u
MPB Y B P VDD sg13_lv_pmos W=1.5u L=0.13u
.ENDS
