* expect N1 unknown 1
* expect N2 unknown 1
* expect Y unknown 1
* A ring of a NAND2 and two inverters, enabled by EN. While EN is high the ring has an odd count of
* inversions and no consistent state, so each of its nodes is left unknown.
.SUBCKT ring_oscillator EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MN1A N1 EN M VSS sg13_lv_nmos W=0.5u L=0.13u
MN1B M Y VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP1A N1 EN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP1B N1 Y VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 N2 N1 VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP2 N2 N1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN3 Y N2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP3 Y N2 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
