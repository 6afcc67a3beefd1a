// without FULL_SWING_INPUTS onp_xor2_1
// expect error onp_xor2_1: cells/onp_xor2_1/layout.py declares no FULL_SWING_INPUTS
// The run withdraws the declaration of onp_xor2_1, as for a cell of ours whose generator lacks one.
module undeclared (y,
    a,
    b);
 output y;
 input a;
 input b;

 onp_xor2_1 xor_0 (.A(a),
    .B(b),
    .Y(y));
endmodule
