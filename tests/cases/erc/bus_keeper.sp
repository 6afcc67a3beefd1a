* expect clean
* expect BUS held
* expect K held
* A bus keeper: a long-channel inverter pair in a loop on the inout pin BUS, which the bus's own
* drivers overpower. It has no input, and either state of its loop holds BUS full swing.
.SUBCKT bus_keeper BUS VDD VSS
*.PININFO BUS:B VDD:B VSS:B
MKN K BUS VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MKP K BUS VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MBN BUS K VSS VSS sg13_lv_nmos W=0.3u L=0.7u
MBP BUS K VDD VDD sg13_lv_pmos W=0.3u L=0.7u
.ENDS
