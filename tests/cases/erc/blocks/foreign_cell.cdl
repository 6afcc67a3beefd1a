* expect error nokit_inv_1 is neither a cell of signoff/slices.toml nor a kit standard cell
* A cell that is neither ours nor the kit's.
.SUBCKT foreign A Y VDD VSS
XRESTORE Y A VDD VSS nokit_inv_1
.ENDS
