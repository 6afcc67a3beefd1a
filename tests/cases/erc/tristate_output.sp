* expect clean
* three_state Y EN
* A tristate inverter whose output Y is driven while EN is high and left to the bus while EN is low.
* Y is declared three-state with its enable, so it may float in the vectors with EN low.
.SUBCKT tristate_output A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MENN ENN EN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MENP ENN EN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPA P A VDD VDD sg13_lv_pmos W=1.0u L=0.13u
MPEN Y ENN P VDD sg13_lv_pmos W=1.0u L=0.13u
MNEN Y EN M VSS sg13_lv_nmos W=0.7u L=0.13u
MNA M A VSS VSS sg13_lv_nmos W=0.7u L=0.13u
.ENDS
