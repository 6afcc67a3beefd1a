* expect Y weak 11
* three_state Y EN
* A three-state buffer made of one NMOS that passes A to Y while EN is high. Y may float while EN
* is low, as declared, but a 1 reaches Y a threshold short of VDD while EN is high.
.SUBCKT tristate_output_weak A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MPASS Y EN A VSS sg13_lv_nmos W=0.5u L=0.13u
.ENDS
