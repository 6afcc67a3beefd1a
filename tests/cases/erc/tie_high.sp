* expect G weak
* A tie-high cell. The diode-connected NMOS MD holds G a threshold above VSS, which is enough to
* turn on MPG, and the rest follows full swing. G is weak by design and the rule must say so.
.SUBCKT tie_high HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MD G G VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MPG H G VDD VDD sg13_lv_pmos W=0.66u L=0.13u
MNH L H VSS VSS sg13_lv_nmos W=0.8u L=0.13u
MPL HI L VDD VDD sg13_lv_pmos W=1.15u L=0.13u
.ENDS
