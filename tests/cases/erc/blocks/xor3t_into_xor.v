// expect clean
// The 3T XOR's stated swing on an input of the static XOR, which reads it with a full gate.
module parity (y,
    a,
    b,
    c);
 output y;
 input a;
 input b;
 input c;

 wire partial;

 onp_xor2pt3_1 first (.A(a),
    .B(b),
    .Y(partial));
 onp_xor2_1 second (.A(partial),
    .B(c),
    .Y(y));
endmodule
