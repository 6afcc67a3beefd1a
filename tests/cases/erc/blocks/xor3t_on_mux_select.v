// expect different[2] xor_2.Y carry_mux.S
// The second review's case 1: the 3T XOR's stated swing on the 2T mux's select leaves the mux's
// output at 0.65 V where 0 is expected. Written as OpenROAD writes a routed netlist.
module carry_select (carry,
    clk,
    a,
    b,
    carry_in);
 output carry;
 input clk;
 input [7:0] a;
 input [7:0] b;
 input carry_in;

 wire \a_q[2] ;
 wire [7:0] different;

 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_dfrbp_1 \a_q[2]$_DFF_PN0_  (.RESET_B(one_),
    .D(a[2]),
    .Q(\a_q[2] ),
    .CLK(clk));
 onp_mux2pt2_1 carry_mux (.D0(carry_in),
    .D1(\a_q[2] ),
    .S(different[2]),
    .Y(carry));
 sg13g2_tiehi \a_q[2]$_DFF_PN0__1  (.L_HI(one_));
 onp_xor2pt3_1 xor_2 (.A(\a_q[2] ),
    .B(b[2]),
    .Y(different[2]));
endmodule
