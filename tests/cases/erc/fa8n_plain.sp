* expect CO weak 100 110 111
* expect H fight 010 011
* expect H weak 110 111
* expect S fight 000 011 110
* expect S weak 001 111
* expect out_of_band CO H S
* The same adder from 3T XNORs. One gives H = !(A ^ B), a second gives S = !(CI ^ H), and a 2T mux that
* H selects gives CO, A while H is high and CI while H is low. H leaves its XNOR weak at (A, B) = (1, 1)
* and fought at (0, 1), and reaches the sum XNOR and the mux's gates as it is.
* logic H !(A^B)
.SUBCKT fa8n_plain A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H = !(A ^ B), an inverter on A whose NMOS source is B and an NMOS that passes A while B is high
MP_H H A VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_H H A B VSS sg13_lv_nmos W=0.75u L=0.13u
MN_H_PASS H B A VSS sg13_lv_nmos W=0.96u L=0.13u
* S = !(CI ^ H)
MP_S S CI VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN_S S CI H VSS sg13_lv_nmos W=0.75u L=0.13u
MN_S_PASS S H CI VSS sg13_lv_nmos W=0.96u L=0.13u
* CO = H ? A : CI
MN_CO CO H A VSS sg13_lv_nmos W=1.5u L=0.13u
MP_CO CO H CI VDD sg13_lv_pmos W=2.0u L=0.13u
.ENDS
