* expect T floating 00 10
* A tristate inverter on A drives T while EN is high, and T drives an inverter. While EN is low
* nothing drives T, so the inverter's gate floats.
.SUBCKT tristate_gate A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MENN ENN EN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MENP ENN EN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPA P A VDD VDD sg13_lv_pmos W=1.0u L=0.13u
MPEN T ENN P VDD sg13_lv_pmos W=1.0u L=0.13u
MNEN T EN M VSS sg13_lv_nmos W=0.7u L=0.13u
MNA M A VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MN Y T VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP Y T VDD VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
