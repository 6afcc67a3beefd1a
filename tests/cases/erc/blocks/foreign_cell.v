// expect error nokit_inv_1 is neither a cell of signoff/slices.toml nor a kit standard cell
// A cell that is neither ours nor the kit's.
module foreign (y,
    a);
 output y;
 input a;

 nokit_inv_1 restore (.A(a),
    .Y(y));
endmodule
