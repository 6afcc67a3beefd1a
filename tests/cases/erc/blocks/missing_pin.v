// expect error xor_0 connects C, which onp_xor2_1 does not have
// An instance pin that the cell does not have.
module missing_pin (y,
    a,
    b);
 output y;
 input a;
 input b;

 onp_xor2_1 xor_0 (.A(a),
    .C(b),
    .Y(y));
endmodule
