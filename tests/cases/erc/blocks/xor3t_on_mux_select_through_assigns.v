// expect different select_low.Y carry_mux.S
// expect different select_low.Y carry_mux.D1
// The 3T XOR's output reaches the mux's select and data inputs through assign statements written
// both ways round.
module carry_select (carry,
    a,
    b);
 output carry;
 input [1:0] a;
 input [1:0] b;

 wire different;
 wire select;
 wire [1:0] taps;

 onp_xor2pt3_1 select_low (.A(a[0]),
    .B(b[0]),
    .Y(different));
 onp_mux2pt2_1 carry_mux (.D0(a[1]),
    .D1(taps[0]),
    .S(select),
    .Y(carry));
 assign select = taps[1];
 assign taps[1] = different;
 assign {taps[0]} = select;
endmodule
