* expect CO weak 000 001 011
* expect H fight 100 101
* expect H weak 000 001
* expect S fight 001 100 111
* expect S weak 000 110
* expect out_of_band CO H S
* The eight-transistor adder of "A High Speed 8 Transistor Full Adder Design using Novel 3
* Transistor XOR Gates" (section IV). A 3T XOR gives H = A ^ B, a second gives S = CI ^ H, and a
* 2T mux that H selects gives CO, CI while H is high and A while H is low. H leaves its XOR weak at
* (A, B) = (0, 0) and fought at (1, 0), and reaches the sum XOR and the mux's gates as it is.
* logic H A^B
.SUBCKT fa8_plain A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = A ^ B, an inverter on A whose PMOS source is B and a PMOS that passes A while B is low
MN_H H A VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_H H A B VDD sg13_lv_pmos W=0.75u L=0.13u
MP_H_PASS H B A VDD sg13_lv_pmos W=0.96u L=0.13u
* S = CI ^ H
MN_S S CI VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP_S S CI H VDD sg13_lv_pmos W=0.75u L=0.13u
MP_S_PASS S H CI VDD sg13_lv_pmos W=0.96u L=0.13u
* CO = H ? CI : A
MN_CO CO H CI VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO H A VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
