// expect error garbled.v line 12
// An instance whose connection list never closes.
module garbled (y,
    a,
    b);
 output y;
 input a;
 input b;

 onp_xor2_1 xor_0 (.A(a),
    .B(b),
    .Y(y);
endmodule
