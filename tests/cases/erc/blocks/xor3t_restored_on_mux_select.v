// expect clean
// A kit inverter restores the 3T XOR's output to full swing before it gates the 2T mux.
module carry_select (carry,
    a,
    b,
    carry_in);
 output carry;
 input [1:0] a;
 input [1:0] b;
 input carry_in;

 wire different;
 wire same;

 onp_mux2pt2_1 carry_mux (.D0(a[1]),
    .D1(carry_in),
    .S(same),
    .Y(carry));
 sg13g2_inv_1 restore (.Y(same),
    .A(different));
 onp_xor2pt3_1 xor_0 (.A(a[0]),
    .B(b[0]),
    .Y(different));
endmodule
