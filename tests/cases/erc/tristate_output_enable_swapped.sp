* expect Y floating 00 10
* three_state Y !EN
* The tristate inverter of tristate_output.sp declared with the enable of the wrong sense. Y then
* floats in vectors that the declaration says drive it, and the rule flags those.
.SUBCKT tristate_output_enable_swapped A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MENN ENN EN VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MENP ENN EN VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MPA P A VDD VDD sg13_lv_pmos W=1.0u L=0.13u
MPEN Y ENN P VDD sg13_lv_pmos W=1.0u L=0.13u
MNEN Y EN M VSS sg13_lv_nmos W=0.7u L=0.13u
MNA M A VSS VSS sg13_lv_nmos W=0.7u L=0.13u
.ENDS
