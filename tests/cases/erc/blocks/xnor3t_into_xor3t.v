// expect same xnor_0.Y xor_1.B
// The 3T XNOR's degraded high on B of the 3T XOR, which sources its inverter's PMOS from B and so
// passes the level on a threshold lower again.
module parity (y,
    a,
    b,
    c);
 output y;
 input a;
 input b;
 input c;

 wire same;

 onp_xnor2pt3_1 xnor_0 (.A(a),
    .B(b),
    .Y(same));
 onp_xor2pt3_1 xor_1 (.A(c),
    .B(same),
    .Y(y));
endmodule
