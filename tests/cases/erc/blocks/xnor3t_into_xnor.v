// expect clean
// The 3T XNOR's stated swing on an input of the static XNOR, which reads it with a full gate.
module parity (y,
    a,
    b,
    c);
 output y;
 input a;
 input b;
 input c;

 wire same;

 onp_xnor2pt3_1 first (.A(a),
    .B(b),
    .Y(same));
 onp_xnor2_1 second (.A(same),
    .B(c),
    .Y(y));
endmodule
