* without FULL_SWING_INPUTS onp_xor2tg_1
* expect error onp_xor2tg_1: cells/onp_xor2tg_1/layout.py declares no FULL_SWING_INPUTS
* The run withdraws the declaration of onp_xor2tg_1, as for a cell of ours whose generator lacks one.
.SUBCKT undeclared A B Y VDD VSS
XXOR A B Y VDD VSS onp_xor2tg_1
.ENDS
